# ============================================================================
# tests/test_short_contacts.py  MOS terminal contacts shorted in an "rc" netlist
# ============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "short_contacts.py"
CASES = ROOT / "tests" / "cases" / "short_contacts"


def run(case, tmp_path):
    output = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(output)],
                          capture_output=True, text=True)
    return done, output


def elements(path):
    return {line.split()[0]: line.split()[1:] for line in path.read_text().splitlines()
            if line and line[0] in "RXC"}


def test_terminals_join_their_wiring(tmp_path):
    done, output = run("pair.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    found = elements(output)

    # shared drain strip, port, inner net and a dead-end node
    assert found["X0"][:4] == ["d__a_1n0", "g", "s", "vss"]
    assert found["X1"][:4] == ["d__a_1n0", "g", "s__a_2n0", "vss"]
    assert found["X2"][:4] == ["x", "g", "s__a_2n0", "vss"]
    assert found["Cw0"][:2] == ["d__a_1n0", "vss"]
    assert found["Cw1"][:2] == ["x", "vss"]
    assert found["Cw2"][:2] == ["s__a_2n0", "vss"]

    # wiring kept, terminal resistors gone
    kept = {name: words for name, words in found.items() if name.startswith("Rw")}
    assert kept == {"Rw4": ["d__a_1n0", "d", "0.26"], "Rw5": ["d__a_1n1", "d", "1.3"],
                    "Rw8": ["s__a_2n0", "s", "0.5"], "Rw11": ["x", "x__a_3n1", "0.8"]}
    assert found["X3"][:2] == ["x__a_3n1", "d"]
    assert "6 joined" in done.stdout


def test_garbled_resistor_fails(tmp_path):
    done, output = run("pair_garbled.spice", tmp_path)
    assert done.returncode != 0
    assert "line 12" in done.stderr
    assert not output.exists()


def test_netlist_without_resistors_fails(tmp_path):
    source = tmp_path / "c_only.spice"
    text = (CASES / "pair.spice").read_text()
    source.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Rw")) + "\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no resistors" in done.stderr
