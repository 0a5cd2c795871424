import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from piste import datasheet
from piste.waveform import crossings

CASES = Path(__file__).parent / "cases"
RECORD = CASES / "ci_record_corners.txt"


# access by corner

def test_access_of_a_known_record():
    access = datasheet.access_by_corner(RECORD.read_text(), "record")
    assert access == {
        "macro_checker": {"tt": 2.30, "ss": 3.50, "sf": 2.85, "fs": 2.80, "ff": 1.75},
        "macro_inverse": {"tt": 2.20, "ss": 3.25, "sf": 2.90, "fs": 2.75, "ff": 1.70},
    }
    assert list(access["macro_checker"]) == list(datasheet.CORNERS)


def _record(old, new):
    text = RECORD.read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("old, new", [
    ("  macro_checker/ss: errors=0", "  macro_checker/ss errors=0"),
    ("  macro_inverse/tt: errors=0 access_ns=2.20", "  macro_inverse/tt: errors=0 access_ns 2.20"),
])
def test_garbled_corner_line_fails(old, new):
    with pytest.raises(datasheet.RecordError, match="cannot read the corner line"):
        datasheet.access_by_corner(_record(old, new), "record")


@pytest.mark.parametrize("value", ["fast", "nan", ""])
def test_access_that_is_no_number_fails(value):
    text = _record("macro_checker/sf: errors=0 access_ns=2.85", f"macro_checker/sf: errors=0 access_ns={value}")
    with pytest.raises(datasheet.RecordError, match="macro_checker/sf"):
        datasheet.access_by_corner(text, "record")


def test_missing_corner_fails():
    text = _record("  macro_inverse/sf: errors=0 access_ns=2.90 bl_diff_mv=530.0\n", "")
    with pytest.raises(datasheet.RecordError, match="macro_inverse at sf"):
        datasheet.access_by_corner(text, "record")


def test_corner_without_access_fails():
    text = _record("macro_checker/fs: errors=0 access_ns=2.80", "macro_checker/fs: errors=3")
    with pytest.raises(datasheet.RecordError, match="access_ns of macro_checker/fs"):
        datasheet.access_by_corner(text, "record")


def test_corner_listed_twice_fails():
    line = "  macro_checker/tt: errors=0 access_ns=2.30 bl_diff_mv=603.0\n"
    with pytest.raises(datasheet.RecordError, match="twice"):
        datasheet.access_by_corner(_record(line, line + line), "record")


def test_record_without_corner_lines_fails():
    text = _record("macro figures by corner", "macro figures")
    with pytest.raises(datasheet.RecordError, match="where one was expected"):
        datasheet.access_by_corner(text, "record")


def test_record_source_must_name_the_schematic():
    assert datasheet.record_source(RECORD.read_text(), "record") == "schematic"
    with pytest.raises(datasheet.RecordError, match="schematic"):
        datasheet.record_source(_record("schematic netlists", "extracted netlists"), "record")


# offset record

def test_offsets_of_a_known_record():
    found, summary = datasheet.offsets(CASES / "mc_record")
    assert found == {"offset": [1.0, -1.0, 2.0, -2.0], "latch_offset": [10.0, -10.0, 20.0, -21.0]}
    assert summary["command"] == "make mc SEED=3 N=4"
    assert summary["samples"] == "4"


def _mc_copy(tmp_path, name, old, new):
    folder = tmp_path / "record"
    shutil.copytree(CASES / "mc_record", folder)
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new))
    return folder


@pytest.mark.parametrize("old, new", [
    ("offset,3,2.0000", "offset,3,two"),
    ("offset,3,2.0000", "offset;3;2.0000"),
    ("latch_offset,2,-10.0000", "latch_offset,2,inf"),
    ("offset,2,-1.0000", "offsets,2,-1.0000"),
    ("offset,2,", "offset,1,"),
])
def test_garbled_sample_fails(tmp_path, old, new):
    with pytest.raises(datasheet.RecordError):
        datasheet.offsets(_mc_copy(tmp_path, "samples.csv", old, new))


def test_missing_latch_samples_fail(tmp_path):
    folder = _mc_copy(tmp_path, "samples.csv", "latch_offset,4,-21.0000\n", "")
    with pytest.raises(datasheet.RecordError, match="3 samples of latch_offset"):
        datasheet.offsets(folder)


@pytest.mark.parametrize("old, new", [("latch_sigma_mv = 18.63", "latch_sigma_mv = 9.31"),
                                      ("offset_sigma_mv = 1.826", "offset_sigma_mv = 18.63")])
def test_summary_that_disagrees_with_its_samples_fails(tmp_path, old, new):
    with pytest.raises(datasheet.RecordError, match="summary"):
        datasheet.offsets(_mc_copy(tmp_path, "summary.txt", old, new))


def test_summary_without_command_fails(tmp_path):
    with pytest.raises(datasheet.RecordError, match="command"):
        datasheet.offsets(_mc_copy(tmp_path, "summary.txt", "command: make mc SEED=3 N=4", "command: by hand"))


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet.offsets(tmp_path / "absent")


# read waveforms

