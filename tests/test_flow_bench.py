import pytest

from benches import flow_bench


@pytest.mark.parametrize("slow, fast", [(0.8, 0.2), (0.2, 0.8)])
def test_worst_slack_in_either_order(slow, fast):
    slacks = {("hold", "slow"): slow, ("hold", "fast"): fast, ("setup", "slow"): 700.0, ("setup", "fast"): 790.0}
    assert flow_bench.worst(slacks, "hold") == 0.2
    assert flow_bench.worst(slacks, "setup") == 700.0


def test_negative_slack_is_kept():
    slacks = {("setup", "slow"): -1.5, ("setup", "fast"): 3.0}
    assert flow_bench.worst(slacks, "setup") == -1.5


def test_route_violations_take_the_larger_count(tmp_path):
    (tmp_path / "5_2_route.log").write_text("Number of violations = 12\nNumber of violations = 3\n")
    (tmp_path / "5_route_drc.rpt").write_text("violation type: Short\n violation type: Cut\n")
    assert flow_bench.route_violations(str(tmp_path), str(tmp_path)) == 3
    (tmp_path / "5_2_route.log").write_text("Number of violations = 1\n")
    assert flow_bench.route_violations(str(tmp_path), str(tmp_path)) == 2


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(str(tmp_path), str(tmp_path))
    (tmp_path / "5_2_route.log").write_text("nothing useful\n")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.antenna_violations(str(tmp_path))
