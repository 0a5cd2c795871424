import pytest

import klayout.db as db

from piste import layout_rules
from piste.layout_rules import ACTIV, METAL, NWELL, PSD, LayoutError


def write_case(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def load_case(path):
    return layout_rules.load(path)


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]


def test_tie_distance_known_answer(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1))] + tie(11, 0)
    # an ntap in its well is N+ inside NWell and must not count
    shapes += [(ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2))]
    layout, top = load_case(write_case(tmp_path / "tie.gds", shapes))
    assert layout_rules.latchup_distance(layout, top) == pytest.approx(11.0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_distance_takes_the_farthest_in_either_order(tmp_path, order):
    near, far = (ACTIV, (-4, 0, -3, 1)), (ACTIV, (-1, 10, 0, 11))
    shapes = [near, far][::order] + tie(-1, 0)
    layout, top = load_case(write_case(tmp_path / "order.gds", shapes))
    assert layout_rules.latchup_distance(layout, top) == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("space, run, width, expected", [
    (0.22, 3.0, 0.5, 1),
    (0.25, 3.0, 0.5, 0),
    (0.22, 0.8, 0.5, 0),
    (0.22, 3.0, 0.38, 0),
])
def test_wide_metal2_space(tmp_path, space, run, width, expected):
    shapes = [(METAL["Metal2"], (0, 0, width, run)), (METAL["Metal2"], (width + space, 0, width + space + 0.2, run))]
    layout, top = load_case(write_case(tmp_path / "metal2.gds", shapes))
    assert layout_rules.wide_space_violations(layout, top) == expected


def test_wide_metal1_and_very_wide_metal3(tmp_path):
    shapes = [(METAL["Metal1"], (0, 0, 0.35, 2)), (METAL["Metal1"], (0.55, 0, 0.75, 2))]
    shapes += [(METAL["Metal3"], (0, 10, 10.5, 22)), (METAL["Metal3"], (11.0, 10, 11.5, 22))]
    layout, top = load_case(write_case(tmp_path / "mixed.gds", shapes))
    assert layout_rules.wide_space_violations(layout, top) == 2


def test_missing_file_fails(tmp_path, capsys):
    assert layout_rules.main([str(tmp_path / "none.gds")]) == 1
    assert "layout_rules" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(LayoutError):
        layout_rules.load(path)


def test_layout_without_tie_fails(tmp_path):
    layout, top = load_case(write_case(tmp_path / "untied.gds", [(ACTIV, (0, 0, 1, 1))]))
    with pytest.raises(LayoutError, match="no substrate tie"):
        layout_rules.latchup_distance(layout, top)
