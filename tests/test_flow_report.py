# ============================================================================
# tests/test_flow_report.py  parsing of the sequencer flow measurement
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parents[1] / "bench" / "flow" / "run.py"

spec = importlib.util.spec_from_file_location("flow_run", RUNNER)
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

FlowError = flow_run.FlowError


def measure_log(setup_slow=19.05, hold_slow=0.26, setup_fast=20.83, hold_fast=0.16,
                antennas="0", done=True):
    lines = [
        "read_liberty -corner slow sky130_fd_sc_hd__ss_n40C_1v60.lib",
        f"flow_figure setup_slack_slow_ns {setup_slow}",
        f"flow_figure hold_slack_slow_ns {hold_slow}",
        f"flow_figure setup_slack_fast_ns {setup_fast}",
        f"flow_figure hold_slack_fast_ns {hold_fast}",
        "[INFO ANT-0002] Found 0 net violations.",
        f"flow_figure antenna_nets {antennas}",
        "[INFO DRT-0150] Reading design.",
    ]
    if done:
        lines.append("flow_done")
    return "\n".join(lines) + "\n"


DRC_TWO = """\
violation type: Metal Spacing
\tsrcs: net:_050_
\tbbox = (16.8750, 19.4650) - (16.9150, 19.6350) on Layer li1
violation type: Short
\tsrcs: net:_034_ net:_050_
\tbbox = (17.1650, 19.8050) - (17.3050, 19.9750) on Layer li1
"""


# ----------------------------------------------------------------------------
# Good measurements
# ----------------------------------------------------------------------------

def test_figures_and_worst():
    summary = flow_run.summarise(flow_run.parse_measure(measure_log()), 0)
    assert summary["setup_slack_ns"] == pytest.approx(19.05)
    assert summary["hold_slack_ns"] == pytest.approx(0.16)
    assert summary["setup_slack_fast_ns"] == pytest.approx(20.83)
    assert summary["hold_slack_slow_ns"] == pytest.approx(0.26)
    assert summary["violations"] == 0
    assert list(summary)[:3] == ["setup_slack_ns", "hold_slack_ns", "violations"]


@pytest.mark.parametrize("slow, fast", [(-0.3, 0.2), (0.2, -0.3)])
def test_worst_in_both_orders(slow, fast):
    figures = flow_run.parse_measure(measure_log(setup_slow=slow, setup_fast=fast,
                                                 hold_slow=fast, hold_fast=slow))
    summary = flow_run.summarise(figures, 0)
    assert summary["setup_slack_ns"] == pytest.approx(-0.3)
    assert summary["hold_slack_ns"] == pytest.approx(-0.3)


def test_violations_add_drc_and_antennas():
    figures = flow_run.parse_measure(measure_log(antennas="3"))
    summary = flow_run.summarise(figures, flow_run.count_drc(DRC_TWO))
    assert summary["drc_violations"] == 2
    assert summary["antenna_violations"] == 3
    assert summary["violations"] == 5


def test_clean_drc_report_counts_zero():
    assert flow_run.count_drc("") == 0


# ----------------------------------------------------------------------------
# Missing or garbled measurements
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    measure_log(done=False),
    measure_log().replace("flow_figure hold_slack_fast_ns 0.16\n", ""),
    measure_log(setup_slow="abc"),
    measure_log(hold_fast="nan"),
    measure_log(setup_fast="1e+30"),
    measure_log(antennas="-1"),
    measure_log(antennas="1.5"),
    measure_log() + "flow_figure antenna_nets 0\n",
    measure_log() + "flow_figure setup_slack_typ_ns 1.0\n",
    measure_log().replace("hold_slack_slow_ns 0.26", "hold_slack_slow_ns"),
])
def test_bad_measurement_fails(text):
    with pytest.raises(FlowError):
        flow_run.parse_measure(text)


@pytest.mark.parametrize("text", [
    "garbage\n",
    "\tsrcs: net:_050_\n",
    DRC_TWO.replace("\tbbox = (17.1650, 19.8050) - (17.3050, 19.9750) on Layer li1\n", ""),
    DRC_TWO.replace("\tsrcs: net:_050_", "\tlayer: li1"),
    DRC_TWO + "Number of violations = 2\n",
])
def test_bad_drc_report_fails(text):
    with pytest.raises(FlowError):
        flow_run.count_drc(text)
