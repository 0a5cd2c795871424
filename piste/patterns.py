"""Test patterns of the macro benches, their stimulus and the array's starting state."""

import argparse
from pathlib import Path

WORDS = 32
BITS = 8
ROWS = 16
COLUMNS = 16
PERIOD = 10e-9
FIRST_EDGE = 5e-9
RESET_RELEASE = 7e-9
SETUP = 4e-9
EDGE = 100e-12
SOURCE_OHMS = 500
CELL_NODE = "xdut.xarray.xcol{column}.xr{row}.{node}"
LATCH_NODE = "xdut.xslice{bit}.xdl.{node}"
PATTERNS = ("checker", "inverse", "pattern")


def location(address, bit):
    """(row, column) of one bit: A[4:1] picks the row and A[0] the column of each pair."""
    return address >> 1, 2 * bit + (address & 1)


def lfsr_words(count=WORDS, seed=0xA5):
    """Words of the 8-bit Fibonacci LFSR x^8 + x^6 + x^5 + x^4 + 1."""
    state, words = seed, []
    for _ in range(count):
        words.append(state)
        feedback = ((state >> 7) ^ (state >> 5) ^ (state >> 4) ^ (state >> 3)) & 1
        state = ((state << 1) | feedback) & 0xFF
    return words


def words(pattern):
    if pattern == "checker":
        return [0xFF * ((location(address, 0)[0] + (address & 1)) % 2) for address in range(WORDS)]
    if pattern == "inverse":
        return [word ^ 0xFF for word in words("checker")]
    if pattern == "pattern":
        return lfsr_words()
    raise ValueError(f"unknown pattern {pattern!r}; there are {', '.join(PATTERNS)}")


def order():
    """Addresses in the order of access, so that each checkerboard read returns the complement of the last."""
    return [address ^ ((address >> 1) & 1) for address in range(WORDS)]


def accesses(pattern):
    """Every access in order: a write of each word, then a read of each."""
    data = words(pattern)
    plan = [{"write": True, "address": address, "data": data[address]} for address in order()]
    plan += [{"write": False, "address": address, "data": data[address]} for address in order()]
    for index, access in enumerate(plan):
        access["edge"] = FIRST_EDGE + (index + 1) * PERIOD
    return plan


def stop_time(pattern):
    return accesses(pattern)[-1]["edge"] + PERIOD + 0.5e-9


def cell_values(pattern):
    """{(row, column): bit} that the pattern leaves in the array."""
    values = {}
    for address, word in enumerate(words(pattern)):
        for bit in range(BITS):
            values[location(address, bit)] = (word >> bit) & 1
    if len(values) != ROWS * COLUMNS:
        raise ValueError("the pattern does not cover the array")
    return values


def initial_conditions(pattern):
    """.ic lines that start every cell in the complement of the pattern, and every data latch at 0, with the
    phase driver's done latch clear and its bootstrap rails at the supply."""
    lines = []
    for (row, column), bit in sorted(cell_values(pattern).items()):
        start = 1 - bit
        high, low = ("q", "qb") if start else ("qb", "q")
        lines.append(f".ic v({CELL_NODE.format(column=column, row=row, node=high)})={{vdd}} "
                     f"v({CELL_NODE.format(column=column, row=row, node=low)})=0")
    lines.append(".ic v(xdut.done)=0 v(xdut.xphase.vb_az)={vdd} v(xdut.xphase.vb_iso)={vdd} v(xdut.xphase.vb_sa)={vdd}")
    for bit in range(BITS):
        # q starts low: the set-reset latch holds qb_int high, with its clocked stage reset
        lines.append(" ".join([".ic"] + [f"v({LATCH_NODE.format(bit=bit, node=node)})={{vdd}}"
                                         for node in ("set_n", "rst_n", "qb_int")]))
    return lines


def _pwl(levels):
    """A PWL from (time, level 0/1) steps, with real edges, at the sequencer's supply."""
    points, current = ["0 0"], 0
    for time, level in levels:
        if level != current:
            points += [f"{time:.4g} {{{'vddd' if current else 0}}}", f"{time + EDGE:.4g} {{{'vddd' if level else 0}}}"]
            current = level
    return " ".join(point.replace("{0}", "0") for point in points)


def stimulus(pattern):
    """Sources for every input pin, each behind its source resistance."""
    plan = accesses(pattern)
    pins = {"ce": [], "we": [], **{f"a{bit}": [] for bit in range(5)}, **{f"d{bit}": [] for bit in range(BITS)}}
    for access in plan:
        change = access["edge"] - SETUP
        values = {"ce": 1, "we": int(access["write"])}
        values |= {f"a{bit}": (access["address"] >> bit) & 1 for bit in range(5)}
        values |= {f"d{bit}": (access["data"] >> bit) & 1 if access["write"] else 0 for bit in range(BITS)}
        for pin, level in values.items():
            pins[pin].append((change, level))
    idle = plan[-1]["edge"] + PERIOD - SETUP
    for pin in pins:
        pins[pin].append((idle, 0))
    lines = [f"vclk clk_source 0 pulse(0 {{vddd}} {FIRST_EDGE - EDGE / 2:.4g} {EDGE:.4g} {EDGE:.4g} "
             f"{PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})", f"rclk clk_source clk {SOURCE_OHMS}",
             f"vrst rst_n_source 0 pwl({_pwl([(RESET_RELEASE, 1)])})", f"rrst rst_n_source rst_n {SOURCE_OHMS}"]
    for pin, levels in pins.items():
        lines += [f"v{pin} {pin}_source 0 pwl({_pwl(levels)})", f"r{pin} {pin}_source {pin} {SOURCE_OHMS}"]
    return lines


def write_files(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    note = "* generated by python3 -m piste.patterns; do not edit"
    for pattern in PATTERNS:
        (folder / f"{pattern}_stimulus.sp").write_text("\n".join([note, *stimulus(pattern),
                                                                   f".param stop_time={stop_time(pattern):.4g}", ""]))
        (folder / f"{pattern}_start.ic").write_text("\n".join([note, *initial_conditions(pattern), ""]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the macro benches' stimulus and start states")
    parser.add_argument("folder")
    write_files(parser.parse_args(argv).folder)


if __name__ == "__main__":
    main()
