import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parent.parent / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


@pytest.fixture
def work(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "WORK", tmp_path)
    for folder in ("logs", "reports", "results"):
        (tmp_path / folder / flow.PLACE).mkdir(parents=True)
    return tmp_path


def write(work, folder, name, text):
    path = work / folder / flow.PLACE / name
    path.write_text(text if isinstance(text, str) else json.dumps(text))
    return path


def finished(work, drc=2, markers=2, antennas=("3", "1"), setup=0.084, hold=0.198, finish_setup="0.0840"):
    write(work, "reports", "5_route_drc.rpt", "".join("violation type: Short\n" for _ in range(markers)))
    write(work, "logs", "5_2_route.json", {"detailedroute__route__drc_errors": drc})
    write(work, "reports", "drt_antennas.log", "")
    write(work, "logs", "5_2_route.log", "".join(f"[INFO ANT-0002] Found {count} net violations.\n" for count in antennas))
    write(work, "logs", "6_report.log", "read_liberty -corner slow a.lib\nread_liberty -corner fast b.lib\n[INFO RCX-0040] done\n")
    write(work, "results", "6_final.spef", "*SPEF\n")
    write(work, "logs", "6_report.json", {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold})
    write(work, "reports", "6_finish.rpt", f"worst slack max {finish_setup}\n")


def test_violations_add_drc_and_the_last_antenna_check(work):
    finished(work)
    assert flow.route_violations() == 3


def test_antenna_count_taken_from_the_last_check_in_either_order(work):
    finished(work, drc=0, markers=0, antennas=("1", "3"))
    assert flow.route_violations() == 3


def test_router_count_that_disagrees_with_its_report_fails(work):
    finished(work, drc=2, markers=1)
    with pytest.raises(SystemExit):
        flow.route_violations()


def test_slacks_of_a_known_run(work):
    finished(work, setup=-0.31, hold=0.2, finish_setup="-0.3100")
    assert flow.slacks() == (-0.31, 0.2)


def test_setup_slack_that_disagrees_with_the_report_fails(work):
    finished(work, setup=0.084, finish_setup="-0.0840")
    with pytest.raises(SystemExit):
        flow.slacks()


def test_missing_corner_fails(work):
    finished(work)
    write(work, "logs", "6_report.log", "read_liberty -corner slow a.lib\n[INFO RCX-0040] done\n")
    with pytest.raises(SystemExit):
        flow.slacks()


@pytest.mark.parametrize("value", ["0.1", None, True])
def test_metric_that_is_no_number_fails(work, value):
    write(work, "logs", "6_report.json", {"finish__timing__setup__ws": value})
    with pytest.raises(SystemExit):
        flow.metric("6_report", "finish__timing__setup__ws")


def test_missing_report_fails(work):
    with pytest.raises(SystemExit):
        flow.metric("6_report", "finish__timing__setup__ws")
