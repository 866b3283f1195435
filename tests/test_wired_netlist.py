# ============================================================================
# tests/test_wired_netlist.py  MOS terminals counted once in an "rc" netlist
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "wired_netlist.py"
CASES = ROOT / "tests" / "cases" / "wired_netlist"


def run(case, tmp_path):
    output = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(output)],
                          capture_output=True, text=True)
    return done, output


def test_every_mos_gets_zero_nrd_and_nrs(tmp_path):
    done, output = run("good.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "4 MOS instances" in done.stdout

    before = (CASES / "good.spice").read_text().splitlines()
    after = output.read_text().splitlines()
    assert len(after) == len(before)

    # MOS lines gain the two parameters and lose any of their own
    changed = {old.split()[0]: new for old, new in zip(before, after) if old != new}
    assert sorted(changed) == ["X0", "X1", "X2", "X3"]
    for old, new in zip(before, after):
        if old == new:
            continue
        kept = [word for word in old.split() if not word.startswith(("nrd=", "nrs="))]
        assert new.split() == kept + ["nrd=0", "nrs=0"]

    # resistors, capacitors, the MIM and the poly resistor untouched
    for old, new in zip(before, after):
        if old.split()[:1] and old.split()[0] in ("X4", "X5", "Rw0", "Rw4", "Cw1", ".ends"):
            assert new == old


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "line 4"),
    ("truncated.spice", "not closed"),
    ("no_mos.spice", "no MOS"),
    ("no_resistors.spice", "no resistors"),
])
def test_unusable_netlist_fails(tmp_path, case, message):
    done, output = run(case, tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    done, output = run("absent.spice", tmp_path)
    assert done.returncode != 0
    assert not output.exists()
