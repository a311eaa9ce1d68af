from pathlib import Path

import pytest

from oroval import flow

CASES = Path(__file__).parent / "cases"
SLOW = "sky130_fd_sc_hd__ss_100C_1v60"
FAST = "sky130_fd_sc_hd__ff_n40C_1v95"


def case(name):
    return (CASES / f"flow_{name}.txt").read_text()


def test_route_report_counts_each_violation():
    # three entries, and the log's last iteration also ends at 3 after 18 before it
    assert flow.route_violations(case("route_drc"), case("route_log")) == 3


def test_clean_route_reads_zero():
    log = case("route_log").replace("= 3.", "= 0.")
    assert flow.route_violations("", log) == 0


def test_empty_report_against_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("", case("route_log"))


def test_route_log_without_a_count_fails():
    log = "\n".join(line for line in case("route_log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_drc"), log)


def test_garbled_route_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_drc") + "Segmentation fault\n", case("route_log"))


def test_corner_slacks_keep_setup_hold_and_sign():
    assert flow.corner_slacks(case("sta_slow"), SLOW) == (pytest.approx(43.1313), pytest.approx(-0.0421))
    assert flow.corner_slacks(case("sta_fast"), FAST) == (pytest.approx(46.9701), pytest.approx(0.2101))


def test_the_other_corner_library_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case("sta_fast"), SLOW)
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case("sta_slow") + f"library: {FAST}\n", SLOW)


@pytest.mark.parametrize("kind", ["max", "min"])
def test_missing_slack_line_fails(kind):
    text = "\n".join(line for line in case("sta_slow").splitlines() if not line.startswith(f"worst slack {kind}"))
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text, SLOW)


@pytest.mark.parametrize("value", ["INF", "1e+30", "-1e+30", "nan", "43.1x"])
def test_unconstrained_or_unreadable_slack_fails(value):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case("sta_slow").replace("43.1313", value), SLOW)


def test_repeated_slack_line_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case("sta_slow") + "worst slack min 5.0000\n", SLOW)


def test_figures_keep_corners_apart(tmp_path):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "5_route_drc.rpt").write_text(case("route_drc"))
    (logs / "5_2_route.log").write_text(case("route_log"))
    (tmp_path / "sta_slow.log").write_text(case("sta_slow"))
    (tmp_path / "sta_fast.log").write_text(case("sta_fast"))
    libraries = {"slow": f"/lib/{SLOW}.lib", "fast": f"/lib/{FAST}.lib"}
    rows = flow.read_figures({"REPORTS_DIR": reports, "LOG_DIR": logs}, libraries, tmp_path)
    assert rows == [
        ("route_violations", 3),
        ("slow_setup_slack_ns", pytest.approx(43.1313)),
        ("slow_hold_slack_ns", pytest.approx(-0.0421)),
        ("fast_setup_slack_ns", pytest.approx(46.9701)),
        ("fast_hold_slack_ns", pytest.approx(0.2101)),
    ]

    # the corners' logs swapped on disk no longer match their libraries
    (tmp_path / "sta_slow.log").write_text(case("sta_fast"))
    (tmp_path / "sta_fast.log").write_text(case("sta_slow"))
    with pytest.raises(flow.FlowError):
        flow.read_figures({"REPORTS_DIR": reports, "LOG_DIR": logs}, libraries, tmp_path)


def test_missing_route_report_fails(tmp_path):
    (tmp_path / "5_2_route.log").write_text(case("route_log"))
    (tmp_path / "sta_slow.log").write_text(case("sta_slow"))
    (tmp_path / "sta_fast.log").write_text(case("sta_fast"))
    libraries = {"slow": f"{SLOW}.lib", "fast": f"{FAST}.lib"}
    with pytest.raises(FileNotFoundError):
        flow.read_figures({"REPORTS_DIR": tmp_path, "LOG_DIR": tmp_path}, libraries, tmp_path)
