import numpy as np
import pytest

from piste import macro, patterns
from piste.waveform import MeasureError

import synthetic

PLAN = patterns.accesses("checker")[:2] + patterns.accesses("checker")[32:36]


def figures(**changes):
    return macro.measure(synthetic.run(PLAN, **changes), PLAN, synthetic.VDD)


def test_known_run():
    found = figures()
    assert found["errors"] == 0
    assert found["access_ns"] == pytest.approx(2.0, abs=0.01)
    assert found["bl_diff_mv"] == pytest.approx(100, abs=1)
    assert found["read_energy_pj"] == pytest.approx(3.0, rel=0.01)
    assert found["rwl_skew_ps"] == pytest.approx(20, abs=2)
    assert found["precharge_after_saen_ps"] == pytest.approx(200, abs=5)
    assert found["precharge_after_iso_ps"] == pytest.approx(100, abs=5)
    assert found["q_hold_errors"] == 0
    assert found["wl_glitch_mv"] == pytest.approx(0, abs=1)
    assert found["az_level_v"] == pytest.approx(1.45, abs=0.01)


@pytest.mark.parametrize("slow", [0, 3])
def test_access_is_the_slowest_read_in_either_order(slow):
    times = [2.0e-9] * 4
    times[slow] = 3.1e-9
    assert figures(access=times)["access_ns"] == pytest.approx(3.1, abs=0.01)


@pytest.mark.parametrize("weak", [0, 3])
def test_az_level_is_the_lowest_boost_in_either_order(weak):
    boosts = [0.25] * 4
    boosts[weak] = 0.12
    assert figures(boost=boosts)["az_level_v"] == pytest.approx(synthetic.VDD + 0.12, abs=0.005)


@pytest.mark.parametrize("small", [0, 3])
def test_differential_is_the_smallest_in_either_order(small):
    splits = [0.1] * 4
    splits[small] = 0.04
    assert figures(differential=splits)["bl_diff_mv"] == pytest.approx(40, abs=1)


@pytest.mark.parametrize("late", [0, 3])
def test_precharge_after_iso_is_the_least_in_either_order(late):
    falls = [1.6e-9] * 4
    falls[late] = 1.65e-9
    assert figures(isolation=falls)["precharge_after_iso_ps"] == pytest.approx(50, abs=5)


def test_precharge_before_iso_is_negative():
    assert figures(isolation=[1.6e-9, 1.9e-9, 1.6e-9, 1.6e-9])["precharge_after_iso_ps"] == pytest.approx(-200, abs=5)


def test_iso_that_never_falls_fails():
    wave = synthetic.run(PLAN)
    wave["iso"] = np.full_like(wave["time"], synthetic.VDD)
    with pytest.raises(MeasureError, match="iso"):
        macro.measure(wave, PLAN, synthetic.VDD)


def test_a_split_of_the_wrong_sign_is_negative():
    assert figures(differential=[0.1, -0.05, 0.1, 0.1])["bl_diff_mv"] == pytest.approx(-50, abs=1)


def test_wrong_bits_are_counted():
    assert figures(wrong_bits={1: 0b101})["errors"] == 2


def test_energy_follows_power():
    assert figures(power=0.6e-3)["read_energy_pj"] == pytest.approx(6.0, rel=0.01)


def test_missing_vector_fails():
    wave = synthetic.run(PLAN)
    del wave["q3"]
    with pytest.raises(MeasureError, match="q3"):
        macro.measure(wave, PLAN, synthetic.VDD)


def test_sense_enable_that_never_fires_fails():
    wave = synthetic.run(PLAN)
    wave["sa_en"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="sa_en"):
        macro.measure(wave, PLAN, synthetic.VDD)


def test_missing_clock_edge_fails():
    wave = synthetic.run(PLAN)
    wave["clk"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="clock edges"):
        macro.measure(wave, PLAN, synthetic.VDD)


def test_cli_fails_on_a_missing_file(tmp_path, capsys):
    assert macro.main(["--pattern", "checker", "--raw", str(tmp_path / "none.raw"), "--vdd", "1.2"]) == 1
