# ============================================================================
# tests/test_pout_sweep.py   power sweep body on a stage of known P1dB
# ============================================================================

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pout"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)

GAIN_DB = 20.0                  # g1 = 0.2 S into 50 ohm
RAMP_FROM = int(re.search(r"^let ramp_from = (-\d+)$", (ROOT / "bench" / "pout.inc").read_text(),
                          re.MULTILINE).group(1))


# ----------------------------------------------------------------------------
# Deck runner
# ----------------------------------------------------------------------------
# The sweep body is bench/pout.inc as it stands, with the cubic stage in
# place of the pins and the core.

def sweep(folder, **params):
    body = (ROOT / "bench" / "pout.inc").read_text()
    body, count = re.subn(r"^\.include\s+\$ROOT/bench/pins\.inc\s*$", f".include {CASES / 'stage.inc'}",
                          body, flags=re.MULTILINE)
    assert count == 1, "no pins.inc in bench/pout.inc"
    (folder / "pout.inc").write_text(body.replace("$ROOT", str(ROOT)))

    text = (CASES / "cubic.sp").read_text()
    for name, value in params.items():
        text, count = re.subn(rf"^\.param\s+{name}\s*=.*$", f".param {name} = {value}",
                              text, flags=re.MULTILINE)
        assert count == 1, f"no .param {name} in cubic.sp"
    (folder / "cubic.sp").write_text(text)

    run = subprocess.run(["ngspice", "-b", "cubic.sp"], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    return run.returncode, output, {name: float(value) for name, value in FIGURE.findall(output)}


def assert_clean(output, figures):
    assert not re.search(r"^Error", output, re.MULTILINE), output
    assert "failed!" not in output, output

    # each stacked MIM of the stage's bank holds a third of the drain
    assert figures["mim_max_v"] == pytest.approx(figures["drain_max_v"] / 3, rel=0.01)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def test_soft_stage_gives_its_p1db(tmp_path):
    # compresses 5.5 dB above ramp_from, so the 1 dB steps reach it
    pin1db = RAMP_FROM + 5.5
    code, output, figures = sweep(tmp_path, pin1db=pin1db)
    assert code == 0, output
    assert_clean(output, figures)
    assert figures["gain_ss_db"] == pytest.approx(GAIN_DB, abs=0.01)
    # linear interpolation across the 1 dB step reads 0.03 dB low
    assert figures["p1db_dbm"] == pytest.approx(pin1db + GAIN_DB - 1.0, abs=0.05)


def test_p1db_follows_the_stage(tmp_path):
    pin1db = RAMP_FROM + 8.7
    code, output, figures = sweep(tmp_path, pin1db=pin1db)
    assert code == 0, output
    assert_clean(output, figures)
    assert figures["p1db_dbm"] == pytest.approx(pin1db + GAIN_DB - 1.0, abs=0.05)


def test_stage_compressed_at_ramp_from_stops(tmp_path):
    # 4 dB below ramp_from, the first level after the jump is 2.8 dB down
    code, output, figures = sweep(tmp_path, pin1db=RAMP_FROM - 4)
    assert code != 0
    assert "p1db_dbm" not in figures
    assert "pae_pct" not in figures
    assert re.search(rf"error: the first level after the jump, {RAMP_FROM} dBm, is already compressed", output)


def test_check_reads_the_first_level_only(tmp_path):
    # 0.3 dB down at ramp_from, under the 0.5 dB bound
    pin1db = RAMP_FROM + 3.5
    code, output, figures = sweep(tmp_path, pin1db=pin1db)
    assert code == 0, output
    assert_clean(output, figures)
    assert figures["p1db_dbm"] == pytest.approx(pin1db + GAIN_DB - 1.0, abs=0.05)
    assert "already compressed" not in output
