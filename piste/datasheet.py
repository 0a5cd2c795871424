"""Datasheet figures, generated from recorded runs into doc/figures by `make datasheet`.

The script writes access_by_corner.png (a CI record), offset_histograms.png (a `make mc` record),
read_waveforms.png (one slice_read run at tt, which it runs itself), timing_diagram.png (one
replica_timing run of the macro at tt, which it runs itself) and sense_slice_layout.png (the drawn
slice of `make layout`). Every title names the run behind the figure and its source.
A missing or unreadable input stops it with an error before any figure is written.
"""

import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import raw

CORNERS = ("tt", "ss", "sf", "fs", "ff")
MACRO_BENCHES = ("macro_checker", "macro_inverse")
MC_BENCHES = ("offset", "latch_offset")
CONFIG = "signoff/piste_sense.toml"
LIMITS = "signoff/piste_sense.limits.toml"
BENCH = "slice_read"
READ_WINDOW_NS = (15.8, 17.8)
WAVES = {"xs.bl_mx": "BL_MX", "xs.blb_mx": "BLB_MX", "xs.sa_out": "sa_out", "xs.sa_outb": "sa_outb",
         "sa_en": "sa_en", "q": "q"}
TIMING_BENCH = "replica_timing"
TIMING_WINDOW_NS = (24.5, 30.5)
TIMING = {"clk": "CLK", "xdut.wl_req": "wl_req", "xdut.az": "AZ", "xdut.wl_en": "WL_EN", "xdut.wl0": "WL",
          "xdut.rbl_done": "RBL_DONE", "xdut.iso": "ISO", "xdut.sa_en": "SA_EN", "q0": "Q[0]"}
LAYERS = (("NWell", 31, 0, "#c8c8c8"), ("Activ", 1, 0, "#2e8b57"), ("GatPoly", 5, 0, "#d62728"),
          ("Metal1", 8, 0, "#1f77b4"), ("Metal2", 10, 0, "#9467bd"), ("Metal3", 30, 0, "#ff7f0e"),
          ("Metal4", 50, 0, "#8c564b"), ("MIM", 36, 0, "#e377c2"))
WIDTH_INCHES = 6.0
DPI = 100
MAX_BYTES = 120_000

SECTION = "macro figures by corner"
FIGURE_LINE = re.compile(r"^\s+(\w+)/(\w+):((?:\s+\w+=\S+)+)\s*$")


class RecordError(ValueError):
    pass


# records