@pytest.fixture(scope="module")
def slice_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("waves")
    shutil.copy(CASES / "slice_waves.sp", folder)
    subprocess.run(["ngspice", "-b", "slice_waves.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder / "slice_read.raw"


def test_read_waves_in_ns_and_known_edges(slice_raw):
    wave = datasheet.read_waves(slice_raw, window=(15.5, 19.0))
    time = wave["time"]
    assert time[0] == pytest.approx(15.5, abs=0.01) and time[-1] == pytest.approx(19.0, abs=0.01)
    assert crossings(time, wave["q"], 0.6, +1) == pytest.approx([17.05], abs=1e-3)
    assert crossings(time, wave["sa_en"], 0.735, +1) == pytest.approx([16.45], abs=1e-3)
    assert np.interp(17.0, time, wave["BLB_MX"]) == pytest.approx(0.7, abs=1e-3)
    assert wave["BL_MX"][-1] == pytest.approx(1.2)
    assert wave["sa_out"][-1] == pytest.approx(1.2) and wave["sa_outb"][-1] == pytest.approx(0.0, abs=1e-9)


def test_run_without_the_read_vectors_fails(rc_raw):
    with pytest.raises(datasheet.RecordError, match="wrote no xs.bl_mx"):
        datasheet.read_waves(rc_raw["binary"], window=(1.0, 2.0))


def test_window_outside_the_run_fails(slice_raw):
    with pytest.raises(datasheet.RecordError, match="spans"):
        datasheet.read_waves(slice_raw, window=(20.0, 30.0))


# layout

def _gds(tmp_path, layers, cell_name="sense_slice"):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, datatype in layers:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(1.0, 2.0, 2.0, 5.0))
    cell.shapes(layout.layer(235, 0)).insert(db.DBox(0, 0, 6.4, 68.9))
    path = tmp_path / "slice.gds"
    layout.write(str(path))
    return path


def test_layout_is_turned_a_quarter_clockwise(tmp_path):
    gds = _gds(tmp_path, [(layer, datatype) for _, layer, datatype, _ in datasheet.LAYERS])
    found, size = datasheet.layout_polygons(gds, "sense_slice")
    assert size == pytest.approx((6.4, 68.9))
    corners = found["Metal2"][0]
    assert len(found["Metal2"]) == 1
    assert sorted(map(tuple, corners.round(6))) == [(2.0, 4.4), (2.0, 5.4), (5.0, 4.4), (5.0, 5.4)]


def test_layout_without_a_main_layer_fails(tmp_path):
    gds = _gds(tmp_path, [(layer, datatype) for name, layer, datatype, _ in datasheet.LAYERS if name != "Metal3"])
    with pytest.raises(datasheet.RecordError, match="no shapes on Metal3"):
        datasheet.layout_polygons(gds, "sense_slice")


def test_layout_without_the_cell_fails(tmp_path):
    gds = _gds(tmp_path, [(8, 0)], cell_name="other")
    with pytest.raises(datasheet.RecordError, match="no cell sense_slice"):
        datasheet.layout_polygons(gds, "sense_slice")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(datasheet.RecordError, match="make layout"):
        datasheet.layout_polygons(tmp_path / "absent.gds", "sense_slice")


# whole script

def test_missing_ci_record_stops_before_any_figure(tmp_path, capsys):
    out = tmp_path / "figures"
    status = datasheet.main(["--ci", str(tmp_path / "absent.txt"), "--mc", str(CASES / "mc_record"), "--out", str(out)])
    assert status == 1
    assert "datasheet failed" in capsys.readouterr().err
    assert not out.exists()


def test_ci_record_with_a_corner_missing_stops_the_script(tmp_path, capsys):
    record = tmp_path / "record.txt"
    record.write_text(_record("  macro_checker/ff: errors=0 access_ns=1.75 bl_diff_mv=710.0\n", ""))
    out = tmp_path / "figures"
    assert datasheet.main(["--ci", str(record), "--mc", str(CASES / "mc_record"), "--out", str(out)]) == 1
    assert "macro_checker at ff" in capsys.readouterr().err
    assert not out.exists()


@pytest.fixture(scope="module")
def timing_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("timing")
    shutil.copy(CASES / "macro_timing.sp", folder)
    subprocess.run(["ngspice", "-b", "macro_timing.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder / "timing.raw"


def test_timing_in_ns_with_known_edges(timing_raw):
    wave = datasheet.read_timing(timing_raw)
    rising = {label: wave["time"][np.argmax(wave[label] > 0.6)] for label in ("CLK", "SA_EN", "Q[0]")}
    assert rising["CLK"] == pytest.approx(25.05, abs=0.02)
    assert rising["SA_EN"] == pytest.approx(27.93, abs=0.02)
    assert rising["Q[0]"] == pytest.approx(28.45, abs=0.02)
    falling = wave["time"][np.argmax(wave["ISO"] < 0.75)]
    assert falling == pytest.approx(28.22, abs=0.02)


def test_timing_without_the_phase_lines_fails(rc_raw):
    with pytest.raises(datasheet.RecordError, match="wrote no"):
        datasheet.read_timing(rc_raw["binary"])


def test_timing_window_outside_the_run_fails(timing_raw):
    with pytest.raises(datasheet.RecordError, match="spans"):
        datasheet.read_timing(timing_raw, window=(30.0, 40.0))
