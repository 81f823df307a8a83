# ------------------------------------------------------------------------------
# test_seq_flow.py  parsers of the sequencer's flow bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import seq_flow  # noqa: E402
from seq_flow import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# slack
# ------------------------------------------------------------------------------
def test_setup_report_worst_path():
    assert seq_flow.worst_slack(case("seq_flow_setup_slow.rpt")) == pytest.approx(299.1006, abs=1e-4)


def test_hold_report_worst_path():
    assert seq_flow.worst_slack(case("seq_flow_hold_fast.rpt")) == pytest.approx(0.0837, abs=1e-4)


def test_violated_slack_keeps_its_sign():
    assert seq_flow.worst_slack(case("seq_flow_hold_violated.rpt")) == pytest.approx(-0.0160, abs=1e-4)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_corners_either_order(order):
    texts = {"slow": case("seq_flow_hold_fast.rpt"), "fast": case("seq_flow_hold_violated.rpt")}
    reports = {corner: texts[corner] for corner in order}
    assert seq_flow.worst_of_corners(reports) == pytest.approx(-0.0160, abs=1e-4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_corners_unequal_met(order):
    texts = [case("seq_flow_setup_slow.rpt"), case("seq_flow_hold_fast.rpt")]
    reports = {"slow": texts[order[0]], "fast": texts[order[1]]}
    assert seq_flow.worst_of_corners(reports) == pytest.approx(0.0837, abs=1e-4)


@pytest.mark.parametrize("name", ["seq_flow_garbled.rpt", "seq_flow_cut.rpt", "seq_flow_no_paths.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(FlowError):
        seq_flow.worst_slack(case(name))


def test_met_with_negative_slack_fails():
    text = case("seq_flow_hold_fast.rpt").replace("0.0837   slack (MET)", "-0.0837   slack (MET)")
    with pytest.raises(FlowError):
        seq_flow.worst_slack(text)


def test_no_corner_reports_fails():
    with pytest.raises(FlowError):
        seq_flow.worst_of_corners({})


# ------------------------------------------------------------------------------
# derate
# ------------------------------------------------------------------------------
def test_derate_from_written_sdc():
    assert seq_flow.derate_percent(case("seq_flow_applied.sdc")) == pytest.approx(5.0, abs=1e-6)


def test_derate_takes_smaller_side():
    text = case("seq_flow_applied.sdc").replace("-late 1.0500", "-late 1.0250")
    assert seq_flow.derate_percent(text) == pytest.approx(2.5, abs=1e-6)


def test_derate_missing_side_fails():
    text = case("seq_flow_applied.sdc").replace("set_timing_derate -late 1.0500", "")
    with pytest.raises(FlowError):
        seq_flow.derate_percent(text)


def test_derate_on_cells_only_fails():
    text = case("seq_flow_applied.sdc").replace("-late 1.0500", "-cell_delay -late 1.0500")
    with pytest.raises(FlowError):
        seq_flow.derate_percent(text)


# ------------------------------------------------------------------------------
# power
# ------------------------------------------------------------------------------
def test_power_total_in_nanowatts():
    assert seq_flow.total_power_nw(case("seq_flow_power.rpt")) == pytest.approx(55.62345, abs=1e-4)


def test_power_garbled_total_fails():
    text = case("seq_flow_power.rpt").replace("5.562345e-08 100.0%", "5.5623")
    with pytest.raises(FlowError):
        seq_flow.total_power_nw(text)


def test_power_total_that_does_not_add_up_fails():
    text = case("seq_flow_power.rpt").replace("5.562345e-08 100.0%", "1.112469e-07 100.0%")
    with pytest.raises(FlowError):
        seq_flow.total_power_nw(text)


# ------------------------------------------------------------------------------
# routing
# ------------------------------------------------------------------------------
def test_route_violations_add_drc_and_antennas():
    assert seq_flow.route_violations(case("seq_flow_route.json")) == 5


def test_route_without_antenna_count_fails():
    with pytest.raises(FlowError):
        seq_flow.route_violations(case("seq_flow_route_no_antenna.json"))


def test_route_garbled_json_fails():
    with pytest.raises(FlowError):
        seq_flow.route_violations(case("seq_flow_route.json")[:60])


# ------------------------------------------------------------------------------
# files
# ------------------------------------------------------------------------------
def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        seq_flow.read_text(tmp_path / "setup_slow.rpt")


def test_empty_report_fails(tmp_path):
    path = tmp_path / "power.rpt"
    path.write_text("\n")
    with pytest.raises(FlowError):
        seq_flow.read_text(path)


def test_bench_exits_non_zero_without_reports(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(seq_flow, "LOGS", tmp_path)
    monkeypatch.setattr(seq_flow, "STA", tmp_path)
    monkeypatch.setattr(sys, "argv", ["seq_flow.py", "--no-run"])
    assert seq_flow.main() != 0
    assert "missing" in capsys.readouterr().err