def access_by_corner(text, where):
    """{bench: {corner: access_ns}} of the macro benches from the corner lines of a CI record."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(SECTION)]
    if len(starts) != 1:
        raise RecordError(f"{where}: {len(starts)} lines starting '{SECTION}', where one was expected")
    found = {}
    for line in lines[starts[0] + 1:]:
        if not line.strip():
            break
        match = FIGURE_LINE.match(line)
        if not match:
            raise RecordError(f"{where}: cannot read the corner line {line.strip()!r}")
        bench, corner = match[1], match[2]
        figures = dict(pair.split("=", 1) for pair in match[3].split())
        if bench not in MACRO_BENCHES:
            continue
        if corner in found.setdefault(bench, {}):
            raise RecordError(f"{where}: {bench}/{corner} is listed twice")
        found[bench][corner] = _number(figures.get("access_ns"), f"{where}: access_ns of {bench}/{corner}")
    for bench in MACRO_BENCHES:
        missing = [corner for corner in CORNERS if corner not in found.get(bench, {})]
        if missing:
            raise RecordError(f"{where}: no access_ns of {bench} at {', '.join(missing)}")
    return {bench: {corner: found[bench][corner] for corner in CORNERS} for bench in MACRO_BENCHES}


def record_source(text, where):
    match = re.search(r"(?m)^source:\s*(.+)$", text)
    if not match or "schematic" not in match[1]:
        raise RecordError(f"{where}: no 'source:' line naming the schematic")
    return "schematic"


def offsets(folder):
    """{bench: [offset_mv]} of a make mc record, checked against the sigmas of its summary."""
    folder = Path(folder)
    summary = _summary(folder / "summary.txt")
    found = {bench: {} for bench in MC_BENCHES}
    with open(folder / "samples.csv", newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != ["bench", "seed", "offset_mv"]:
        raise RecordError(f"{folder}/samples.csv does not begin with bench,seed,offset_mv")
    for number, row in enumerate(rows[1:], start=2):
        where = f"{folder}/samples.csv line {number}"
        if len(row) != 3 or row[0] not in found or not row[1].isdigit():
            raise RecordError(f"{where}: cannot read {','.join(row)!r}")
        if int(row[1]) in found[row[0]]:
            raise RecordError(f"{where}: seed {row[1]} of {row[0]} is listed twice")
        found[row[0]][int(row[1])] = _number(row[2], where)
    samples = int(summary["samples"])
    for bench, sigma_name in zip(MC_BENCHES, ("offset_sigma_mv", "latch_sigma_mv")):
        if len(found[bench]) != samples:
            raise RecordError(f"{folder}: {len(found[bench])} samples of {bench}, where the summary ran {samples}")
        sigma = statistics.stdev(found[bench].values())
        if not math.isclose(sigma, float(summary[sigma_name]), rel_tol=1e-3):
            raise RecordError(f"{folder}: {bench} samples give a sigma of {sigma:.4g} mV, the summary {summary[sigma_name]}")
    return {bench: [found[bench][seed] for seed in sorted(found[bench])] for bench in MC_BENCHES}, summary


def _summary(path):
    text = path.read_text()
    fields = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", text))
    command = re.search(r"(?m)^command:\s*(make mc SEED=(\d+) N=(\d+))\s*$", text)
    if not command or "schematic" not in (re.search(r"(?m)^source:(.*)$", text) or ["", ""])[1]:
        raise RecordError(f"{path}: no 'command: make mc SEED= N=' line or no schematic source line")
    for name in ("offset_sigma_mv", "latch_sigma_mv"):
        _number(fields.get(name), f"{path}: {name}")
    return {**fields, "command": command[1], "seed": command[2], "samples": command[3]}


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RecordError(f"{where} is {text!r}, no number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where} is not finite")
    return value


# simulation

def run_bench(folder, bench=BENCH, raw_name=None, at=()):
    """Run a bench at tt on one core and return its raw file."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "-j", "1", "--out", str(folder), *at]
    subprocess.run(command, check=True)
    raw_name = raw_name or f"{bench}.raw"
    found = sorted(Path(folder).rglob(raw_name))
    if len(found) != 1:
        raise RecordError(f"{folder}: {len(found)} files {raw_name} after the run, where one was expected")
    return found[0]


def _cut(path, names, window):
    """Time in ns and the named vectors under their labels, cut to the window."""
    wave = raw.read(path)
    missing = [name for name in ["time", *names] if name not in wave]
    if missing:
        raise RecordError(f"{path}: the run wrote no {', '.join(missing)}")
    time = wave["time"] * 1e9
    if time[0] > window[0] or time[-1] < window[1]:
        raise RecordError(f"{path}: the run spans {time[0]:.2f} to {time[-1]:.2f} ns, not {window[0]} to {window[1]} ns")
    keep = (time >= window[0]) & (time <= window[1])
    return {"time": time[keep], **{label: wave[name][keep] for name, label in names.items()}}


def read_timing(path, window=TIMING_WINDOW_NS):
    """The phase lines of one macro read."""
    return _cut(path, TIMING, window)


def read_waves(path, window=READ_WINDOW_NS):
    """The bitlines, amplifier outputs, sa_en and q of one slice read."""
    return _cut(path, WAVES, window)


# layout

def layout_polygons(gds, cell_name):
    """{layer: [points in um]} of the main layers, turned a quarter clockwise so the slice lies flat."""
    import klayout.db as db

    if not Path(gds).is_file():
        raise RecordError(f"{gds} is missing, so run make layout first")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise RecordError(f"{gds} holds no cell {cell_name}")
    box = cell.bbox().to_dtype(layout.dbu)
    found = {}
    for name, layer, datatype, _ in LAYERS:
        index = layout.find_layer(layer, datatype)
        region = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        if region.is_empty():
            raise RecordError(f"{gds}: {cell_name} has no shapes on {name} ({layer}/{datatype})")
        found[name] = [np.array([(point.y * layout.dbu - box.bottom, box.right - point.x * layout.dbu)
                                 for point in polygon.each_point_hull()]) for polygon in region.each()]
    return found, (box.width(), box.height())


