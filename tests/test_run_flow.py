# ----------------------------------------------------------------------------
# test_run_flow.py  figure parsing of the sequencer's flow script
# ----------------------------------------------------------------------------
import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run_flow.py"
spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def test_figures_are_read_from_the_log(tmp_path):
    log = tmp_path / "timing.log"
    log.write_text("Startpoint: start\nsetup_slack_ns = -0.0125\nhold_slack_ns = 2\nother = x\n")
    assert run_flow.figures(log, ("setup_slack_ns", "hold_slack_ns")) == {
        "setup_slack_ns": -0.0125, "hold_slack_ns": 2.0}


def test_missing_or_unparsed_figure_fails(tmp_path):
    log = tmp_path / "timing.log"
    log.write_text("setup_slack_ns = nan\n")
    with pytest.raises(run_flow.FlowError, match="setup_slack_ns"):
        run_flow.figures(log, ("setup_slack_ns",))


def test_route_violations_come_from_the_route_metrics(tmp_path):
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert run_flow.route_violations(tmp_path) == 3


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(tmp_path)
    (tmp_path / "5_2_route.json").write_text("{}")
    with pytest.raises(run_flow.FlowError, match="drc_errors"):
        run_flow.route_violations(tmp_path)
