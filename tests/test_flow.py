"""Logic flow bench tests"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
PLATFORM_DIR = flow.FLOW_HOME / "platforms" / flow.PLATFORM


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


# Slack and routing
def test_corners_known_answer():
    corners = flow.read_corners(CASES / "flow_corners.json")
    report(f"corners {corners}")
    assert corners["slow"]["setup_slack_ns"] == pytest.approx(-0.25)
    assert corners["fast"]["hold_slack_ns"] == pytest.approx(0.045)


@pytest.mark.parametrize("case, setup_corner, hold_corner", [
    ("flow_corners.json", "slow", "fast"),
    ("flow_corners_swapped.json", "fast", "slow"),
])
def test_worst_of_unequal_corners(case, setup_corner, hold_corner):
    corners = flow.read_corners(CASES / case)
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
    assert figures == {"setup_slack_ns": -0.25, "hold_slack_ns": 0.045, "route_violations": 4}
    assert any(line.startswith("cells 6551, area 79518 um2") for line in lines)


def test_swapped_corners_give_the_same_figures(tmp_path):
    lines = flow.summary(*flow.figures(work_tree(tmp_path, corners="flow_corners_swapped.json")))
    assert "setup_slack_ns = -0.2500" in lines and "hold_slack_ns = 0.0450" in lines
    assert "worst setup at the fast corner, worst hold at the slow corner" in lines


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


# Power report
def test_power_known_answer():
    power, activity = flow.read_power(CASES / "flow_power.json", CASES / "flow_activity.vcd")
    report(f"typical power {power['typ']}, {activity['annotated']} of {activity['pins']} pins")
    assert power["typ"]["total_w"] == pytest.approx(9.261017e-3)
    assert power["typ"]["clock_w"] == pytest.approx(3.189326e-3)
    assert power["slow"]["sequential_w"] == pytest.approx(4.226485e-3)
    assert power["fast"]["combinational_w"] == pytest.approx(1.116544e-3)
    assert activity == {"vcd": str(CASES / "flow_activity.vcd"), "annotated": 34253, "pins": 34253}


@pytest.mark.parametrize("case", ["flow_power_garbled.json", "flow_power_missing.json", "flow_power_few_pins.json",
                                  "flow_power_no_vcd.json", "flow_corners.json", "missing.json"])
def test_bad_power_report_fails(case):
    with pytest.raises(flow.ReportError) as error:
        flow.read_power(CASES / case)
    report(f"{case}: {error.value}")


def test_power_of_another_vcd_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read_power(CASES / "flow_power.json", tmp_path / "activity.vcd")


def test_power_groups_must_add_up(tmp_path):
    power = json.loads((CASES / "flow_power.json").read_text())
    power["typ"]["clock_w"] *= 2
    power["activity"]["vcd"] = str(CASES / "flow_activity.vcd")
    (tmp_path / "power.json").write_text(json.dumps(power))
    with pytest.raises(flow.ReportError):
        flow.read_power(tmp_path / "power.json")


def test_power_lines():
    power, activity = flow.read_power(CASES / "flow_power.json")
    window = {"start_us": 41.768, "stop_us": 74.536, "cycles": 4096, "held_us": 4.0}
    lines = flow.power_summary(power, activity, window)
    for line in lines:
        report(line)
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert figures == {"power_mw": "9.2610", "power_slow_mw": "7.4947", "power_fast_mw": "11.3514",
                       "power_clock_mw": "3.1893", "power_sequential_mw": "5.1651",
                       "power_combinational_mw": "0.9066"}
    assert any("34253 of 34253 pins" in line and "4096 reference cycles" in line for line in lines)


def test_vcd_span():
    assert flow.vcd_span(CASES / "flow_activity.vcd") == (41778000000, 41786000000)


# Clock activity
def test_clock_edges_known_answer():
    edges, span = flow.vcd_clock_edges(CASES / "flow_clocks.vcd")
    periods = flow.replay_periods(edges, span)
    report(f"edges {edges} over {span * 1e12:.0f} ps, periods {periods}")
    assert edges == {"ref_clk": {"rises": 3, "falls": 4}, "div8": {"rises": 16, "falls": 15}}
    assert span == pytest.approx(32e-12)
    assert periods["ref_clk"] == pytest.approx(2 * 32e-12 / 7)
    assert periods["div8"] == pytest.approx(2 * 32e-12 / 31)


def test_clock_edges_in_small_blocks(monkeypatch):
    monkeypatch.setattr(flow, "VCD_BLOCK", 5)
    edges, _ = flow.vcd_clock_edges(CASES / "flow_clocks.vcd")
    assert edges == {"ref_clk": {"rises": 3, "falls": 4}, "div8": {"rises": 16, "falls": 15}}


def test_clock_missing_from_the_dump_fails():
    with pytest.raises(flow.ReportError) as error:
        flow.vcd_clock_edges(CASES / "flow_activity.vcd")
    report(str(error.value))
    assert "div8" in str(error.value)


def test_clock_activity_lines():
    power, _ = flow.read_power(CASES / "flow_power_clocks.json")
    before, sdc_activity, activity = flow.read_clock_activity(CASES / "flow_power_clocks.json")
    lines = flow.clock_lines(power, before, sdc_activity, activity, shown=2)
    for line in lines:
        report(line)
    assert before == {"typ": 9.0e-3, "slow": 7.3e-3, "fast": 1.1e-2}
    assert any(line.startswith("clock activity: div8 with the SDC's 1.7500 ns") and "500.015 MHz" in line
               for line in lines)
    branches = [line.split(":")[0] for line in lines if line.startswith("gated branch")]
    assert branches == ["gated branch filter_step_register_register", "gated branch monitor_judged"]
    assert "with the replay's 9.2610 mW (+0.2610 mW)" in lines[-3]


def test_power_without_clock_activity_fails():
    with pytest.raises(flow.ReportError):
        flow.read_clock_activity(CASES / "flow_power.json")


# Power by group
def instance_power():
    return flow.read_instance_power(CASES / "flow_instance_power.json")


def test_netlist_reading():
    ports, instances, assigned = flow.read_netlist(CASES / "flow_groups.v")
    assert ports["rdata[1]"] == "output" and ports["ref_clk"] == "input" and len(ports) == 6
    assert instances["_106_"] == ("sg13g2_tiehi", {"L_HI": "bus.read[1]"})
    assert instances["reset_sync_1___DFF_PN0_"][1] == {"CLK": "root_clock", "D": "high", "Q": "reset"}
    assert instances["clkload0"] == ("sg13g2_buf_2", {"A": "leaf_clock"})
    assert assigned == {"rdata[1]": "bus.read[1]"}


def test_power_groups_known_answer():
    groups = flow.group_power(flow.read_netlist(CASES / "flow_groups.v"), instance_power())
    for line in flow.group_lines(groups):
        report(line)
    rows = {row["group"]: row for row in groups["corners"]["typ"]["rows"]}
    sequencer = rows["sequencer"]
    assert (sequencer["flip_flops"], sequencer["gates"], sequencer["buffers"]) == (1, 3.5, 0)
    assert sequencer["flip_flops_w"] == pytest.approx(5.2e-6)
    assert sequencer["gates_w"] == pytest.approx(2.05e-6 + 5.05e-6 + 5.05e-6 + 8.05e-6 / 2)
    assert rows["registers"]["gates"] == 2.5
    assert rows["registers"]["gates_w"] == pytest.approx(3.05e-6 + 0.05e-6 + 8.05e-6 / 2)
    assert rows["div8 counter"]["total_w"] == pytest.approx(59.2e-6 + 9.05e-6)
    assert rows["reset synchroniser"]["total_w"] == pytest.approx(12.25e-6)
    assert rows["clock gates"]["clock_w"] == pytest.approx(10.1e-6)
    assert rows["ref_clk root tree, 1 flip-flop"]["clock_w"] == pytest.approx(60.1e-6)
    branch = rows["control_lock_register branch, 1 flip-flop"]
    assert (branch["buffers"], branch["clock_w"]) == (2, pytest.approx(5.2e-6))
    assert rows["div8 tree, 1 flip-flop"]["clock_w"] == pytest.approx(40.1e-6)
    other = rows[f"{flow.OTHER_CELLS}, 2"]
    assert (other["gates"], other["gates_w"]) == (0, pytest.approx(0.55e-6))
    assert groups["shared_gates"] == 1
    clock = groups["corners"]["typ"]["module_clock"]
    assert clock == {"sequencer": {"clock_gates": 1, "clock_w": pytest.approx(10.1e-6 + 5.2e-6)}}
    assert groups["corners"]["slow"]["total_w"] == pytest.approx(groups["corners"]["typ"]["total_w"] / 2)


def test_power_groups_add_up():
    table = instance_power()
    groups = flow.group_power(flow.read_netlist(CASES / "flow_groups.v"), table)
    for corner, entry in groups["corners"].items():
        total = sum(row["total_w"] for row in entry["rows"])
        columns = sum(row["flip_flops_w"] + row["gates_w"] + row["clock_w"] for row in entry["rows"])
        each = sum(sum(instance["power_w"][corner]) for instance in table["instances"].values())
        report(f"{corner}: groups {total:.6e} W, columns {columns:.6e} W, instances {each:.6e} W")
        assert total == pytest.approx(each) and columns == pytest.approx(each)
        assert total == pytest.approx(table["design"][corner]["total_w"], rel=1e-6)
        assert sum(row["flip_flops"] for row in entry["rows"]) == 3
        assert sum(row["gates"] for row in entry["rows"]) == pytest.approx(8)


@pytest.mark.parametrize("change", ["instance without power", "instance missing from the netlist",
                                    "design total", "clock group", "flip-flop of no module"])
def test_power_groups_that_do_not_add_up_fail(change):
    table = instance_power()
    netlist = flow.read_netlist(CASES / "flow_groups.v")
    if change == "instance without power":
        del table["instances"]["_104_"]
    elif change == "instance missing from the netlist":
        del netlist[1]["_103_"]
    elif change == "design total":
        table["design"]["slow"]["total_w"] *= 1.002
    elif change == "clock group":
        table["instances"]["clkload0"]["clock"] = False
    else:
        netlist[1]["latch_value"] = netlist[1].pop("reset_sync_1___DFF_PN0_")
        table["instances"]["latch_value"] = table["instances"].pop("reset_sync_1___DFF_PN0_")
    with pytest.raises(flow.ReportError) as error:
        flow.group_power(netlist, table)
    report(f"{change}: {error.value}")


def test_garbled_netlist_fails(tmp_path):
    text = (CASES / "flow_groups.v").read_text().replace(".X(rdata[0]));", ".X(rdata[0]);")
    (tmp_path / "garbled.v").write_text(text)
    with pytest.raises(flow.ReportError):
        flow.read_netlist(tmp_path / "garbled.v")
    with pytest.raises(flow.ReportError):
        flow.read_netlist(tmp_path / "missing.v")


# Replay
def test_changes_at_a_rise_move_off_it():
    t = flow.loop.T_REF
    changes = [
        (0.0, {"rst_n": 0}),
        (t, {"ref_clk": 1}),
        (t, {"rst_n": 1}),
        (1.5 * t, {"ref_clk": 0, "bb_up": 1}),
        (2 * t, {"wr": 1, "addr": 4, "wdata": 61}),
        (2 * t, {"ref_clk": 1}),
        (2 * t, {"wr": 0, "addr": 0, "wdata": 0}),
        (2 * t, {"addr": 10}),
        (2.2 * t, {"div8": 1}),
    ]
    shifted = flow.shift_edge_changes(changes)
    times = [round(when / t, 3) for when, _ in shifted]
    report(f"shifted to {times} reference periods")
    assert times == [0.0, 1.0, 1.25, 1.5, 1.75, 2.0, 2.2, 2.25, 2.25]
    assert shifted[4][1] == {"wr": 1, "addr": 4, "wdata": 61}
    assert [levels for _, levels in shifted[7:]] == [{"wr": 0, "addr": 0, "wdata": 0}, {"addr": 10}]


def test_a_move_past_another_change_fails():
    t = flow.loop.T_REF
    changes = [(t, {"ref_clk": 1}), (t, {"div8": 1}), (1.1 * t, {"div8": 0})]
    with pytest.raises(flow.ReportError):
        flow.shift_edge_changes(changes)


def test_replay_lines():
    t = flow.loop.T_REF
    recorder = type("Record", (), {})()
    recorder.start = {name: 0 for name in flow.INPUTS} | {"rst_n": 1}
    recorder.changes = [(0.0, {"rst_n": 0}), (t, {"ref_clk": 1}), (t, {"rst_n": 1}), (1.5 * t, {"ref_clk": 0}),
                        (2 * t, {"ref_clk": 1}), (2.5 * t, {"ref_clk": 0}), (3 * t, {"ref_clk": 1})]
    recorder.edges = [(t, (16, 1, 65535, 16, 0, 0, 0)), (2 * t, (16, 1, 65535, 16, 1, 0, 0)),
                      (3 * t, (16, 1, 65535, 16, 1, 0, 0))]
    lines = flow.replay_lines(recorder, {"start": 2 * t, "stop": 3 * t})
    for line in lines:
        report(line)
    lead = flow.LEAD_FS
    assert lines == [
        "i 0 1 0 0 0 0 0 0",
        f"i {lead} 0 0 0 0 0 0 0",
        f"i {lead + 8_000_000} 0 1 0 0 0 0 0",
        f"i {lead + 10_000_000} 1 1 0 0 0 0 0",
        f"i {lead + 12_000_000} 1 0 0 0 0 0 0",
        f"c {lead + 15_990_000} 0 16 1 65535 16 0 0 0",
        f"i {lead + 16_000_000} 1 1 0 0 0 0 0",
        f"d {lead + 16_000_000}",
        f"i {lead + 20_000_000} 1 0 0 0 0 0 0",
        f"c {lead + 23_990_000} 1 16 1 65535 16 1 0 0",
        f"s {lead + 24_000_000}",
    ]


# Gray crossing
def test_latency_known_answer():
    latency = flow.read_latency(CASES / "flow_latency.json")
    report(f"latencies {latency}")
    assert latency["ref_clk"] == pytest.approx(0.97e-9)
    assert latency["div8"] == pytest.approx(0.19e-9)
    assert latency["difference"] == pytest.approx(0.78e-9)
    assert latency["spread"] == pytest.approx(0.0, abs=1e-15)


def test_latency_spread_over_pins():
    latency = flow.read_latency(CASES / "flow_latency_spread.json")
    report(f"spread {latency['spread'] * 1e12:.1f} ps")
    assert latency["difference"] == pytest.approx(0.78e-9)
    assert latency["spread"] == pytest.approx(3e-12)


@pytest.mark.parametrize("case", ["flow_latency_garbled.json", "flow_power.json", "missing.json"])
def test_bad_latency_report_fails(case):
    with pytest.raises(flow.ReportError) as error:
        flow.read_latency(CASES / case)
    report(f"{case}: {error.value}")


@pytest.mark.parametrize("change", [
    lambda table: table.pop("difference_ns"),
    lambda table: table.update(difference_ns=0.8),
    lambda table: table["div8"].update(latency_ns=0.2),
    lambda table: table["div8"].update(pins={}),
    lambda table: table["ref_clk"]["pins"].update({"counter.gray_meta[0]$_DFF_PN0_/CLK": "0.97"}),
    lambda table: table.update(ref_clk={"latency_ns": 0.0, "pins": {"counter.gray_meta[0]$_DFF_PN0_/CLK": 0.0}},
                               difference_ns=-0.19),
])
def test_inconsistent_latency_fails(tmp_path, change):
    table = json.loads((CASES / "flow_latency.json").read_text())
    change(table)
    (tmp_path / "latency.json").write_text(json.dumps(table))
    with pytest.raises(flow.ReportError) as error:
        flow.read_latency(tmp_path / "latency.json")
    report(str(error.value))


def test_div8_moves_by_the_shift():
    changes = [(1e-9, {"ref_clk": 1}), (1.5e-9, {"div8": 1}), (2e-9, {"bb_up": 1, "div8": 0}), (2.5e-9, {"rst_n": 1})]
    moved = flow.delay_div8(changes, 0.78e-9)
    report(f"moved to {[(round(when * 1e12), levels) for when, levels in moved]}")
    assert [(round(when * 1e12), levels) for when, levels in moved] == [
        (1000, {"ref_clk": 1}), (2000, {"bb_up": 1}), (2280, {"div8": 1}), (2500, {"rst_n": 1}), (2780, {"div8": 0})]
    assert flow.delay_div8(changes, 0.0) == [(1e-9, {"ref_clk": 1}), (1.5e-9, {"div8": 1}), (2e-9, {"bb_up": 1}),
                                             (2e-9, {"div8": 0}), (2.5e-9, {"rst_n": 1})]


def crossing_record():
    """A record of six reference rises with one div8 rise inside the crossing's aperture and one outside it.

    The aperture runs from a reference rise to 0.78 ns after it, the latency difference of
    flow_latency.json. The first div8 rise comes 0.30 ns after the second reference rise, which the
    RTL takes at the third, and the second comes 1.00 ns before the fifth, which takes it. The
    outputs are the RTL's, with the Gray bit sampled as coarse[0].
    """
    t = flow.loop.T_REF
    recorder = type("Record", (), {})()
    recorder.start = {name: 0 for name in flow.INPUTS} | {"rst_n": 1}
    recorder.changes = [(0.0, {"rst_n": 0})]
    div8 = [(2 * t + 0.3e-9, 1), (2 * t + 1.3e-9, 0), (4 * t - 1.0e-9, 1), (4 * t + 1.0e-9, 0)]
    for k in range(1, 7):
        recorder.changes.append((k * t, {"ref_clk": 1}))
        if k == 1:
            recorder.changes.append((t, {"rst_n": 1}))
        recorder.changes.append(((k + 0.5) * t, {"ref_clk": 0}))
    recorder.changes += [(when, {"div8": level}) for when, level in div8]
    recorder.changes.sort(key=lambda change: change[0])
    recorder.edges = []
    for k in range(1, 7):
        count = sum(1 for when, level in div8 if level and when < k * t) % 2
        recorder.edges.append((k * t, (count, 0, 0, 0, 0, 0, 0)))
    return recorder, {"start": t, "stop": 6.5 * t}


def test_closest_approach():
    recorder, window = crossing_record()
    shifted = flow.closest_approach(recorder, window["stop"], 0.78e-9, 0.78e-9)
    fixed = flow.closest_approach(recorder, window["stop"], 0.0, 0.78e-9)
    report(f"closest approach {shifted[0] * 1e9:+.3f} ns at edge {shifted[1]} shifted, "
           f"{fixed[0] * 1e9:+.3f} ns at edge {fixed[1]} unshifted")
    assert shifted == (pytest.approx(0.30e-9), 1)
    assert fixed == (pytest.approx(-0.48e-9), 1)
    assert flow.closest_approach(recorder, 2 * flow.loop.T_REF + 1.2e-9, 0.78e-9, 0.78e-9) == (pytest.approx(0.30e-9), 1)
    assert flow.closest_approach(recorder, 2 * flow.loop.T_REF + 1.0e-9, 0.0, 0.78e-9) == (pytest.approx(-0.48e-9), 1)
    with pytest.raises(flow.ReportError):
        flow.closest_approach(recorder, 2 * flow.loop.T_REF + 1.0e-9, 0.78e-9, 0.78e-9)


def test_replay_lines_move_div8():
    recorder, window = crossing_record()
    plain = flow.replay_lines(recorder, window)
    shifted = flow.replay_lines(recorder, window, 0.78e-9)
    high = [int(line.split()[1]) for line in shifted if line.startswith("i ") and line.split()[5] == "1"]
    report(f"div8 high at {high} fs")
    lead = flow.LEAD_FS
    assert high[0] == lead + 16_300_000 + 780_000
    assert [line for line in plain if not line.startswith("i ")] == [line for line in shifted
                                                                     if not line.startswith("i ")]


@pytest.mark.parametrize("shifted", [True, False])
def test_gate_level_replay_takes_div8_with_the_latency_difference(tmp_path, shifted):
    """Replay the crossing record on two kit flip-flops with the latencies of flow_latency.json."""
    recorder, window = crossing_record()
    shutil.copy(CASES / "flow_crossing.v", tmp_path / "fuslo_logic.v")
    (tmp_path / "fuslo_logic.sdf").write_text(flow.rewrite_sdf((CASES / "flow_crossing.sdf").read_text()))
    (tmp_path / "dump_pins.vh").write_text("$dumpvars(0, dut);\n")
    shutil.copy(CASES / "flow_latency.json", tmp_path / "latency.json")
    if shifted:
        margin = flow.write_events(tmp_path, recorder, window)
        assert margin == pytest.approx(0.30e-9)
        checked = flow.replay(tmp_path, flow.flow_environment(), window)
        report(f"shifted replay matched at {checked} edges, margin {margin * 1e9:.3f} ns")
        assert checked == 5
    else:
        lines = flow.replay_lines(recorder, window)
        (tmp_path / "replay_events.txt").write_text("\n".join(lines) + "\n")
        with pytest.raises(flow.ReportError) as error:
            flow.replay(tmp_path, flow.flow_environment(), window)
        report(f"unshifted replay: {error.value}")
        assert "over 1 of 5 edges" in str(error.value) and "mismatch at edge 1 " in str(error.value)


@pytest.mark.parametrize("text, edges", [
    ("replay: dump from 41778 ns\nreplay: checked 9316 edges, 0 mismatches\n", 9316),
    ("replay: mismatch at edge 132 (1081990000 fs): coarse 16 inter 0, RTL 16 1\n"
     "replay: checked 9316 edges, 1 mismatches\n", None),
    ("replay: 2048 edges checked at 16401 ns\n", None),
    ("replay: checked 0 edges, 0 mismatches\n", None),
])
def test_replay_outcome(text, edges):
    if edges is None:
        with pytest.raises(flow.ReportError):
            flow.read_replay(text)
    else:
        assert flow.read_replay(text) == edges


def test_sdf_rewriting():
    text = (CASES / "flow_rewrite.sdf").read_text()
    rewritten = flow.rewrite_sdf(text)
    report(f"rewritten SDF:\n{rewritten}")
    assert "::" not in rewritten and "COND" not in rewritten
    assert "(VOLTAGE 1.200:1.200:1.200)" in rewritten
    assert "(IOPATH A0 X (0.149:0.149:0.153) (0.187:0.187:0.188))" in rewritten
    assert "(IOPATH (posedge CLK) Q (0.310:0.310:0.312) (0.290:0.290:0.291))" in rewritten
    assert "(IOPATH S X (0.143:0.143:0.143) (0.183:0.183:0.183))" in rewritten
    assert "(SETUPHOLD (posedge D) (posedge CLK) (0.100:0.100:0.100) (-0.050:-0.050:-0.050))" in rewritten
    assert rewritten.count("(CELL") == text.count("(CELL")


def test_sdf_with_only_conditional_delays_fails():
    text = (CASES / "flow_rewrite.sdf").read_text()
    text = text.replace("    (IOPATH S X (0.143::0.143) (0.183::0.183))\n", "")
    with pytest.raises(flow.ReportError):
        flow.rewrite_sdf(text)


def test_renaming_and_annotation(tmp_path):
    """Rename a made-up netlist in OpenROAD, write its SDF and annotate it in Icarus."""
    script = tmp_path / "rename.tcl"
    script.write_text(f"""
