import math
import time
from pathlib import Path

import numpy as np
import pytest

from piste import model

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
"""

PARAMETERS = {"supply_v": 1.2, "wordline_ns": 1.0, "wl_en_to_wl_ns": 0.15, "cell_current_ua": 60.0, "bitline_ff": 30.0,
              "split_limit_mv": 1e6, "mux_lag_ns": 0.0, "split_slope_mv_per_ps": 2.0, "wordline_rise_ns": 0.0, "replica_fixed_ns": 0.2,
              "replica_slope_ns": 1.6, "saen_ns": 0.2, "coupling": 0.6, "pre_gain": 1e4, "output_limit_mv": 1e4,
              "regen_tau_ns": 0.1, "latch_ns": 0.3}


def test_replica_fit_recovers_fixed_and_slope():
    cells = np.array([2, 4, 6, 8])
    fit = model.fit_replica(300 + 480 / cells + 10, [10, 10, 10, 10])
    assert fit["replica_fixed_ns"] == pytest.approx(0.300, abs=1e-6)
    assert fit["replica_slope_ns"] == pytest.approx(0.480, abs=1e-6)


def test_replica_faster_with_fewer_cells_fails():
    with pytest.raises(model.ModelError, match="slower with more cells"):
        model.fit_replica([300, 400, 500, 600], [0, 0, 0, 0])


@pytest.mark.parametrize("rise", [0.0, 40.0])
def test_split_fit_recovers_its_curve(rise):
    times = np.array([15.0, 30.0, 80.0, 160.0, 240.0, 320.0, 400.0, 480.0])
    splits = model.split_curve(times, 650.0, 10.0, 2.5, rise)
    fit = model.fit_split(times, splits)
    assert fit["split_limit_mv"] == pytest.approx(650.0, rel=0.02)
    assert fit["mux_lag_ns"] * 1e3 == pytest.approx(10.0, abs=2.0)
    assert fit["wordline_rise_ns"] * 1e3 == pytest.approx(rise, abs=5.0)
    assert fit["split_slope_mv_per_ps"] == pytest.approx(2.5, rel=0.05)


def test_open_time_inverts_the_split_curve():
    parameters = dict(PARAMETERS, split_limit_mv=650.0, mux_lag_ns=0.01, split_slope_mv_per_ps=2.5, wordline_rise_ns=0.04)
    for open_ps in (25.0, 45.0, 200.0):
        split = float(model.split_curve(open_ps, 650.0, 10.0, 2.5, 40.0))
        assert model.open_time_for(split, parameters) * 1e3 == pytest.approx(open_ps, abs=0.01)


def test_split_that_falls_fails():
    with pytest.raises(model.ModelError, match="does not rise"):
        model.fit_split([50, 100, 200], [100, 90, 200])


def test_figures_parsed_from_echo_and_meas_lines():
    text = "t_wl                =  1.610200e-08\naccess_ns = 3.34985\nnoise line\n"
    assert model.parse_figures(text, ["t_wl", "access_ns"], "log") == {"t_wl": 1.6102e-08, "access_ns": 3.34985}


@pytest.mark.parametrize("text, match", [("access_ns = $&access_ns\n", "no number"),
                                         ("access_ns = nan\n", "access_ns = nan"),
                                         ("access_ns = \n", "printed no access_ns"),
                                         ("other = 1\n", "printed no access_ns")])
def test_missing_or_garbled_figure_fails(text, match):
    with pytest.raises(model.ModelError, match=match):
        model.parse_figures(text, ["access_ns"], "log")


def test_mismatch_header_turns_on_mismatch_and_seed():
    text = model.mismatch_header(HEADER, 103)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/models/cornerCAP.lib cap_typ_mismatch" in text
    assert ".lib /kit/models/cornerDIO.lib dio_tt\n" in text
    assert "seed=103 " in text and "seed=1 " not in text


def test_header_without_corner_fails():
    with pytest.raises(model.ModelError, match="no MOS corner"):
        model.mismatch_header("* nokit\n.temp 27\n", 5)


def test_assemble_inlines_and_drops_listed_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt inv a y\n.ends inv\n")
    (tmp_path / "gates.sp").write_text(".subckt inv a y\nxold a y\n.ends inv\n.subckt buffer a y\n.ends buffer\n")
    (tmp_path / "deck.sp").write_text("title\n.include gates.sp\n.param rcnt=0\nx1 a y buffer\n.end\n")
    text = model.assemble(tmp_path / "deck.sp", "header.spice", tmp_path / "cells.spice", {"rcnt": 3})
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include header.spice", f".include {tmp_path / 'cells.spice'}"]
    assert "xold a y" not in text and ".subckt buffer a y" in text and ".param rcnt=3" in lines


def test_assemble_fails_on_a_parameter_the_deck_lacks(tmp_path):
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "deck.sp").write_text("title\n.end\n")
    with pytest.raises(model.ModelError, match="rcnt 0 times"):
        model.assemble(tmp_path / "deck.sp", "header.spice", tmp_path / "cells.spice", {"rcnt": 3})


def test_z_score_at_one_in_a_billion():
    assert model.z_score(1e-9) == pytest.approx(5.9978, abs=1e-3)


def test_offset_fit_known_sigma():
    fit = model.fit_offset([-2.0, 0.0, 2.0, 4.0])
    assert fit["mean_mv"] == pytest.approx(1.0)
    assert fit["sigma_mv"] == pytest.approx(math.sqrt(20.0 / 3.0))


@pytest.mark.parametrize("mean", [1.5, -1.5])
def test_failure_probability_uses_the_worse_read_value(mean):
    offset = {"mean_mv": mean, "sigma_mv": 2.0}
    probability = model.failure_probability([1.5 + 2.0], offset)
    assert probability[0] == pytest.approx(0.5 * math.erfc(1.0 / math.sqrt(2.0)), rel=1e-6)


def test_saen_delay_on_a_straight_bitline():
    offset = {"mean_mv": 0.0, "sigma_mv": 2.0}
    expected = 0.15 + model.z_score(1e-9) * 2.0 / 2.0 / 1e3
    assert model.saen_delay_ns(PARAMETERS, offset) == pytest.approx(expected, rel=1e-3)


def test_saving_is_positive_when_the_latch_has_more_offset():
    small, large = {"mean_mv": 0.0, "sigma_mv": 2.0}, {"mean_mv": 0.0, "sigma_mv": 8.0}
    saving = model.saen_saving_pct(PARAMETERS, small, large)
    z = model.z_score(1e-9)
    expected = 100.0 * (1.0 - (0.15 + z * 2.0 / 2.0e3) / (0.15 + z * 8.0 / 2.0e3))
    assert saving == pytest.approx(expected, rel=1e-2)
    assert model.saen_saving_pct(PARAMETERS, large, small) < 0


@pytest.mark.parametrize("rcnt, cells", [(3, 8), (0, 2)])
def test_model_access_adds_its_delays(tmp_path, rcnt, cells):
    figures = model.model_access(PARAMETERS, tmp_path, rcnt=rcnt)
    expected = 1.0 + 0.2 + 1.6 / cells + 0.2 + 0.3
    assert figures["access_ns"] == pytest.approx(expected, abs=2e-3)


def test_model_access_grows_with_a_small_split(tmp_path):
    slow = dict(PARAMETERS, pre_gain=1.0, coupling=1.0, split_slope_mv_per_ps=0.05, bitline_ff=1200.0)
    figures = model.model_access(slow, tmp_path)
    split = 60.0 * (0.2 + 0.2 + 1.6 / 8) / 1200.0 * 1e3
    expected = 1.0 + 0.2 + 0.2 + 0.2 + 0.1 * math.log(1e4 / split) + 0.3
    assert figures["bl_diff_mv"] == pytest.approx(split, rel=1e-3)
    assert figures["access_ns"] == pytest.approx(expected, abs=2e-3)


def test_curve_needs_the_offsets_of_a_typical_fit(tmp_path):
    with pytest.raises(model.ModelError, match="no offset"):
        model.curve({"parameters": PARAMETERS}, tmp_path / "curve.png", "fit.json")


def test_curve_of_a_typical_fit(tmp_path):
    record = {"parameters": PARAMETERS, "vts": {"mean_mv": 0.0, "sigma_mv": 2.0}, "latch": {"mean_mv": 0.0, "sigma_mv": 8.0}}
    rows = model.curve(record, tmp_path / "curve.png", "fit.json")
    assert [row[0] for row in rows] == ["auto-zeroed", "conventional latch"]
    assert rows[0][2] < rows[1][2]
    assert (tmp_path / "curve.png").stat().st_size > 1000


def test_offsets_make_their_folder_and_use_each_seed(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "header.spice").write_text(HEADER)
    seen = []

    def fake_simulate(text, folder, wanted, source):
        seed = int(text.splitlines()[1].split("header_seed")[1].split(".")[0])
        seen.append((Path(folder).name, seed))
        return {"offset_mv": float(seed - 100)}

    monkeypatch.setattr(model, "simulate", fake_simulate)
    found = model.offsets(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "new" / "mismatch")
    assert found["vts"] == [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    assert ("latch_seed106", 106) in seen and len(seen) == 12
    assert "mos_tt_mismatch" in (tmp_path / "new" / "mismatch" / "header_seed103.spice").read_text()


def test_side_by_side_keeps_the_jobs_order(monkeypatch):
    def fake_simulate(text, folder, wanted, source):
        time.sleep(0.05 * (5 - int(text)))
        return {"value": int(text)}

    monkeypatch.setattr(model, "simulate", fake_simulate)
    jobs = [(str(number), None, ["value"], "deck") for number in range(5)]
    assert [result["value"] for result in model.run_side_by_side(jobs)] == [0, 1, 2, 3, 4]


def test_side_by_side_raises_a_failed_run(monkeypatch):
    def fake_simulate(text, folder, wanted, source):
        if text == "2":
            raise model.ModelError("ngspice stopped with status 1 on deck 2")
        return {"value": int(text)}

    monkeypatch.setattr(model, "simulate", fake_simulate)
    with pytest.raises(model.ModelError, match="deck 2"):
        model.run_side_by_side([(str(number), None, ["value"], "deck") for number in range(5)])
