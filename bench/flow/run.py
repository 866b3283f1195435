#!/usr/bin/env python3
# ============================================================================
# bench/flow/run.py          sequencer through the stock OpenROAD flow
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "bench" / "flow" / "config.mk"

CORNERS      = ("slow", "fast")
FOLDERS      = ("logs", "objects", "reports", "results")
LARGEST_NS   = 1e6

FIGURE = re.compile(r"^flow_figure\s+(\S+)\s+(\S+)\s*$")

# ----------------------------------------------------------------------------
# Measurement on the final database
# ----------------------------------------------------------------------------

# The committed SDC is read again rather than the flow's copy, so the derate
# timed here is the one in the source.
MEASURE_TCL = r"""
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner $::env(CORNERS) {
  puts "flow_figure setup_slack_${corner}_ns [sta::worst_slack -max -scene $corner]"
  puts "flow_figure hold_slack_${corner}_ns [sta::worst_slack -min -scene $corner]"
}

puts "flow_figure antenna_nets [check_antennas]"
drt::check_drc -output_file $::env(FLOW_DRC_REPORT)
puts "flow_done"
"""


class FlowError(Exception):
    pass


def expected_names():
    names = [f"{kind}_slack_{corner}_ns" for corner in CORNERS for kind in ("setup", "hold")]
    return names + ["antenna_nets"]


# ----------------------------------------------------------------------------
# Parsers
# ----------------------------------------------------------------------------

def parse_measure(text):
    figures = {}
    done = False
    for line in text.splitlines():
        if line.strip() == "flow_done":
            done = True
            continue
        if not line.startswith("flow_figure"):
            continue

        match = FIGURE.match(line)
        if not match:
            raise FlowError(f"unparsed measurement line: {line!r}")
        name, value = match.groups()
        if name not in expected_names():
            raise FlowError(f"unknown figure {name!r}")
        if name in figures:
            raise FlowError(f"figure {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"figure {name} is not a number: {value!r}") from None

        # An unconstrained design reports an infinite slack
        if not math.isfinite(number) or abs(number) >= LARGEST_NS:
            raise FlowError(f"figure {name} was not measured: {value}")
        figures[name] = number

    if not done:
        raise FlowError("the measurement did not finish")
    missing = [name for name in expected_names() if name not in figures]
    if missing:
        raise FlowError(f"missing figures: {', '.join(missing)}")

    antennas = figures["antenna_nets"]
    if antennas < 0 or antennas != int(antennas):
        raise FlowError(f"antenna count is not a count: {antennas}")
    return figures


def count_drc(text):
    count = 0
    boxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if count != boxes:
                raise FlowError(f"DRC violation {count} has no bbox")
            count += 1
            continue

        detail = line.strip()
        if count == 0 or not line[0].isspace():
            raise FlowError(f"unparsed DRC report line: {line!r}")
        if detail.startswith("bbox ="):
            boxes += 1
        elif not detail.startswith(("srcs:", "comment:")):
            raise FlowError(f"unparsed DRC report line: {line!r}")

    if count != boxes:
        raise FlowError(f"DRC report has {count} violations and {boxes} bboxes")
    return count


def summarise(figures, drc):
    setup = {corner: figures[f"setup_slack_{corner}_ns"] for corner in CORNERS}
    hold  = {corner: figures[f"hold_slack_{corner}_ns"] for corner in CORNERS}
    antennas = int(figures["antenna_nets"])

    summary = {
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns":  min(hold.values()),
        "violations":     drc + antennas,
    }
    for corner in CORNERS:
        summary[f"setup_slack_{corner}_ns"] = setup[corner]
        summary[f"hold_slack_{corner}_ns"]  = hold[corner]
    summary["drc_violations"]     = drc
    summary["antenna_violations"] = antennas
    return summary


# ----------------------------------------------------------------------------
# Flow runner
# ----------------------------------------------------------------------------

def run_make(work, targets, log, environment):
    command = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]
    with open(log, "w") as handle:
        run = subprocess.run(command, cwd=work, env=environment, stdout=handle,
                             stderr=subprocess.STDOUT)
    if run.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"make {' '.join(targets)} failed ({run.returncode}); see {log}\n{tail}")
    return log.read_text(errors="replace")


def measure(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    # Start clean, so that nothing of an earlier run is measured
    for name in FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    drc_report = work / "final_drc.rpt"
    drc_report.unlink(missing_ok=True)
    script = work / "measure.tcl"
    script.write_text(MEASURE_TCL)

    # Yosys's abc can hang under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp", FLOW_DRC_REPORT=str(drc_report))

    run_make(work, [], work / "flow.log", environment)
    text = run_make(work, ["run", f"RUN_SCRIPT={script}"], work / "measure.log", environment)

    figures = parse_measure(text)
    if not drc_report.is_file():
        raise FlowError(f"no DRC report at {drc_report}")
    return summarise(figures, count_drc(drc_report.read_text()))


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"

    try:
        summary = measure(work.resolve())
    except (FlowError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    for name, value in summary.items():
        print(f"{name:<20} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