source {ROOT / "flow" / "routed.tcl"}
read_lef {PLATFORM_DIR / "lef" / "sg13g2_tech.lef"}
read_lef {PLATFORM_DIR / "lef" / "sg13g2_stdcell.lef"}
read_liberty {PLATFORM_DIR / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"}
read_verilog {CASES / "flow_rename.v"}
link_design snippet
create_clock -name clk -period 8 [get_ports clk]
puts "renamed [rename_instances]"
write_verilog {tmp_path / "snippet.v"}
write_sdf {tmp_path / "snippet.sdf"}
""")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    report(f"openroad: {[line for line in result.stdout.splitlines() if line.startswith('renamed')]}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "renamed 3" in result.stdout
    netlist = (tmp_path / "snippet.v").read_text()
    instances = {line.split()[1] for line in netlist.splitlines() if line.strip().startswith("sg13g2_")}
    report(f"instances {sorted(instances)}")
    assert instances == {"control_invert__NOT_", "state_q_0___DFF_PN0_", "state_q_0___DFF_PN0__1",
                         "select_mux", "_17_"}

    # Annotate the rewritten SDF
    sdf = tmp_path / "snippet.sdf"
    sdf.write_text(flow.rewrite_sdf(sdf.read_text()))
    bench = tmp_path / "bench.v"
    bench.write_text(f"""`timescale 1ns/1ps
module tb;
  reg a = 0, b = 0, clk = 0, rst_n = 0;
  wire y;
  snippet dut (.a(a), .b(b), .clk(clk), .rst_n(rst_n), .y(y));
  initial begin
    $sdf_annotate("{sdf}", dut);
    #10 rst_n = 1;
    #10 a = 0;
    #10 clk = 1;
    #0.05 $display("early %b", y);
    #5 $display("late %b", y);
    $finish;
  end
endmodule
""")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    compiled = tmp_path / "bench.vvp"
    command = ["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", str(compiled), str(bench),
               str(tmp_path / "snippet.v")] + [str(models / name) for name in flow.CELL_MODELS]
    subprocess.run(command, check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    sdf_lines = [line for line in result.stdout.splitlines() if line.startswith("SDF")]
    report(f"vvp: {result.stdout.splitlines()[-3:]}, SDF lines {sdf_lines}")
    assert all("TIMINGCHECK" in line for line in sdf_lines)
    assert "early 0" in result.stdout and "late 1" in result.stdout


# Locked run
def test_locked_run(tmp_path):
    recorder, window = flow.locked_run()
    report(f"lock from {window['locked'] * 1e6:.2f} us, window {window['start'] * 1e6:.2f} "
           f"to {window['stop'] * 1e6:.2f} us, slip {window['slip']:+.3f} cycles")
    assert window["stop"] - window["start"] == pytest.approx(flow.WINDOW_CYCLES * flow.loop.T_REF)
    assert window["start"] - window["locked"] >= flow.SETTLE_US * 1e-6
    assert all(outputs[flow.OUTPUTS.index("lock")] for when, outputs in recorder.edges if when > window["start"])
    writes = [when for when, levels in flow.shift_edge_changes(recorder.changes) if levels.get("wr") == 1]
    assert len(writes) == len(flow.GAIN_REGISTERS)
    assert all(round(when / flow.loop.T_REF % 1, 6) == 0.75 for when in writes)
    lines = flow.replay_lines(recorder, window)
    assert lines[-1].startswith("s ") and sum(line.startswith("d ") for line in lines) == 1


# Bench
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


def test_failed_power_step_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "sources", lambda environment: ["rtl/fuslo_logic.sv"])
    monkeypatch.setattr(flow, "run_flow", lambda work, cores, environment: work_tree(work))
    monkeypatch.setattr(flow, "build_harness", lambda work, environment: None)

    def no_lock(harness=None):
        raise flow.ReportError("the locked run held no lock")

    monkeypatch.setattr(flow, "locked_run", no_lock)
    status = flow.main(["--work", str(tmp_path / "work")])
    printed = capsys.readouterr()
    report(f"power step without lock exits {status}")
    assert status == 1
    assert "power_mw" not in printed.out and "held no lock" in printed.err


def test_reuse_keeps_the_finished_flow(tmp_path, monkeypatch, capsys):
    work = work_tree(tmp_path / "work")
    for step in ("harness", "power"):
        (work / step).mkdir()
        (work / step / "old").write_text("from an earlier run\n")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(flow, "sources", lambda environment: ["rtl/fuslo_logic.sv"])
    monkeypatch.setattr(flow, "build_harness", lambda work, environment: None)

    def no_flow(work, cores, environment):
        raise AssertionError("the flow ran")

    def no_lock(harness=None):
        raise flow.ReportError("the locked run held no lock")

    monkeypatch.setattr(flow, "run_flow", no_flow)
    monkeypatch.setattr(flow, "locked_run", no_lock)
    status = flow.main(["--work", str(work), "--reuse"])
    printed = capsys.readouterr()
    report(f"reused flow exits {status}")
    assert status == 1 and "held no lock" in printed.err
    assert "setup_slack_ns = -0.2500" in printed.out and "reusing the finished flow" in printed.out
    assert (work / "logs").is_dir()
    assert not (work / "harness" / "old").exists() and not (work / "power" / "old").exists()


def test_reuse_without_a_finished_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(flow, "sources", lambda environment: ["rtl/fuslo_logic.sv"])
    status = flow.main(["--work", str(tmp_path / "work"), "--reuse"])
    printed = capsys.readouterr()
    assert status == 1 and " = " not in printed.out and "missing" in printed.err


@pytest.mark.parametrize("arguments, signoff", [(["--reuse"], False), (["--reuse", "--work", "work"], True)])
def test_reuse_is_for_design_work(tmp_path, monkeypatch, arguments, signoff):
    if signoff:
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    else:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as error:
        flow.main(arguments)
    assert error.value.code == 2


def test_sources_come_from_the_logic_build():
    files = flow.sources(flow.flow_environment())
    report(f"sources {' '.join(files)}")
    assert "rtl/fuslo_logic.sv" in files and "rtl/fuslo_pkg.sv" in files
    assert "rtl/fuslo_cosim.sv" not in files
