import re

import numpy as np
import pytest
from spicelib import RawRead

from piste import raw
from piste.waveform import crossings


@pytest.mark.parametrize("name", ["binary", "ascii"])
def test_rc_step_crosses_half_at_rc_ln2(rc_raw, name):
    wave = raw.read(rc_raw[name])
    assert sorted(wave) == ["time", "vin", "vout"]
    found = crossings(wave["time"], wave["vout"], 0.5, +1)
    assert found == pytest.approx([1e-9 + 1e-9 * np.log(2)], abs=2e-12)


def test_binary_and_ascii_agree(rc_raw):
    binary, ascii_ = raw.read(rc_raw["binary"]), raw.read(rc_raw["ascii"])
    assert np.allclose(binary["vout"], ascii_["vout"], atol=1e-6)


def test_truncated_binary_fails(rc_raw):
    with pytest.raises(raw.RawError, match="stop before"):
        raw.read(rc_raw["truncated"])


def test_garbled_header_fails(rc_raw, tmp_path):
    text = re.sub(r"No. Points: *\d+", "No. Points: many", rc_raw["ascii"].read_text())
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(raw.RawError, match="No. Points"):
        raw.read(tmp_path / "bad.raw")


def test_text_that_is_no_raw_file_fails(tmp_path):
    (tmp_path / "log.raw").write_text("ngspice printed this and stopped\n")
    with pytest.raises(raw.RawError, match="no raw file"):
        raw.read(tmp_path / "log.raw")


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        raw.read(tmp_path / "absent.raw")


def _spicelib_waves(path):
    plot = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False).plots[0]
    return {name: np.array(plot.get_trace(name).data) for name in plot.get_trace_names()}


def test_spicelib_reads_binary_and_ascii_of_one_run_alike(rc_raw):
    binary, ascii_ = _spicelib_waves(rc_raw["binary"]), _spicelib_waves(rc_raw["ascii"])
    assert list(binary) == list(ascii_) == ["time", "v(vin)", "v(vout)"]
    for wave in (binary, ascii_):
        time, vout = wave["time"], wave["v(vout)"]
        assert len(time) == 618
        assert time[0] == 0 and time[-1] == pytest.approx(6e-9)
        assert crossings(time, wave["v(vin)"], 0.5, +1) == pytest.approx([1e-9], abs=2e-12)
        assert crossings(time, vout, 0.5, +1) == pytest.approx([1e-9 + 1e-9 * np.log(2)], abs=2e-12)
        assert vout[-1] == pytest.approx(1 - np.exp(-5), abs=1e-4)
    for name in binary:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-12, atol=0)


def _edited(source, tmp_path, old, new, count=1):
    data = source.read_bytes()
    assert old in data
    (tmp_path / "edited.raw").write_bytes(data.replace(old, new, count))
    return tmp_path / "edited.raw"


def _binary_with_value(source, tmp_path, index, value):
    data = bytearray(source.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8 * index:start + 8 * index + 8] = np.float64(value).tobytes()
    (tmp_path / "edited.raw").write_bytes(bytes(data))
    return tmp_path / "edited.raw"


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_value_that_is_not_finite_fails(rc_raw, tmp_path, value):
    with pytest.raises(raw.RawError, match="not finite"):
        raw.read(_binary_with_value(rc_raw["binary"], tmp_path, 3 * 300 + 2, value))


def test_nan_in_ascii_fails(rc_raw, tmp_path):
    edited = _edited(rc_raw["ascii"], tmp_path, b"\t9.932589967503765e-01\n", b"\tnan\n")
    with pytest.raises(raw.RawError, match="not finite"):
        raw.read(edited)


def test_time_running_backwards_fails(rc_raw, tmp_path):
    with pytest.raises(raw.RawError, match="backwards"):
        raw.read(_binary_with_value(rc_raw["binary"], tmp_path, 3 * 300, 1e-9))


def test_names_shared_once_v_is_dropped_fail(rc_raw, tmp_path):
    edited = _edited(rc_raw["ascii"], tmp_path, b"\tv(vout)\t", b"\tvin\t")
    with pytest.raises(raw.RawError, match="share a name"):
        raw.read(edited)


@pytest.mark.parametrize("name", ["binary", "ascii"])
def test_one_name_twice_fails(rc_raw, tmp_path, name):
    edited = _edited(rc_raw[name], tmp_path, b"\tv(vout)\t", b"\tv(vin)\t")
    with pytest.raises(raw.RawError, match="share a name"):
        raw.read(edited)


def test_variable_list_shorter_than_its_count_fails(rc_raw, tmp_path):
    edited = _edited(rc_raw["binary"], tmp_path, b"\t2\tv(vout)\tvoltage\n", b"")
    with pytest.raises(raw.RawError, match="3 variables announced, 2 listed"):
        raw.read(edited)


def test_ascii_cut_inside_its_last_value_fails(rc_raw, tmp_path):
    edited = _edited(rc_raw["ascii"], tmp_path, b"\t9.932589967503765e-01\n\n", b"\t9.93")
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(edited)


def test_ascii_point_index_out_of_order_fails(rc_raw, tmp_path):
    edited = _edited(rc_raw["ascii"], tmp_path, b"\n 5\t", b"\n 6\t")
    with pytest.raises(raw.RawError, match="not in sequence"):
        raw.read(edited)


# spicelib alone takes these damaged files as good ones, so read() checks them itself before and
# after handing the file over
@pytest.mark.xfail(strict=True, reason="spicelib takes the listed variables as the record width and reads a "
                   "binary file whose list is one short of No. Variables as shifted data")
def test_spicelib_refuses_variable_list_shorter_than_its_count(rc_raw, tmp_path):
    edited = _edited(rc_raw["binary"], tmp_path, b"\t2\tv(vout)\tvoltage\n", b"")
    with pytest.raises(Exception):
        _spicelib_waves(edited)


@pytest.mark.xfail(strict=True, reason="spicelib converts the part of a value that an ASCII file cut inside its "
                   "last line still holds, so 0.9933 reads as 9.93")
def test_spicelib_refuses_ascii_cut_inside_its_last_value(rc_raw, tmp_path):
    edited = _edited(rc_raw["ascii"], tmp_path, b"\t9.932589967503765e-01\n\n", b"\t9.93")
    with pytest.raises(Exception):
        _spicelib_waves(edited)


@pytest.mark.xfail(strict=True, reason="spicelib keeps the last of two ASCII variables of one name and drops "
                   "the other without an error")
def test_spicelib_refuses_one_name_twice_in_ascii(rc_raw, tmp_path):
    edited = _edited(rc_raw["ascii"], tmp_path, b"\tv(vout)\t", b"\tv(vin)\t")
    with pytest.raises(Exception):
        _spicelib_waves(edited)
