"""Waveforms of a macro run with known figures, for the measure's tests."""

import numpy as np

from piste import patterns

VDD = 1.2
SLOPE = 50e-12


def _pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def _steps(time, start, changes):
    """A level that moves to each (time, value) of changes with a 50 ps ramp."""
    points, level = [(time[0], start)], start
    for when, value in sorted(changes):
        points += [(when - SLOPE / 2, level), (when + SLOPE / 2, value)]
        level = value
    points.append((time[-1], level))
    return _pwl(time, points)


def run(plan, access=None, differential=None, power=0.3e-3, wrong_bits=None, boost=None, isolation=None, step=5e-12):
    """Waveforms for the plan. access, differential and boost give, for each read in turn, the Q crossing
    after the clock edge (s), the bitline split at sa_en (V), the az boost above VDD before the edge (V) and
    the fall of iso after the clock edge (s);
    wrong_bits maps a read to bits that read wrong."""
    reads = [access for access in plan if not access["write"]]
    access = access or [2.0e-9] * len(reads)
    differential = differential or [0.1] * len(reads)
    boost = boost or [0.25] * len(reads)
    isolation = isolation or [1.6e-9] * len(reads)
    wrong_bits = wrong_bits or {}
    stop = plan[-1]["edge"] + patterns.PERIOD + 0.5e-9
    time = np.arange(0, stop + step / 2, step)
    edges = [patterns.FIRST_EDGE + cycle * patterns.PERIOD for cycle in range(int(stop / patterns.PERIOD) + 1)]
    wave = {"time": time, "vdda": np.full_like(time, VDD), "ivdda": np.full_like(time, -power / VDD)}
    clock = [(0, 0)]
    for edge in edges:
        clock += [(edge - 50e-12, 0), (edge + 50e-12, VDD), (edge + 4.95e-9, VDD), (edge + 5.05e-9, 0)]
    wave["clk"] = _pwl(time, clock + [(stop, 0)])
    first = reads[0]["data"] ^ 0xFF
    q_changes = {bit: [] for bit in range(8)}
    sense, precharge, replica, autozero, iso = [], [], [], [], []
    rows = {row: [] for row in range(16)}
    split = {bit: ([], []) for bit in range(8)}
    read_index = 0
    for record in plan:
        edge, row = record["edge"], record["address"] >> 1
        rows[row] += [(edge + 1.0e-9, VDD), (edge + 2.0e-9, 0)]
        replica += [(edge + 0.98e-9, VDD), (edge + 1.98e-9, 0)]
        if record["write"]:
            continue
        data = record["data"]
        for bit in range(8):
            value = ((data ^ wrong_bits.get(read_index, 0)) >> bit) & 1
            q_changes[bit].append((edge + access[read_index], VDD * value))
            low = (0.0, differential[read_index]) if (data >> bit) & 1 else (differential[read_index], 0.0)
            split[bit][0].append((edge + 0.2e-9, VDD - low[0]))
            split[bit][1].append((edge + 0.2e-9, VDD - low[1]))
            split[bit][0].append((edge + 3.0e-9, VDD))
            split[bit][1].append((edge + 3.0e-9, VDD))
        autozero += [(edge - 4.0e-9, VDD + boost[read_index]), (edge + 0.1e-9, 0), (edge + 5.5e-9, VDD)]
        sense += [(edge + 1.5e-9, VDD + 0.25), (edge + 5.2e-9, 0)]
        iso += [(edge + isolation[read_index], 0), (edge + 5.3e-9, VDD + 0.2)]
        precharge += [(edge + 1.7e-9, 0), (edge + 5.5e-9, VDD)]
        read_index += 1
    for bit in range(8):
        wave[f"q{bit}"] = _steps(time, VDD * ((first >> bit) & 1), q_changes[bit])
        wave[f"blmx{bit}"] = _steps(time, VDD, split[bit][0])
        wave[f"blbmx{bit}"] = _steps(time, VDD, split[bit][1])
    for row in range(16):
        wave[f"wl{row}"] = _steps(time, 0, rows[row])
    wave["rwl"] = _steps(time, 0, replica)
    wave["sa_en"] = _steps(time, 0, sense)
    wave["iso"] = _steps(time, VDD + 0.2, iso)
    wave["pre_n"] = _steps(time, VDD, precharge)
    wave["az"] = _steps(time, VDD, autozero)
    return wave
