"""Offset samples of a mismatch run: both sigmas, their ratio, a record and a histogram."""

import argparse
import csv
import re
import statistics
import sys
from pathlib import Path

BENCHES = ("offset", "latch_offset")
LINE = re.compile(r"(?m)^\s*offset_mv\s*=\s*(\S+)\s*$")


class SampleError(ValueError):
    pass


def offset_of(text, where):
    """The one offset_mv a run printed."""
    found = LINE.findall(text)
    if len(found) != 1:
        raise SampleError(f"{where}: {len(found)} lines 'offset_mv = number', where one was expected")
    try:
        value = float(found[0])
    except ValueError:
        raise SampleError(f"{where}: offset_mv = {found[0]} is no number") from None
    if value != value or abs(value) == float("inf"):
        raise SampleError(f"{where}: offset_mv is not finite")
    return value


def samples(folder, bench, count):
    """{seed: offset_mv} of the bench's runs at tt in a signoff output folder."""
    runs = sorted(Path(folder, bench).glob("tt_sample_*"))
    if len(runs) != count:
        raise SampleError(f"{folder}/{bench} holds {len(runs)} sample runs, where {count} were asked for")
    return {int(run.name.rsplit("_", 1)[1]): offset_of((run / "run.log").read_text(errors="replace"), run) for run in runs}


def summary(offsets, latch):
    sigma, latch_sigma = statistics.stdev(offsets), statistics.stdev(latch)
    if latch_sigma == 0:
        raise SampleError("every latch sample gave the same offset")
    return {"offset_sigma_mv": sigma, "offset_mean_mv": statistics.fmean(offsets),
            "latch_sigma_mv": latch_sigma, "latch_mean_mv": statistics.fmean(latch), "sigma_ratio": sigma / latch_sigma}


def histogram(offsets, latch, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    figure, axes = plot.subplots(figsize=(5, 3.2), dpi=100)
    span = max(map(abs, offsets + latch)) * 1.05
    bins = [span * (2 * step / 40 - 1) for step in range(41)]
    axes.hist(latch, bins=bins, alpha=0.6, label="conventional latch")
    axes.hist(offsets, bins=bins, alpha=0.8, label="auto-zeroed amplifier")
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=9)
    axes.legend(frameon=False, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="summarise the offset and latch_offset mismatch samples")
    parser.add_argument("--runs", required=True, help="the spec folder of the signoff sim run")
    parser.add_argument("--seed", required=True, type=int)
    parser.add_argument("--samples", required=True, type=int)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        found = {bench: samples(arguments.runs, bench, arguments.samples) for bench in BENCHES}
        figures = summary(list(found["offset"].values()), list(found["latch_offset"].values()))
    except (OSError, SampleError) as error:
        print(f"mc summary failed: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "samples.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["bench", "seed", "offset_mv"])
        for bench in BENCHES:
            table.writerows([bench, seed, f"{value:.4f}"] for seed, value in sorted(found[bench].items()))
    lines = [f"command: make mc SEED={arguments.seed} N={arguments.samples}",
             "source: schematic netlists, tt 1.2 V 27 C, fixed mismatch seeds"]
    lines += [f"{name} = {value:.4g}" for name, value in figures.items()]
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    histogram(list(found["offset"].values()), list(found["latch_offset"].values()), out / "histogram.png",
              f"make mc SEED={arguments.seed} N={arguments.samples}, schematic, tt")
    print("\n".join(lines[2:]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
