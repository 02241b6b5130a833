import json
import pathlib
import re

import pytest

import flow_bench
from flow_bench import FlowError

CASES = pathlib.Path(__file__).parent / "cases" / "flow"
CORNERS = ["slow", "fast"]


@pytest.fixture
def report():
    return (CASES / "corner_slack.rpt").read_text()


@pytest.fixture
def violations():
    return (CASES / "route_drc.rpt").read_text()


def sections(text):
    """The report's sections, each with its header."""
    return re.split(r"(?m)^(?===== )", text)[1:]


# SLACK
def test_worst_of_routed_report(report):
    # Setup is worst in the first section and hold in the last, so neither order of picking passes by chance.
    assert flow_bench.worst_slacks(report, CORNERS) == {"setup": 1.705, "hold": 0.139}


def test_worst_with_sections_reversed(report):
    reordered = "".join(reversed(sections(report)))
    assert flow_bench.worst_slacks(reordered, CORNERS) == {"setup": 1.705, "hold": 0.139}


def test_worst_with_corners_exchanged(report):
    exchanged = report.replace("slow", "SLOW").replace("fast", "slow").replace("SLOW", "fast")
    assert flow_bench.worst_slacks(exchanged, CORNERS) == {"setup": 1.705, "hold": 0.139}


def test_violation_keeps_its_sign(report):
    violated = report.replace("0.139   slack (MET)", "-0.021   slack (VIOLATED)")
    assert flow_bench.worst_slacks(violated, CORNERS) == {"setup": 1.705, "hold": -0.021}


def test_config_corners():
    assert flow_bench.config_corners(flow_bench.CONFIG.read_text()) == CORNERS


@pytest.mark.parametrize("header", ["==== hold fast", "==== setup slow"])
def test_missing_section_fails(report, header):
    kept = "".join(part for part in sections(report) if not part.startswith(header + "\n"))
    with pytest.raises(FlowError):
        flow_bench.worst_slacks(kept, CORNERS)


@pytest.mark.parametrize("old, new", [
    ("0.139   slack (MET)", "0.1.39   slack (MET)"),
    ("0.139   slack (MET)", "-0.139   slack (MET)"),
    ("0.139   slack (MET)", "0.139   slack (VIOLATED)"),
    ("0.139   slack (MET)", "-0.000   slack (VIOLATED)"),
    ("0.139   slack (MET)", "nan   slack (MET)"),
    ("            0.139   slack (MET)\n", ""),
    ("Path Type: min\nCorner: fast\n", "Path Type: min\nCorner: slow\n"),
])
def test_garbled_section_fails(report, old, new):
    assert report.count(old) == 1
    with pytest.raises(FlowError):
        flow_bench.worst_slacks(report.replace(old, new), CORNERS)


def test_unpathed_section_fails(report):
    last = sections(report)[-1]
    with pytest.raises(FlowError):
        flow_bench.worst_slacks(report.replace(last, "==== hold fast\nNo paths found.\n"), CORNERS)


def test_extra_corner_fails(report):
    with pytest.raises(FlowError):
        flow_bench.worst_slacks(report, ["slow"])


def test_empty_report_fails():
    with pytest.raises(FlowError):
        flow_bench.worst_slacks("", CORNERS)


# ROUTING
def test_route_violations_listed(violations):
    assert flow_bench.route_violations(violations, {"detailedroute__route__drc_errors": 3}) == 3


def test_clean_route():
    assert flow_bench.route_violations("", {"detailedroute__route__drc_errors": 0}) == 0


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": "0"},
                                     {"detailedroute__route__drc_errors": 0.0},
                                     {"detailedroute__route__drc_errors": 2}])
def test_route_count_must_agree(violations, metrics):
    with pytest.raises(FlowError):
        flow_bench.route_violations(violations, metrics)


def test_garbled_violation_list_fails(violations):
    with pytest.raises(FlowError):
        flow_bench.route_violations(violations.replace("\tsrcs:", "srcs"), {"detailedroute__route__drc_errors": 3})


# RUN FOLDER
def run_folder(tmp_path, report, violations, count):
    reports = tmp_path / "reports" / flow_bench.STAGES
    logs = tmp_path / "logs" / flow_bench.STAGES
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(report)
    (reports / "5_route_drc.rpt").write_text(violations)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": count}))
    return tmp_path


def test_figures_from_run_folder(tmp_path, report, violations):
    assert flow_bench.read_figures(run_folder(tmp_path, report, violations, 3)) == (1.705, 0.139, 3)


@pytest.mark.parametrize("name", ["reports/{}/6_corner_slack.rpt", "reports/{}/5_route_drc.rpt",
                                  "logs/{}/5_2_route.json"])
def test_missing_report_fails(tmp_path, report, violations, name):
    folder = run_folder(tmp_path, report, violations, 3)
    (folder / name.format(flow_bench.STAGES)).unlink()
    with pytest.raises(FlowError):
        flow_bench.read_figures(folder)


def test_stopped_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    # An empty FLOW_HOME holds no Makefile, so make stops at once.
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow_bench.main() != 0
    assert capsys.readouterr().out == ""
