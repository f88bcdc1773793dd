# ==============================================================================
# test_logic_bench.py    Tests of the logic model and the logic measurements
# ==============================================================================

import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "rtl"))

import flow_bench  # noqa: E402
import logic_bench  # noqa: E402
import pump_ctrl_model  # noqa: E402


# ------------------------------------------------------------------------------
# Reference model
# ------------------------------------------------------------------------------
# en rises in slot 2. Rising edges 4 and 6 pass the release, so edge 7 is
# the first that counts and decides with run[6]. Edge 7 + n then closes n
# running transfers after a skip at run[6].

def sequence(run_after_skip, skip_slot=6, slots=None):
    run = [1] * skip_slot + [0] + list(run_after_skip)
    slots = slots or len(run)
    run += [1] * (slots - len(run))
    enable = [0, 0] + [1] * (slots - 2)
    return enable, run


def test_model_pgood_rises_at_the_rising_edge_after_a_counted_skip():
    enable, run = sequence([1] * 5)
    expected = pump_ctrl_model.expected_pgood(enable, run)
    assert expected == [0] * 8 + [1] * 4


def test_model_skip_before_release_is_not_counted():
    enable, run = sequence([1] * 10, skip_slot=5)
    assert not any(pump_ctrl_model.expected_pgood(enable, run))


def test_model_pgood_falls_after_exactly_64_running_transfers():
    enable, run = sequence([1] * 70)
    expected = pump_ctrl_model.expected_pgood(enable, run)
    assert expected[8:72] == [1] * 64
    assert expected[72:] == [0] * (len(expected) - 72)


def test_model_63_running_transfers_keep_pgood():
    enable, run = sequence([1] * 63 + [0] + [1] * 6)
    expected = pump_ctrl_model.expected_pgood(enable, run)
    assert expected[8:] == [1] * (len(expected) - 8)


def test_model_limit_in_falling_slot_drops_pgood_for_one_cycle():
    enable, run = sequence([1] * 64 + [0] + [1] * 6)
    expected = pump_ctrl_model.expected_pgood(enable, run)
    assert expected[70:76] == [1, 1, 0, 0, 1, 1]


def test_model_en_low_clears_pgood_in_its_own_slot():
    enable, run = sequence([1] * 10)
    enable[12] = 0
    expected = pump_ctrl_model.expected_pgood(enable, run)
    assert expected[11] == 1
    assert expected[12:] == [0] * (len(expected) - 12)


def test_model_rejects_unequal_inputs():
    with pytest.raises(ValueError):
        pump_ctrl_model.expected_pgood([1, 1], [1])


def test_vectors_cover_both_levels_and_every_boundary():
    rows = pump_ctrl_model.vectors(random_count=2000, seed=3)
    levels = {row[2] for row in rows}
    assert levels == {0, 1}
    assert len(rows) > 2000


# ------------------------------------------------------------------------------
# Logic bench logs
# ------------------------------------------------------------------------------

def test_bench_log_passing():
    assert logic_bench.bench_failures((CASES / "logic_bench_pass.log").read_text(), 120) == 0


def test_bench_log_failing():
    assert logic_bench.bench_failures((CASES / "logic_bench_fail.log").read_text(), 120) == 3


@pytest.mark.parametrize("case", ["logic_bench_garbled.log", "logic_bench_stopped.log"])
def test_bench_log_unreadable(case):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.bench_failures((CASES / case).read_text(), 120)


def test_bench_log_short_of_vectors():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.bench_failures((CASES / "logic_bench_pass.log").read_text(), 121)


def test_reset_log_passing_and_failing():
    assert logic_bench.reset_unknowns((CASES / "logic_reset_pass.log").read_text()) == 0
    assert logic_bench.reset_unknowns((CASES / "logic_reset_unknown.log").read_text()) == 21


def test_reset_log_missing_figure():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_unknowns((CASES / "logic_bench_pass.log").read_text())