# figures

def _figure(height):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    return plot, plot.figure(figsize=(WIDTH_INCHES, height), dpi=DPI)


def _save(plot, figure, path):
    figure.savefig(path, dpi=DPI)
    plot.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise RecordError(f"{path} is {size} bytes, above {MAX_BYTES}")
    return size


def plot_access(access, record, source, path):
    with open(LIMITS, "rb") as stream:
        row = next(spec for spec in tomllib.load(stream)["spec"] if spec["name"] == "access_time")
    plot, figure = _figure(3.0)
    axes = figure.add_subplot()
    places = np.arange(len(CORNERS))
    for shift, (bench, label) in zip((-0.18, 0.18), ((MACRO_BENCHES[0], "checkerboard"), (MACRO_BENCHES[1], "inverse checkerboard"))):
        axes.bar(places + shift, [access[bench][corner] for corner in CORNERS], width=0.36, label=f"{label} ({bench})")
    axes.axhline(row["max"], color="black", linestyle="--", linewidth=1)
    axes.text(len(CORNERS) - 0.5, row["max"], f"limit {row['max']} ns at {', '.join(row['corners'])}",
              ha="right", va="bottom", fontsize=8)
    axes.set_xticks(places, CORNERS)
    axes.set_ylabel("clock-to-data access (ns)")
    axes.set_ylim(0, row["max"] * 1.3)
    axes.legend(frameon=False, fontsize=8, loc="upper left", ncol=2)
    axes.set_title(f"Access by corner, {source}\n{record}, {SECTION}", fontsize=9)
    figure.tight_layout()
    return _save(plot, figure, path)


def plot_offsets(found, summary, record, path):
    from matplotlib.ticker import MaxNLocator

    plot, figure = _figure(3.0)
    span = max(abs(value) for values in found.values() for value in values) * 1.05
    bins = np.linspace(-span, span, 31)
    titles = {"offset": "auto-zeroed amplifier (offset)", "latch_offset": "conventional latch (latch_offset)"}
    first = None
    for place, bench in enumerate(MC_BENCHES, start=1):
        axes = figure.add_subplot(1, 2, place, sharex=first, sharey=first)
        first = first or axes
        values = found[bench]
        axes.hist(values, bins=bins, color=("#1f77b4", "#ff7f0e")[place - 1])
        axes.set_title(f"{titles[bench]}\nsigma {statistics.stdev(values):.2f} mV, mean {statistics.fmean(values):.2f} mV",
                       fontsize=8)
        axes.set_xlabel("input-referred offset (mV)", fontsize=8)
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.tick_params(labelsize=8)
    first.set_ylabel("samples", fontsize=8)
    figure.suptitle(f"Offset at tt, {summary['samples']} mismatch samples each, schematic\n"
                    f"{record} ({summary['command']})", fontsize=9)
    figure.tight_layout()
    return _save(plot, figure, path)


def plot_waves(wave, run, path):
    plot, figure = _figure(4.4)
    bitlines, amplifier = figure.subplots(2, 1, sharex=True)
    for label in ("BL_MX", "BLB_MX"):
        bitlines.plot(wave["time"], wave[label], label=label, linewidth=1.2)
    for label in ("sa_en", "sa_out", "sa_outb", "q"):
        amplifier.plot(wave["time"], wave[label], label=label, linewidth=1.2)
    for axes in (bitlines, amplifier):
        axes.set_ylabel("V", fontsize=8)
        axes.tick_params(labelsize=8)
        axes.legend(frameon=False, fontsize=7, loc="center right")
    amplifier.set_xlabel("time (ns)", fontsize=8)
    figure.suptitle(f"Read of 1 in the slice_read bench at tt, schematic\n{run}", fontsize=9)
    figure.tight_layout()
    return _save(plot, figure, path)


