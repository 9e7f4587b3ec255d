"""Reading the sequencer flow's route log and timing reports."""

from pathlib import Path

import pytest

from mazer.sequencer_flow import FlowError, corner_report, route_violations

CASES = Path(__file__).parent / "cases"


def route_log():
    return (CASES / "sequencer_route.log").read_text()


def timing_report():
    return (CASES / "sequencer_timing_slow.rpt").read_text()


def test_route_log_gives_last_pass():
    assert route_violations(route_log()) == (0, 0)


def test_route_log_left_violations():
    text = route_log().replace("Number of violations = 0.", "Number of violations = 2.")
    text = text.rsplit("Found 0 net violations.", 1)
    text = "Found 3 net violations.".join(text)
    assert route_violations(text) == (2, 3)


def test_route_log_later_pass_wins_in_either_order():
    text = route_log()
    first = text.replace("Number of violations = 6.", "Number of violations = 1.")
    first = first.replace("Number of violations = 0.", "Number of violations = 4.")
    assert route_violations(first)[0] == 4
    second = text.replace("Number of violations = 6.", "Number of violations = 4.")
    second = second.replace("Number of violations = 0.", "Number of violations = 1.")
    assert route_violations(second)[0] == 1


def test_route_log_without_detailed_route_fails():
    text = "\n".join(line for line in route_log().splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowError):
        route_violations(text)


def test_route_log_without_antenna_check_fails():
    text = "\n".join(line for line in route_log().splitlines() if "ANT-0002" not in line)
    with pytest.raises(FlowError):
        route_violations(text)


def test_empty_route_log_fails():
    with pytest.raises(FlowError):
        route_violations("")


def test_timing_report_known_figures():
    report = corner_report(timing_report(), "slow")
    assert report["setup_slack"] == pytest.approx(0.7075)
    assert report["hold_slack"] == pytest.approx(1.3921)
    assert report["outputs"]["cds_shg"] == {"rise": pytest.approx(1.8604), "fall": pytest.approx(1.1970)}
    assert report["outputs"]["int_in"] == {"rise": pytest.approx(2.1269), "fall": None}
    assert report["outputs"]["valid"] == {"rise": None, "fall": pytest.approx(1.4362)}


def test_negative_slack_keeps_its_sign():
    text = timing_report().replace("setup_slack 0.7075", "setup_slack -0.7075")
    assert corner_report(text, "slow")["setup_slack"] == pytest.approx(-0.7075)


def test_timing_report_of_other_corner_fails():
    with pytest.raises(FlowError):
        corner_report(timing_report(), "fast")


@pytest.mark.parametrize("old, new", [
    ("setup_slack 0.7075", "setup_slack nan"),
    ("hold_slack 1.3921", "hold_slack"),
    ("output cds_az rise 1.5207", "output cds_az rise 1.5x07"),
    ("check_setup end\n", ""),
])
def test_garbled_timing_report_fails(old, new):
    text = timing_report()
    assert old in text
    with pytest.raises(FlowError):
        corner_report(text.replace(old, new), "slow")


def test_duplicated_slack_fails():
    text = timing_report() + "setup_slack 5.0000\n"
    with pytest.raises(FlowError):
        corner_report(text, "slow")


def test_missing_output_fails():
    text = timing_report().replace("output valid fall 1.4362\n", "")
    with pytest.raises(FlowError):
        corner_report(text, "slow")


def test_untimed_output_fails():
    text = timing_report().replace("output int_in rise 2.1269", "output int_in rise none")
    with pytest.raises(FlowError):
        corner_report(text, "slow")


@pytest.mark.parametrize("edge_line", ["output cds_shg rise 1.8604", "output int_gnd fall 0.7075"])
def test_mixed_edge_output_timed_from_one_edge_fails(edge_line):
    port, edge = edge_line.split()[1:3]
    text = timing_report().replace(edge_line, f"output {port} {edge} none")
    with pytest.raises(FlowError):
        corner_report(text, "slow")


def test_constraint_problem_fails():
    text = timing_report().replace("check_setup begin\n",
                                   "check_setup begin\nWarning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(FlowError):
        corner_report(text, "slow")


def test_empty_timing_report_fails():
    with pytest.raises(FlowError):
        corner_report("", "slow")
