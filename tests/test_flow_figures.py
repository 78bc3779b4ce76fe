import json
from pathlib import Path

import pytest

from erdrive_flow.figures import ReportError, corner_slacks, figures, final_metrics, main, route_violations

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return str(CASES / name)


def clean_figures(timing=("timing_slow_excerpt.txt", "timing_fast_excerpt.txt")):
    return figures(case("route_drc_clean.rpt"), case("route_clean_excerpt.txt"), case("final_metrics.json"),
                   [case(name) for name in timing])


def test_clean_run_gives_its_figures():
    result = clean_figures()
    assert result["route_drc_violations"] == 0
    # the log's first antenna check found three nets, and its last, after routing, none
    assert result["antenna_violations"] == 0
    assert result["violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(0.5956)
    assert result["hold_slack_ns"] == pytest.approx(0.1574)
    assert result["setup_slack_fast_ns"] == pytest.approx(1.4905)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.4051)
    # 160 cells less 44 taps
    assert result["cells"] == 116
    assert result["core_area_um2"] == pytest.approx(3102.98)


def test_corner_order_does_not_change_the_worst():
    assert clean_figures(("timing_fast_excerpt.txt", "timing_slow_excerpt.txt")) == clean_figures()


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_is_taken_from_either_corner(tmp_path, order):
    # the fast corner made worse for setup and the slow one for hold
    slow = Path(case("timing_slow_excerpt.txt")).read_text().replace("hold_slack_slow_ns = 0.4051", "hold_slack_slow_ns = 0.0123")
    fast = Path(case("timing_fast_excerpt.txt")).read_text().replace("setup_slack_fast_ns = 1.4905", "setup_slack_fast_ns = -0.25")
    (tmp_path / "timing_slow_excerpt.txt").write_text(slow)
    (tmp_path / "timing_fast_excerpt.txt").write_text(fast)
    result = figures(case("route_drc_clean.rpt"), case("route_clean_excerpt.txt"), case("final_metrics.json"),
                     [str(tmp_path / f"timing_{corner}_excerpt.txt") for corner in order])
    assert result["setup_slack_ns"] == pytest.approx(-0.25)
    assert result["hold_slack_ns"] == pytest.approx(0.0123)


def test_violations_add_up(tmp_path):
    metrics = json.loads(Path(case("final_metrics.json")).read_text())
    metrics["finish__timing__drv__max_slew"] = 3
    metrics["finish__timing__drv__max_fanout"] = 1
    (tmp_path / "final.json").write_text(json.dumps(metrics))
    result = figures(case("route_drc_six.rpt"), case("route_six_excerpt.txt"), str(tmp_path / "final.json"),
                     [case("timing_slow_excerpt.txt"), case("timing_fast_excerpt.txt")])
    assert result["route_drc_violations"] == 6
    assert result["antenna_violations"] == 2
    assert result["violations"] == 6 + 2 + 3 + 1


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(ReportError, match="lists 6 violations and the log counts 0"):
        route_violations(Path(case("route_drc_six.rpt")).read_text(), Path(case("route_clean_excerpt.txt")).read_text())


def test_garbled_route_report_fails():
    with pytest.raises(ReportError, match="no violation entry"):
        route_violations("violation: Short\n  bbox somewhere\n", Path(case("route_six_excerpt.txt")).read_text())


def test_stopped_route_log_fails():
    with pytest.raises(ReportError, match="no count of violations"):
        figures(case("route_drc_clean.rpt"), case("route_stopped_excerpt.txt"), case("final_metrics.json"),
                [case("timing_slow_excerpt.txt"), case("timing_fast_excerpt.txt")])


@pytest.mark.parametrize("missing", ["route_drc", "route_log", "metrics", "timing"])
def test_missing_report_fails(missing):
    files = {"route_drc": case("route_drc_clean.rpt"), "route_log": case("route_clean_excerpt.txt"),
             "metrics": case("final_metrics.json"), "timing": case("timing_fast_excerpt.txt")}
    files[missing] = case("absent.rpt")
    with pytest.raises(ReportError, match="absent.rpt can't be read"):
        figures(files["route_drc"], files["route_log"], files["metrics"], [case("timing_slow_excerpt.txt"), files["timing"]])


def test_metrics_without_a_count_fail():
    with pytest.raises(ReportError, match="max_cap"):
        final_metrics('{"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_fanout": 0}')
    with pytest.raises(ReportError, match="not JSON"):
        final_metrics('{"finish__timing__drv__max_slew": 0,')


@pytest.mark.parametrize("text, words", [
    ("setup_slack_slow_ns = 0.5\n", "one corner's setup and hold"),
    ("setup_slack_slow_ns = nan\nhold_slack_slow_ns = 0.2\n", "times no constrained path"),
    ("setup_slack_slow_ns = 1e+30\nhold_slack_slow_ns = 0.2\n", "times no constrained path"),
    ("setup_slack_slow_ns = 0.5.1\nhold_slack_slow_ns = 0.2\n", "not a number"),
    ("setup_slack_slow_ns = 0.5\nhold_slack_fast_ns = 0.2\n", "one corner's setup and hold"),
    ("setup_slack_slow_ns = 0.5\nsetup_slack_slow_ns = 0.6\nhold_slack_slow_ns = 0.2\n", "twice"),
])
def test_garbled_timing_log_fails(text, words):
    with pytest.raises(ReportError, match=words):
        corner_slacks(text)


def test_one_corner_is_not_enough():
    with pytest.raises(ReportError, match="slow and a fast corner"):
        figures(case("route_drc_clean.rpt"), case("route_clean_excerpt.txt"), case("final_metrics.json"),
                [case("timing_slow_excerpt.txt")])
    with pytest.raises(ReportError, match="two timing logs"):
        figures(case("route_drc_clean.rpt"), case("route_clean_excerpt.txt"), case("final_metrics.json"),
                [case("timing_slow_excerpt.txt"), case("timing_slow_excerpt.txt")])


def test_command_prints_figures_and_fails_on_a_missing_report(capsys):
    arguments = ["--route-drc", case("route_drc_clean.rpt"), "--route-log", case("route_clean_excerpt.txt"),
                 "--final-metrics", case("final_metrics.json"),
                 "--timing", case("timing_slow_excerpt.txt"), case("timing_fast_excerpt.txt")]
    assert main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 0" in lines
    assert "setup_slack_ns = 0.5956" in lines
    assert "hold_slack_ns = 0.1574" in lines
    arguments[1] = case("absent.rpt")
    assert main(arguments) == 1
    assert "absent.rpt" in capsys.readouterr().err