def plot_layout(found, size, source, path):
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch

    plot, figure = _figure(3.9)
    strips = figure.subplots(2, 1)
    half = size[1] / 2
    for strip, (start, stop) in zip(strips, ((0, half), (half, size[1]))):
        for name, _, _, colour in LAYERS:
            alpha = 0.35 if name == "NWell" else 0.55
            strip.add_collection(PolyCollection(found[name], facecolors=colour, edgecolors="none", alpha=alpha))
        strip.set_xlim(start, stop)
        strip.set_ylim(0, size[0])
        strip.set_aspect("equal")
        strip.set_ylabel("um", fontsize=8)
        strip.tick_params(labelsize=7)
    strips[1].set_xlabel("um from the q edge, bitline ports at the far end", fontsize=8)
    figure.legend(handles=[Patch(color=colour, alpha=0.55, label=name) for name, _, _, colour in LAYERS],
                  ncol=len(LAYERS) // 2, fontsize=7, frameon=False, loc="lower center")
    figure.suptitle(f"Sense slice, drawn layout, {size[0]:.1f} x {size[1]:.1f} um turned a quarter clockwise and cut in two\n"
                    f"{source}", fontsize=9)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    return _save(plot, figure, path)


def plot_timing(wave, run, path):
    plot, figure = _figure(4.8)
    axes = figure.add_subplot()
    for place, label in enumerate(TIMING.values()):
        level = wave[label] / max(float(np.max(wave[label])), 1e-3)
        offset = (len(TIMING) - 1 - place) * 1.4
        axes.plot(wave["time"], level + offset, linewidth=1.1)
        axes.text(wave["time"][0] - 0.05, offset + 0.3, label, ha="right", va="center", fontsize=7)
    axes.set_yticks([])
    axes.set_xlabel("time (ns)", fontsize=8)
    axes.tick_params(labelsize=8)
    axes.set_title(f"Read of ff at the clock edge of 25 ns, macro at tt, RCNT = 3, schematic\n{run}", fontsize=9)
    figure.tight_layout()
    return _save(plot, figure, path)


def _commit(*paths):
    """The commit a figure was made at, with a note when the named files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *paths], check=False).returncode
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="generate the datasheet figures (PNG) from recorded runs")
    parser.add_argument("--ci", required=True, help="a CI record with the macro figures by corner")
    parser.add_argument("--mc", required=True, help="a make mc record folder")
    parser.add_argument("--gds", default="build/gds/sense_slice.gds")
    parser.add_argument("--run", default=f"build/datasheet/{BENCH}", help="folder for the slice_read run")
    parser.add_argument("--timing-run", default=f"build/datasheet/{TIMING_BENCH}",
                        help="folder for the replica_timing run")
    parser.add_argument("--out", default="doc/figures")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        text = Path(arguments.ci).read_text()
        access = access_by_corner(text, arguments.ci)
        ci_record, ci_source = Path(arguments.ci).with_suffix("").as_posix(), record_source(text, arguments.ci)
        found, summary = offsets(arguments.mc)
        polygons, size = layout_polygons(arguments.gds, "sense_slice")
        layout_source = f"{arguments.gds} from make layout, layout/sense_slice.py at {_commit('layout')}"
        raw_path = run_bench(arguments.run)
        wave = read_waves(raw_path)
        run = (f"run {arguments.run} at {_commit('bench', 'netlist', 'signoff')}\n"
               f"(signoff sim {CONFIG} {BENCH} --corner tt -j 1)")

        timing_path = run_bench(arguments.timing_run, TIMING_BENCH, "timing.raw", ("--at", "rcnt=3"))
        timing = read_timing(timing_path)
        timing_run = (f"run {arguments.timing_run} at {_commit('bench', 'netlist', 'rtl', 'signoff')}\n"
                      f"(signoff sim {CONFIG} {TIMING_BENCH} --corner tt --at rcnt=3 -j 1)")

        out.mkdir(parents=True, exist_ok=True)
        sizes = {
            "access_by_corner.png": plot_access(access, ci_record, ci_source, out / "access_by_corner.png"),
            "offset_histograms.png": plot_offsets(found, summary, Path(arguments.mc).as_posix().rstrip("/"),
                                                  out / "offset_histograms.png"),
            "read_waveforms.png": plot_waves(wave, run, out / "read_waveforms.png"),
            "timing_diagram.png": plot_timing(timing, timing_run, out / "timing_diagram.png"),
            "sense_slice_layout.png": plot_layout(polygons, size, layout_source, out / "sense_slice_layout.png"),
        }
    except (OSError, RecordError, raw.RawError, subprocess.CalledProcessError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    for name, size in sizes.items():
        print(f"{out / name}: {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
