import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


selftest = bench("selftest")
flow = bench("flow")


def case(name):
    return (CASES / name).read_text()


# self-test log
def test_failures_are_taken_with_their_lines():
    cases, failures = selftest.parse(case("selftest_two_failures.log"))
    assert cases == 17
    assert failures == ["FAIL stuck_at_0_row5: fail_addr = 6, expected 5",
                        "FAIL coupling_5_rise_sets_6: fail_addr = 7, expected 6"]


def test_clean_log_has_no_failure():
    assert selftest.parse(case("selftest_clean.log")) == (17, [])


@pytest.mark.parametrize("name", ["selftest_count_mismatch.log", "selftest_no_summary.log",
                                  "selftest_garbled_failure.log", "selftest_two_summaries.log",
                                  "selftest_no_cases.log", "selftest_garbled_summary.log"])
def test_unreadable_log_fails(name):
    with pytest.raises(selftest.BenchError):
        selftest.parse(case(name))


def test_empty_log_fails():
    with pytest.raises(selftest.BenchError):
        selftest.parse("")


def test_missing_parameters_fail_the_bench(tmp_path, capsys):
    assert selftest.main(["--params", str(tmp_path / "none.params"), "--folder", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_code_out_of_range_fails_the_bench(tmp_path, capsys):
    assert selftest.main(["--params", str(tmp_path / "none.params"), "--code", "8", "--folder", str(tmp_path)]) == 1
    assert "code 8" in capsys.readouterr().err


# routing violations
def test_clean_route_has_no_violation():
    assert flow.violations(case("flow_route_drc_clean.rpt"), case("flow_route_clean.log"),
                           case("flow_route_metrics_clean.json")) == 0


def test_drc_and_antenna_violations_add_up():
    assert flow.violations(case("flow_route_drc_two.rpt"), case("flow_route_one_antenna.log"),
                           case("flow_route_metrics_three.json")) == 3


@pytest.mark.parametrize("report, log, metrics", [
    ("flow_route_drc_clean.rpt", "flow_route_one_antenna.log", "flow_route_metrics_three.json"),
    ("flow_route_drc_two.rpt", "flow_route_clean.log", "flow_route_metrics_three.json"),
    ("flow_route_drc_two.rpt", "flow_route_one_antenna.log", "flow_route_metrics_clean.json"),
    ("flow_route_drc_clean.rpt", "flow_route_clean.log", "flow_route_metrics_no_antenna.json"),
    ("flow_route_drc_clean.rpt", "flow_route_clean.log", "flow_route_metrics_truncated.json"),
    ("flow_route_drc_clean.rpt", "flow_sta_slow.log", "flow_route_metrics_clean.json"),
])
def test_reports_that_disagree_or_are_garbled_fail(report, log, metrics):
    with pytest.raises(flow.FlowError):
        flow.violations(case(report), case(log), case(metrics))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


# slack
def test_slacks_are_read_in_order():
    assert flow.slacks(case("flow_sta_slow.log"), "slow") == (0.2812, 0.2058)
    assert flow.slacks(case("flow_sta_fast.log"), "fast") == (1.2720, 0.1100)


@pytest.mark.parametrize("name", ["flow_sta_unconstrained.log", "flow_sta_no_path.log", "flow_sta_garbled.log",
                                  "flow_sta_no_slack.log"])
def test_unreadable_timing_fails(name):
    with pytest.raises(flow.FlowError):
        flow.slacks(case(name), "slow")


def test_slack_of_another_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks(case("flow_sta_fast.log"), "slow")


def test_huge_slack_means_nothing_was_timed():
    with pytest.raises(flow.FlowError):
        flow.slacks("corner slow setup_slack_ns 1e+30 hold_slack_ns 0.2\n", "slow")


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_takes_each_check_from_its_own_corner(first, second):
    timed = {"slow": (-0.25, 0.40), "fast": (1.30, 0.05)}
    assert flow.worst({first: timed[first], second: timed[second]}) == (-0.25, 0.05)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})
