from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ["sense_inv", "az_switch", "iso_switch", "cross_switch", "sense_amp", "sense_slice"]


def devices(text):
    """Device lines of each subcircuit, with comments, continuations and wire loads folded away."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    circuits, name = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            circuits[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0].lower().startswith("x") and "cparasitic" not in words:
            circuits[name].append(" ".join(words))
    return circuits


def test_lvs_schematic_matches_the_blocks():
    # the drawn slice is compared against a copy without wire loads, so a resize in netlist/
    # must reach the copy too
    blocks = devices((ROOT / "netlist" / "sense_amp.sp").read_text())
    blocks.update(devices((ROOT / "netlist" / "sense_slice.sp").read_text()))
    copy = devices((ROOT / "layout" / "sense_slice.sp").read_text())
    for name in DRAWN:
        assert name in copy, name
        assert sorted(copy[name]) == sorted(blocks[name]), name


def test_devices_known_answer():
    text = """.subckt a x y vss
* label
xn x y vss vss sg13_lv_nmos w=1u
+ l=0.13u $ reason
xw x vss cparasitic c=1f
.ends a
"""
    assert devices(text) == {"a": ["xn x y vss vss sg13_lv_nmos w=1u l=0.13u"]}


def test_resized_device_is_seen():
    base = ".subckt a x vss\nxn x x vss vss sg13_lv_nmos w=1u l=0.13u\n.ends a\n"
    assert devices(base) != devices(base.replace("w=1u", "w=2u"))


def test_missing_subcircuit_fails():
    with pytest.raises(KeyError):
        devices(".subckt b x vss\n.ends b\n")["a"]
