"""Figures of a macro bench run: bit errors, access time, bitline differential and read energy."""

import argparse
import sys

import numpy as np

from . import patterns, raw
from .waveform import MeasureError, crossings, first_crossing, integral, peak, sample

EDGE_WINDOW = 0.5e-9
HOLD_SAMPLE = 6e-9
DATA_SAMPLE = 9.5e-9


def _edges(wave, plan, vdd):
    found = crossings(wave["time"], wave["clk"], vdd / 2, +1)
    edges = []
    for access in plan:
        near = found[np.abs(found - access["edge"]) < EDGE_WINDOW]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} clock edges near {access['edge'] * 1e9:.2f} ns, where one was expected")
        edges.append(near[0])
    return edges


def _word(wave, at, vdd):
    bits = [sample(wave["time"], wave[f"q{bit}"], at, f"q{bit}") > vdd / 2 for bit in range(patterns.BITS)]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def measure(wave, plan, vdd):
    """Figures from waveforms {name: array} (time, clk, q0-7, sa_en, iso, pre_n, rwl, az, wl0-15, blmx0-7,
    blbmx0-7, ivdda, vdda) for the accesses of a plan. A bit read wrong counts as an error and has no access time."""
    missing = [name for name in ["time", "clk", "sa_en", "iso", "pre_n", "rwl", "az", "ivdda", "vdda"]
               + [f"q{bit}" for bit in range(8)] + [f"wl{row}" for row in range(16)]
               + [f"blmx{bit}" for bit in range(8)] + [f"blbmx{bit}" for bit in range(8)] if name not in wave]
    if missing:
        raise MeasureError(f"the run wrote no {', '.join(missing)}")
    time, half = wave["time"], vdd / 2
    edges = _edges(wave, plan, vdd)
    errors, hold_errors, access, differential, energy = 0, 0, [], [], []
    skew, restore, isolated, boost, glitch = [], [], [], [], 0.0
    for access_record, edge in zip(plan, edges):
        row = access_record["address"] >> 1
        high_phase_end = edge + patterns.PERIOD / 2
        unselected = [peak(time, wave[f"wl{other}"], edge, high_phase_end, f"wl{other}")
                      for other in range(patterns.ROWS) if other != row]
        glitch = max(glitch, max(unselected))
        if access_record["write"]:
            continue
        boost.append(sample(time, wave["az"], edge - 0.2e-9, "az"))
        expected = access_record["data"]
        before = _word(wave, edge - 0.1e-9, vdd)
        read = _word(wave, edge + DATA_SAMPLE, vdd)
        errors += bin(read ^ expected).count("1")
        hold_errors += bin(read ^ _word(wave, edge + HOLD_SAMPLE, vdd)).count("1")
        toggled = [bit for bit in range(patterns.BITS) if ((before ^ expected) >> bit) & 1 and not ((read ^ expected) >> bit) & 1]
        if toggled:
            finish = [first_crossing(time, wave[f"q{bit}"], half, +1 if (expected >> bit) & 1 else -1,
                                     edge, edge + patterns.PERIOD, f"q{bit} of the read at {edge * 1e9:.2f} ns")
                      for bit in toggled]
            access.append(max(finish) - edge)
        sense = first_crossing(time, wave["sa_en"], half, +1, edge, high_phase_end, f"sa_en of the read at {edge * 1e9:.2f} ns")
        for bit in range(patterns.BITS):
            split = sample(time, wave[f"blmx{bit}"], sense) - sample(time, wave[f"blbmx{bit}"], sense)
            differential.append(split if (expected >> bit) & 1 else -split)
        word_line = first_crossing(time, wave[f"wl{row}"], half, +1, edge, high_phase_end, f"wl{row}")
        replica = first_crossing(time, wave["rwl"], half, +1, edge, high_phase_end, "rwl")
        skew.append(word_line - replica)
        precharge = first_crossing(time, wave["pre_n"], half, -1, edge, edge + patterns.PERIOD, "pre_n")
        restore.append(precharge - sense)
        opened = first_crossing(time, wave["iso"], half, -1, edge, edge + patterns.PERIOD, "iso")
        isolated.append(precharge - opened)
        power = -wave["vdda"] * wave["ivdda"]
        energy.append(integral(time, power, edge, edge + patterns.PERIOD, "the read energy"))
    if not differential:
        raise MeasureError("the plan holds no read")
    if not access:
        raise MeasureError("no read changed any bit of q, so no access time was measured")
    return {
        "errors": errors,
        "access_ns": max(access) * 1e9,
        "bl_diff_mv": min(differential) * 1e3,
        "read_energy_pj": float(np.mean(energy)) * 1e12,
        "q_hold_errors": hold_errors,
        "wl_glitch_mv": glitch * 1e3,
        "rwl_skew_ps": max(skew, key=abs) * 1e12,
        "precharge_after_saen_ps": min(restore) * 1e12,
        "precharge_after_iso_ps": min(isolated) * 1e12,
        "az_level_v": min(boost),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure a macro bench run")
    parser.add_argument("--pattern", required=True, choices=patterns.PATTERNS)
    parser.add_argument("--raw", required=True)
    parser.add_argument("--vdd", required=True, type=float)
    arguments = parser.parse_args(argv)
    try:
        figures = measure(raw.read(arguments.raw), patterns.accesses(arguments.pattern), arguments.vdd)
    except (OSError, raw.RawError, MeasureError) as error:
        print(f"macro measure failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
