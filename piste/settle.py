"""Auto-zero inputs where auto-zero ends in each read of the az_settle_read bench."""

import argparse
import sys

from . import raw
from .waveform import MeasureError, first_crossing, peak, sample

SLICES = 8
READS = [(15e-9, 0x00), (25e-9, 0xFF), (35e-9, 0x00), (45e-9, 0xFF)]
REQUEST_AFTER = 0.2e-9
START_DROP = 5e-3
DATA_SAMPLE = 9.5e-9
DRIFT_WINDOW = 2e-9


def inputs():
    return [f"in{side}_{bit}" for bit in range(SLICES) for side in (1, 2)]


def measure(wave, reads=READS):
    """Figures from waveforms {name: array} (time, vdda, vddd, az_req, az, in1_0 to in2_7, q0 to q7).

    Each input is compared with its value at the end of the run, where the clock has been held
    low long enough for the loop to settle, at the instant az starts to fall in each read: 5 mV
    below the highest level az reaches between its request falling and az falling through half
    the supply. A bit read wrong makes the run worthless, so it raises."""
    names = ["time", "vdda", "vddd", "az_req", "az"] + inputs() + [f"q{bit}" for bit in range(SLICES)]
    missing = [name for name in names if name not in wave]
    if missing:
        raise MeasureError(f"the run wrote no {', '.join(missing)}")
    time = wave["time"]
    vdd, vddd, end = wave["vdda"][0], wave["vddd"][0], time[-1]

    settled = {name: sample(time, wave[name], end, name) for name in inputs()}
    drift = max(abs(settled[name] - sample(time, wave[name], end - DRIFT_WINDOW, name)) for name in inputs())

    worst, split, delays = 0.0, 0.0, []
    for edge, word in reads:
        request = first_crossing(time, wave["az_req"], vddd / 2, -1, edge + REQUEST_AFTER, end, "az_req")
        half = first_crossing(time, wave["az"], vdd / 2, -1, request, end, "az")
        top = peak(time, wave["az"], request, half, "az")
        start = first_crossing(time, wave["az"], top - START_DROP, -1, request, end, "az")
        delays.append(start - request)
        for bit in range(SLICES):
            errors = [sample(time, wave[f"in{side}_{bit}"], start, f"in{side}_{bit}") - settled[f"in{side}_{bit}"]
                      for side in (1, 2)]
            worst = max(worst, *map(abs, errors))
            split = max(split, abs(errors[0] - errors[1]))

        read = sum(int(sample(time, wave[f"q{bit}"], edge + DATA_SAMPLE, f"q{bit}") > vdd / 2) << bit
                   for bit in range(SLICES))
        if read != word:
            raise MeasureError(f"the read at {edge * 1e9:.0f} ns gave {read:02x}, not {word:02x}")

    return {
        "settle_error_mv": 1e3 * worst,
        "split_error_mv": 1e3 * split,
        "hold_drift_mv": 1e3 * drift,
        "settled_v": settled["in1_0"],
        "az_start_after_request_ps": 1e12 * max(delays),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure an az_settle_read run")
    parser.add_argument("--raw", required=True)
    arguments = parser.parse_args(argv)
    try:
        figures = measure(raw.read(arguments.raw))
    except (OSError, raw.RawError, MeasureError) as error:
        print(f"settle measure failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
