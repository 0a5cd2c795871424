"""Real-number model of the read column: block runs at one corner, the fit of the model's parameters,
its access time against a transistor read, and at typical the SA_EN saving over the conventional latch."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from statistics import NormalDist

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/read_column_access.sv", "rtl/read_column.sv", "rtl/sequencer.sv"]
FAILURE_PROBABILITY = 1e-9
MISMATCH_SEEDS = range(101, 107)
RCNT = 3

# The decks of one corner run four at a time, each ngspice on one thread. Run one after another,
# the typical corner's twelve mismatch decks kept CI's last 470 s on a single core.
WORKERS = 4


class ModelError(RuntimeError):
    pass


# decks

BLOCKS = {
    "phase": ("bench/model/phase.sp", ["clock_to_wl_ps", "wl_en_to_wl_ps", "done_to_saen_ps"], {}),
    "replica": ("bench/blocks/replica_delay.sp",
                [f"{name}_rcnt{count}_ps" for count in range(4) for name in ("rbl_delay", "wl_skew")], {}),
    "slice": ("bench/model/slice.sp",
              ["cell_current_ua", "coupling", "pre_gain", "output_saen_mv", "regen_tau_ps", "saen_to_q_ps", "split_step_ps"]
              + [f"split_{step}_mv" for step in range(1, 7)] + ["split_15ps_mv", "split_30ps_mv"], {}),
    "read": ("bench/blocks/replica_timing.sp", ["read_errors", "access_ns", "bl_diff_min_mv"], {"rcnt": RCNT}),
}
OFFSET_DECKS = {"vts": "bench/offset.sp", "latch": "bench/latch_offset.sp"}

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def defined_subcircuits(netlist_text):
    return {match.group(1).lower() for line in netlist_text.splitlines() if (match := SUBCKT.match(line))}


def _inline(path, seen):
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (Path(path).parent / match.group(1).strip("'\"")).resolve()
            if target not in seen:
                seen.add(target)
                lines += _inline(target, seen)
            continue
        lines.append(line)
    return lines


def _drop_subcircuits(lines, names):
    kept, skipping = [], False
    for line in lines:
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        elif ENDS.match(line):
            skipping = False
    return kept


def _set_parameters(lines, parameters):
    for name, value in parameters.items():
        pattern = re.compile(rf"^\s*\.param\s+{name}\s*=", re.IGNORECASE)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise ModelError(f"the deck sets .param {name} {len(found)} times, where once was expected")
        lines[found[0]] = f".param {name}={value}"
    return lines


def assemble(deck, header, netlist, parameters=None):
    """A deck for ngspice, its includes inlined and its copies of the listed cells dropped, so that
    the header's corner and the netlist's cells are the ones simulated."""
    deck = Path(deck)
    body = _inline(deck, {deck.resolve()})
    title, body = body[0], body[1:]
    body = _drop_subcircuits(body, defined_subcircuits(Path(netlist).read_text()))
    body = _set_parameters(body, parameters or {})
    text = "\n".join([title, f".include {header}", f".include {netlist}", *body, ""])
    return text.replace("$ROOT", str(ROOT))


def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    lines = []
    for line in header_text.splitlines():
        match = re.match(r"^(\.lib\s+\S+corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)$", line)
        if match:
            line = match.group(1) + match.group(3) + "_mismatch"
        lines.append(re.sub(r"\bseed=\d+", f"seed={seed}", line))
    text = "\n".join(lines) + "\n"
    if text.count("_mismatch") < 2 or f"seed={seed}" not in text:
        raise ModelError("the header has no MOS corner or seed option to turn into a mismatch run")
    return text


def parse_figures(text, wanted, source):
    """{name: value} of "name = number" lines; a wanted name missing or not a finite number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    figures = {}
    for name in wanted:
        if name not in found:
            raise ModelError(f"{source} printed no {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise ModelError(f"{source} printed {name} = {found[name]}, which is no number") from None
        if not math.isfinite(value):
            raise ModelError(f"{source} printed {name} = {value}")
        figures[name] = value
    return figures


def simulate(deck_text, folder, wanted, source):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0:
        raise ModelError(f"ngspice stopped with status {status} on {source}; see {folder / 'run.log'}")
    fatal = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if fatal:
        raise ModelError(f"ngspice reported an error on {source}: {fatal[0].strip()}")
    return parse_figures(text, wanted, source)


# fits

def fit_replica(delays_ps, skews_ps):
    """Word line to rbl_done for 2, 4, 6 and 8 cells, fitted to t = fixed + slope / cells."""
    cells = np.array([2.0, 4.0, 6.0, 8.0])
    times = np.asarray(delays_ps, float) - np.asarray(skews_ps, float)
    if times.shape != (4,) or np.any(times <= 0):
        raise ModelError(f"replica delays {times.tolist()} ps are not four positive figures")
    slope, fixed = np.polyfit(1.0 / cells, times, 1)
    if slope <= 0:
        raise ModelError(f"the replica gets slower with more cells (slope {slope:.1f} ps)")
    residual = float(np.max(np.abs(fixed + slope / cells - times)))
    return {"replica_fixed_ns": fixed / 1e3, "replica_slope_ns": slope / 1e3, "replica_residual_ps": residual}


def charging_ps(open_ps, lag_ps, rise_ps):
    """Cell current integrated over time, in ps at full current, while the word line ramps up over rise."""
    charging = np.maximum(np.asarray(open_ps, float) - lag_ps, 0.0)
    if rise_ps <= 0:
        return charging
    return np.where(charging < rise_ps, charging ** 2 / (2.0 * rise_ps), charging - rise_ps / 2.0)


def split_curve(open_ps, limit_mv, lag_ps, slope_mv_per_ps, rise_ps=0.0):
    return limit_mv * (1.0 - np.exp(-slope_mv_per_ps * charging_ps(open_ps, lag_ps, rise_ps) / limit_mv))


def fit_split(times_ps, splits_mv):
    """Split at the mux output against time after the word line, fitted to C dV/dt = I r(t) (1 - V/V_limit),
    where the cell current ramps up with the word line over its rise time and then holds. The slope
    s = I/C is linear once the split is transformed, so the search runs over limit, lag and rise only."""
    times, splits = np.asarray(times_ps, float), np.asarray(splits_mv, float)
    if len(times) < 3 or np.any(np.diff(splits) <= 0) or splits[0] <= 0:
        raise ModelError(f"the bitline split {splits.tolist()} mV does not rise from zero")
    limits = np.linspace(splits.max() * 1.005, splits.max() * 4.0, 300)[:, None]
    linear = -limits * np.log(1.0 - splits / limits)
    best = None
    for rise in np.arange(0.0, 201.0, 5.0):
        for lag in np.arange(-20.0, min(times[0], 80.0), 2.0):
            charge = charging_ps(times, lag, rise)
            if np.any(charge <= 0):
                continue
            slope = linear @ charge / (charge @ charge)
            fitted = limits * (1.0 - np.exp(-slope[:, None] * charge / limits))
            error = np.max(np.abs(fitted - splits), axis=1)
            index = int(np.argmin(error))
            if slope[index] > 0 and (best is None or error[index] < best[0]):
                best = (float(error[index]), float(limits[index, 0]), lag, float(slope[index]), rise)
    if best is None:
        raise ModelError("no bitline curve fits the split")
    error, limit, lag, slope, rise = best
    return {"split_limit_mv": limit, "mux_lag_ns": lag / 1e3, "split_slope_mv_per_ps": slope,
            "wordline_rise_ns": rise / 1e3, "split_residual_mv": error}


def fit_parameters(blocks, vdd):
    phase, replica, slice_ = blocks["phase"], blocks["replica"], blocks["slice"]
    parameters = {"supply_v": vdd, "wordline_ns": phase["clock_to_wl_ps"] / 1e3, "saen_ns": phase["done_to_saen_ps"] / 1e3,
                  "wl_en_to_wl_ns": phase["wl_en_to_wl_ps"] / 1e3}
    parameters |= fit_replica([replica[f"rbl_delay_rcnt{count}_ps"] for count in range(4)],
                              [replica[f"wl_skew_rcnt{count}_ps"] for count in range(4)])
    times = [15.0, 30.0] + [step * slice_["split_step_ps"] for step in range(1, 7)]
    splits = [slice_["split_15ps_mv"], slice_["split_30ps_mv"]] + [slice_[f"split_{step}_mv"] for step in range(1, 7)]
    split = fit_split(times, splits)
    parameters |= split
    cell = slice_["cell_current_ua"]
    # s in mV/ps is I/C in uA/fF
    parameters |= {"cell_current_ua": cell, "bitline_ff": cell / split["split_slope_mv_per_ps"],
                   "coupling": slice_["coupling"], "pre_gain": slice_["pre_gain"]}
    # the bench's own split sets the output split at sa_en that the pair starts from at most
    parameters |= {"output_limit_mv": slice_["output_saen_mv"], "regen_tau_ns": slice_["regen_tau_ps"] / 1e3,
                   "latch_ns": slice_["saen_to_q_ps"] / 1e3}
    return parameters


# model run

def model_access(parameters, folder, rcnt=RCNT):
    """Access time and least split of the Icarus model over the transistor bench's reads."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    overrides = {"SUPPLY_V": parameters["supply_v"], "WORDLINE_NS": parameters["wordline_ns"],
                 "CELL_CURRENT_UA": parameters["cell_current_ua"], "BITLINE_FF": parameters["bitline_ff"],
                 "SPLIT_LIMIT_MV": parameters["split_limit_mv"], "MUX_LAG_NS": parameters["mux_lag_ns"],
                 "WORDLINE_RISE_NS": parameters["wordline_rise_ns"],
                 "REPLICA_FIXED_NS": parameters["replica_fixed_ns"], "REPLICA_SLOPE_NS": parameters["replica_slope_ns"],
                 "SAEN_NS": parameters["saen_ns"], "COUPLING": parameters["coupling"], "PRE_GAIN": parameters["pre_gain"],
                 "OUTPUT_LIMIT_MV": parameters["output_limit_mv"], "OFFSET_MV": 0.0,
                 "REGEN_TAU_NS": parameters["regen_tau_ns"], "LATCH_NS": parameters["latch_ns"]}
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(folder / "model.vvp")]
    command += [f"-Pread_column_access.{name}={value:.9g}" for name, value in overrides.items()]
    command += [f"-Pread_column_access.RCNT={rcnt}"] + [str(ROOT / path) for path in RTL]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(folder / "model.vvp")], capture_output=True, text=True, timeout=120)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in run.stdout:
        raise ModelError(f"the model run failed: {(run.stdout + run.stderr).strip()}")
    return parse_figures(run.stdout, ["access_ns", "bl_diff_mv"], "the model run")


# offset and bit failures

def z_score(probability):
    """z with P(N(0,1) > z) = probability."""
    return -NormalDist().inv_cdf(probability)


def fit_offset(offsets_mv):
    offsets = np.asarray(offsets_mv, float)
    if len(offsets) < 3 or not np.all(np.isfinite(offsets)):
        raise ModelError(f"{len(offsets)} offsets are too few to fit a sigma")
    return {"mean_mv": float(np.mean(offsets)), "sigma_mv": float(np.std(offsets, ddof=1))}


def failure_probability(split_mv, offset):
    """Probability that the worse of the two read values fails at this split."""
    margin = (np.asarray(split_mv, float) - abs(offset["mean_mv"])) / offset["sigma_mv"]
    return 0.5 * np.vectorize(math.erfc)(margin / math.sqrt(2.0))


def open_time_for(split_mv, parameters):
    """Word line open time that gives a split, the inverse of the bitline curve."""
    limit, rise = parameters["split_limit_mv"], parameters["wordline_rise_ns"] * 1e3
    if split_mv >= limit:
        raise ModelError(f"a split of {split_mv:.1f} mV is beyond the bitline's {limit:.1f} mV")
    charge = -limit / parameters["split_slope_mv_per_ps"] * math.log(1.0 - split_mv / limit)
    charging = math.sqrt(2.0 * rise * charge) if charge < rise / 2.0 else charge + rise / 2.0
    return parameters["mux_lag_ns"] + charging / 1e3


def saen_delay_ns(parameters, offset, probability=FAILURE_PROBABILITY):
    """WL_EN to SA_EN delay at which the bit-failure probability falls to the given figure."""
    split = abs(offset["mean_mv"]) + z_score(probability) * offset["sigma_mv"]
    return parameters["wl_en_to_wl_ns"] + open_time_for(split, parameters)


def saen_saving_pct(parameters, vts, latch):
    return 100.0 * (1.0 - saen_delay_ns(parameters, vts) / saen_delay_ns(parameters, latch))


def run_side_by_side(jobs):
    """simulate(*job) for every job, WORKERS at a time, with the results in the jobs' order."""
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(simulate, *job) for job in jobs]
    return [future.result() for future in futures]


