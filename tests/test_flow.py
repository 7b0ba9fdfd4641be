"""Logic flow bench tests"""

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def report(message):
    """Print progress past pytest's capture."""
    sys.__stderr__.write(f"  [flow] {message}\n")
    sys.__stderr__.flush()


def work_tree(tmp_path, corners="flow_corners.json", route="flow_route.json", final="flow_report.json"):
    """A work folder laid out as the flow leaves it, from the case files."""
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name, target in ((route, logs / "5_2_route.json"), (final, logs / "6_report.json"),
                         (corners, reports / "6_corners.json")):
        if name:
            shutil.copy(CASES / name, target)
    return tmp_path


def test_corners_known_answer():
    corners, activity = flow.read_corners(CASES / "flow_corners.json")
    report(f"corners {corners}")
    assert corners["slow"]["setup_slack_ns"] == pytest.approx(-0.25)
    assert corners["fast"]["hold_slack_ns"] == pytest.approx(0.045)
    assert corners["fast"]["power_w"] == pytest.approx(13.54e-3)
    assert activity["rate"] == pytest.approx(5e7) and activity["port"] == "addr[0]"


@pytest.mark.parametrize("case, setup_corner, hold_corner", [
    ("flow_corners.json", "slow", "fast"),
    ("flow_corners_swapped.json", "fast", "slow"),
])
def test_worst_of_unequal_corners(case, setup_corner, hold_corner):
    corners, _ = flow.read_corners(CASES / case)
    assert flow.worst(corners, "setup_slack_ns") == (setup_corner, pytest.approx(-0.25))
    assert flow.worst(corners, "hold_slack_ns") == (hold_corner, pytest.approx(0.045))


def test_metrics_known_answer():
    route = flow.read_metrics(CASES / "flow_route.json", flow.ROUTE_KEYS)
    final = flow.read_metrics(CASES / "flow_report.json", flow.FINAL_KEYS)
    assert route["detailedroute__route__drc_errors"] == 3
    assert route["detailedroute__antenna__violating__nets"] == 1
    assert final["finish__design__instance__count__stdcell"] == 6551


def test_summary_lines(tmp_path):
    lines = flow.summary(*flow.figures(work_tree(tmp_path)))
    for line in lines:
        report(line)
    figures = {}
    for line in lines:
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    assert figures == {"setup_slack_ns": -0.25, "hold_slack_ns": 0.045, "route_violations": 4,
                       "power_mw": pytest.approx(13.54)}
    power_note = next(line for line in lines if line.startswith("power at"))
    assert "fast corner (1.32 V, -40 C)" in power_note
    assert any(line.startswith("cells 6551, area 79518 um2") for line in lines)


def test_swapped_corners_give_the_same_figures(tmp_path):
    lines = flow.summary(*flow.figures(work_tree(tmp_path, corners="flow_corners_swapped.json")))
    assert "setup_slack_ns = -0.2500" in lines and "hold_slack_ns = 0.0450" in lines
    assert any("slow corner (1.08 V, 125 C)" in line for line in lines if line.startswith("power at"))


@pytest.mark.parametrize("case", ["flow_corners_garbled.json", "flow_corners_untimed.json", "missing.json"])
def test_bad_corner_report_fails(case):
    with pytest.raises(flow.ReportError):
        flow.read_corners(CASES / case)


@pytest.mark.parametrize("case", ["flow_report_garbled.json", "flow_corners_garbled.json", "missing.json"])
def test_bad_metrics_fail(case):
    with pytest.raises(flow.ReportError):
        flow.read_metrics(CASES / case, flow.FINAL_KEYS)


def test_missing_reports_fail(tmp_path):
    for index, missing in enumerate(("corners", "route", "final")):
        folder = tmp_path / str(index)
        with pytest.raises(flow.ReportError):
            flow.figures(work_tree(folder, **{missing: None}))


def test_disagreeing_slack_fails(tmp_path):
    metrics = json.loads((CASES / "flow_report.json").read_text())
    metrics["finish__timing__setup__ws"] = 0.25
    folder = work_tree(tmp_path)
    (folder / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(flow.ReportError):
        flow.figures(folder)


def test_progress_lines():
    assert "stage 2_1_floorplan" in flow.progress("Running floorplan.tcl, stage 2_1_floorplan\n", 0.0)
    assert "with 212 violations" in flow.progress("    Completing 100% with 212 violations.\n", 0.0)
    assert flow.progress("[INFO GPL-0002] DBU: 1000\n", 0.0) is None


def test_failed_flow_prints_no_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "sources", lambda environment: ["rtl/fuslo_logic.sv"])
    monkeypatch.setattr(flow, "flow_command", lambda work, cores: [
        sys.executable, "-c", "print('Running floorplan.tcl, stage 2_1_floorplan'); raise SystemExit(2)"])
    status = flow.main(["--work", str(tmp_path / "work")])
    printed = capsys.readouterr()
    report(f"failed flow exits {status}")
    assert status == 1
    assert " = " not in printed.out
    assert "flow failed with status 2" in printed.err


def test_flow_without_reports_prints_no_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "sources", lambda environment: ["rtl/fuslo_logic.sv"])
    monkeypatch.setattr(flow, "flow_command", lambda work, cores: [sys.executable, "-c", "pass"])
    status = flow.main(["--work", str(tmp_path / "work")])
    printed = capsys.readouterr()
    assert status == 1 and " = " not in printed.out and "missing" in printed.err


def test_sources_come_from_the_logic_build():
    files = flow.sources(flow.flow_environment())
    report(f"sources {' '.join(files)}")
    assert "rtl/fuslo_logic.sv" in files and "rtl/fuslo_pkg.sv" in files
    assert "rtl/fuslo_cosim.sv" not in files