def test_bench_runs_clean(tmp_path, capsys):
    assert logic_bench.main(["--out", str(tmp_path), "--random", "500"]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["failures = 0", "unknown_outputs = 0"]


def test_bench_fails_without_icarus(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main(["--out", str(tmp_path), "--random", "500"]) == 1
    assert capsys.readouterr().out == ""


def test_bench_fails_on_broken_rtl(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "RTL", CASES / "logic_broken.sv")
    assert logic_bench.main(["--out", str(tmp_path), "--random", "500"]) == 1
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Flow reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, setup, hold", [
    ("flow_slack_slow_worse.rpt", 1.25, 0.05),
    ("flow_slack_fast_worse.rpt", 1.25, -0.05),
])
def test_worst_slack_in_both_orders(case, setup, hold):
    slack = flow_bench.read_slack(CASES / case)
    assert flow_bench.worst_slack(slack, "setup") == setup
    assert flow_bench.worst_slack(slack, "hold") == hold


@pytest.mark.parametrize("case", ["flow_slack_missing.rpt", "flow_slack_garbled.rpt",
                                  "flow_slack_unconstrained.rpt", "flow_absent.rpt"])
def test_slack_report_unreadable(case):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read_slack(CASES / case)


def test_route_violations_take_the_final_count():
    assert flow_bench.route_violations(CASES / "flow_route_clean.log",
                                       CASES / "flow_route_drc_clean.rpt") == 0
    assert flow_bench.route_violations(CASES / "flow_route_dirty.log",
                                       CASES / "flow_route_drc_two.rpt") == 2


@pytest.mark.parametrize("log, report", [
    ("flow_route_unfinished.log", "flow_route_drc_clean.rpt"),
    ("flow_route_clean.log", "flow_route_drc_two.rpt"),
    ("flow_route_clean.log", "flow_absent.rpt"),
])
def test_route_report_unreadable(log, report):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(CASES / log, CASES / report)


def test_antenna_violations_add_nets_and_pins():
    assert flow_bench.antenna_violations(CASES / "flow_route_clean.log") == 0
    assert flow_bench.antenna_violations(CASES / "flow_route_dirty.log") == 4


def test_drc_leaves_out_density_rules_only():
    assert flow_bench.drc_violations(CASES / "flow_drc.lyrdb") == (1, 2)
    assert flow_bench.drc_violations(CASES / "flow_drc_clean.lyrdb") == (0, 2)


def test_drc_database_garbled():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.drc_violations(CASES / "flow_drc_garbled.lyrdb")


def make_flow(root, slack="flow_slack_fast_worse.rpt", log="flow_route_dirty.log",
              route="flow_route_drc_two.rpt", drc="flow_drc.lyrdb"):
    reports = root / "reports" / "ihp-sg13g2" / "pump_ctrl" / "base"
    logs = root / "logs" / "ihp-sg13g2" / "pump_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / route, reports / "5_route_drc.rpt")
    shutil.copy(CASES / drc, reports / "6_drc.lyrdb")
    shutil.copy(CASES / log, logs / "5_2_route.log")
    return reports


def test_flow_figures_add_every_violation(tmp_path, capsys):
    make_flow(tmp_path)
    assert flow_bench.main(["--flow", str(tmp_path), "--no-fresh"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["setup_slack_ns = 1.2500", "hold_slack_ns = -0.0500", "violations = 7"]


def test_flow_fails_on_a_missing_report(tmp_path, capsys):
    reports = make_flow(tmp_path)
    (reports / "6_drc.lyrdb").unlink()
    assert flow_bench.main(["--flow", str(tmp_path), "--no-fresh"]) == 1
    assert capsys.readouterr().out == ""


def test_flow_fails_on_stale_reports(tmp_path, capsys):
    make_flow(tmp_path)
    source = tmp_path / "newer.sv"
    source.write_text("")
    report = tmp_path / "reports" / "ihp-sg13g2" / "pump_ctrl" / "base" / "6_corner_slack.rpt"
    stamp = report.stat().st_mtime
    os.utime(source, (stamp + 10, stamp + 10))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.figures(tmp_path, [source])
