import json

import pytest

from haytick import flow, logic

BENCH_LOG = """pass code at 1 pF: code 65, expected 65
FAIL saturates at 4095 with no trip: code 0, done 1
pass code at 2 pF: code 114, expected 114
checks = 3
failures = 1
logic bench finished
"""

RESET_LOG = """reset low, inputs unknown: outputs and registers 0110
unknown_outputs = 2
reset test finished
"""

STA_LOG = """[INFO RCX-0443] 145 nets finished
period_ns = 2.200000
derate_pct = 5
setup_slack_ns = 0.19163515761115082
hold_slack_ns = -0.0125
"""


# LOGIC BENCH LOG
def test_bench_figures_known_answer():
    assert logic.bench_figures(BENCH_LOG) == {"checks": 3, "failures": 1}
    assert logic.misses(BENCH_LOG) == ["FAIL saturates at 4095 with no trip: code 0, done 1"]


def test_reset_figures_known_answer():
    assert logic.figures(RESET_LOG, logic.RESET_FIGURES, logic.RESET_END) == {"unknown_outputs": 2}


def test_truncated_bench_log_fails():
    with pytest.raises(logic.LogicError, match="stopped before"):
        logic.bench_figures(BENCH_LOG.replace("logic bench finished\n", ""))


def test_missing_figure_fails():
    with pytest.raises(logic.LogicError, match="'failures = N'"):
        logic.bench_figures(BENCH_LOG.replace("failures = 1\n", ""))


def test_garbled_figure_fails():
    with pytest.raises(logic.LogicError, match="not a count"):
        logic.figures(RESET_LOG.replace("= 2", "= x"), logic.RESET_FIGURES, logic.RESET_END)


def test_repeated_figure_fails():
    with pytest.raises(logic.LogicError, match="2 lines"):
        logic.bench_figures(BENCH_LOG.replace("checks = 3\n", "checks = 3\nchecks = 3\n"))


@pytest.mark.parametrize("checks, failures", [(4, 1), (3, 0), (3, 2)])
def test_counts_that_disagree_with_the_lines_fail(checks, failures):
    text = BENCH_LOG.replace("checks = 3", f"checks = {checks}").replace("failures = 1", f"failures = {failures}")
    with pytest.raises(logic.LogicError, match="pass and"):
        logic.bench_figures(text)


def test_empty_log_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_figures("")


# ICARUS RUNS
def test_simulation_log_known_answer(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "known.sv").write_text(
        'module known; initial begin $display("pass one: ok"); $display("checks = 1");\n'
        '$display("failures = 0"); $display("logic bench finished"); $finish; end endmodule\n')
    text = logic.simulate("known", ["known.sv"])
    assert logic.bench_figures(text) == {"checks": 1, "failures": 0}


def test_fatal_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "fatal.sv").write_text('module fatal; initial $fatal(1, "stop"); endmodule\n')
    with pytest.raises(logic.LogicError, match="vvp failed"):
        logic.simulate("fatal", ["fatal.sv"])


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate("missing", ["missing.sv"])


# FLOW REPORTS
def test_sta_figures_known_answer():
    assert flow.sta_figures(STA_LOG) == {
        "period_ns": 2.2, "derate_pct": 5.0, "setup_slack_ns": pytest.approx(0.191635), "hold_slack_ns": -0.0125}


def test_sta_figures_keep_the_sign():
    figures = flow.sta_figures(STA_LOG.replace("= 0.19163515761115082", "= -0.3").replace("= -0.0125", "= 0.0125"))
    assert figures["setup_slack_ns"] == -0.3
    assert figures["hold_slack_ns"] == 0.0125


@pytest.mark.parametrize("value", ["1e+30", "inf", "nan", "INF"])
def test_untimed_slack_fails(value):
    with pytest.raises(flow.FlowError):
        flow.sta_figures(STA_LOG.replace("= -0.0125", f"= {value}"))


def test_missing_sta_figure_fails():
    with pytest.raises(flow.FlowError, match="'setup_slack_ns = X'"):
        flow.sta_figures(STA_LOG.replace("setup_slack_ns = 0.19163515761115082\n", ""))


def test_garbled_sta_figure_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.sta_figures(STA_LOG.replace("derate_pct = 5", "derate_pct = five"))


@pytest.mark.parametrize("count", [0, 7])
def test_route_violations_known_answer(count):
    text = json.dumps({"detailedroute__route__drc_errors__iter:0": 43, flow.ROUTE_METRIC: count})
    assert flow.route_violations(text) == count


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors__iter:0": 43}',
                                  '{"detailedroute__route__drc_errors": "N/A"}', '{"detailed', ""])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_check_setup_with_warnings_fails(tmp_path):
    report = tmp_path / "check_setup.rpt"
    report.write_text("Warning: There are 2 unclocked register/latch pins.\n")
    with pytest.raises(flow.FlowError, match="not clean"):
        flow.check_setup_clean(report)
    report.write_text("")
    flow.check_setup_clean(report)