def offsets(header, netlist, folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    jobs = []
    for name, deck in OFFSET_DECKS.items():
        for seed in MISMATCH_SEEDS:
            sample_header = Path(folder) / f"header_seed{seed}.spice"
            sample_header.write_text(mismatch_header(Path(header).read_text(), seed))
            text = assemble(ROOT / deck, sample_header, netlist)
            jobs.append((text, Path(folder) / f"{name}_seed{seed}", ["offset_mv"], f"{deck} seed {seed}"))
    results = iter(run_side_by_side(jobs))
    return {name: [next(results)["offset_mv"] for _ in MISMATCH_SEEDS] for name in OFFSET_DECKS}


# bench

def bench(folder, corner, vdd):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    folder = Path(folder)
    jobs = [(assemble(ROOT / deck, header, netlist, parameters), folder / name, wanted, deck)
            for name, (deck, wanted, parameters) in BLOCKS.items()]
    blocks = dict(zip(BLOCKS, run_side_by_side(jobs)))
    if blocks["read"]["read_errors"] != 0:
        raise ModelError(f"the transistor read made {blocks['read']['read_errors']:g} bit errors")
    parameters = fit_parameters({name: blocks[name] for name in ("phase", "replica", "slice")}, vdd)
    model = model_access(parameters, folder / "model")
    transistor = blocks["read"]["access_ns"]
    figures = {"access_error_pct": 100.0 * abs(model["access_ns"] - transistor) / transistor,
               "access_model_ns": model["access_ns"], "access_transistor_ns": transistor,
               "bl_diff_model_mv": model["bl_diff_mv"], "bl_diff_transistor_mv": blocks["read"]["bl_diff_min_mv"],
               "coupling": parameters["coupling"], "pre_gain": parameters["pre_gain"],
               "cell_current_ua": parameters["cell_current_ua"], "bitline_ff": parameters["bitline_ff"],
               "replica_ns": parameters["replica_fixed_ns"] + parameters["replica_slope_ns"] / (2 * (RCNT + 1))}
    record = {"corner": corner, "blocks": blocks, "parameters": parameters, "figures": figures}
    if corner == "tt":
        found = offsets(header, netlist, folder / "mismatch")
        vts, latch = fit_offset(found["vts"]), fit_offset(found["latch"])
        figures |= {"saen_saving_pct": saen_saving_pct(parameters, vts, latch), "offset_sigma_mv": vts["sigma_mv"],
                    "latch_sigma_mv": latch["sigma_mv"], "saen_delay_ns": saen_delay_ns(parameters, vts),
                    "latch_saen_delay_ns": saen_delay_ns(parameters, latch)}
        record |= {"offsets_mv": found, "vts": vts, "latch": latch}
    (folder / "model_fit.json").write_text(json.dumps(record, indent=1))
    return figures


# bit-failure curve

def curve(record, png, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    parameters = record["parameters"]
    if "vts" not in record:
        raise ModelError("the fit holds no offset, so it was not made at typical")
    latest = saen_delay_ns(parameters, record["latch"])
    delays = np.linspace(parameters["wl_en_to_wl_ns"] - 0.02, latest + 0.05, 241)
    open_ps = (delays - parameters["wl_en_to_wl_ns"]) * 1e3
    split = split_curve(open_ps, parameters["split_limit_mv"], parameters["mux_lag_ns"] * 1e3,
                        parameters["split_slope_mv_per_ps"], parameters["wordline_rise_ns"] * 1e3)
    rows = []
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    for key, label in (("vts", "auto-zeroed"), ("latch", "conventional latch")):
        probability = np.clip(failure_probability(split, record[key]), 1e-30, 1.0)
        axes.semilogy(delays, probability, label=f"{label}, sigma {record[key]['sigma_mv']:.2f} mV")
        rows.append((label, record[key]["sigma_mv"], saen_delay_ns(parameters, record[key])))
    axes.axhline(FAILURE_PROBABILITY, color="grey", linewidth=0.8, linestyle=":")
    axes.set_ylim(1e-15, 1.0)
    axes.set_xlabel("WL_EN to SA_EN (ns)")
    axes.set_ylabel("bit-failure probability")
    axes.set_title(f"Model fitted at tt from {source}\n(python -m piste.model)", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="the read column's real-number model")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="block runs, fit and comparison at the corner signoff names")
    run.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "."))
    plot = commands.add_parser("curve", help="bit-failure probability against the WL_EN to SA_EN delay")
    plot.add_argument("--fit", required=True)
    plot.add_argument("--png", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "bench":
            corner, vdd = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_VDD")
            if not corner or not vdd:
                raise ModelError("SIGNOFF_CORNER and SIGNOFF_VDD must be set")
            for name, value in bench(arguments.out, corner, float(vdd)).items():
                print(f"{name} = {value:.6g}")
        else:
            record = json.loads(Path(arguments.fit).read_text())
            for label, sigma, delay in curve(record, arguments.png, arguments.fit):
                print(f"{label}: sigma {sigma:.3f} mV, WL_EN to SA_EN {delay * 1e3:.1f} ps at {FAILURE_PROBABILITY:g}")
            print(f"saen_saving_pct = {record['figures']['saen_saving_pct']:.4g}")
    except (OSError, ValueError, KeyError, ModelError, subprocess.TimeoutExpired) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
