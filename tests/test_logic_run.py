# ============================================================================
# tests/test_logic_run.py    log parsing of the sequencer bench runner
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parents[1] / "bench" / "logic" / "run.py"

spec = importlib.util.spec_from_file_location("logic_run", RUNNER)
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)

CTRL_LOG = """\
ctrl_tb: FAIL ctrl_tb.check_dut.check at 100.000 ns: bank codes moved with the stage on
checks = 812
failures = 1
ctrl_tb.sv:612: $finish called at 246460125000 (1fs)
"""

RESET_LOG = """\
edges = 8020
resets = 47
readies = 31
unknowns = 0
"""


# ----------------------------------------------------------------------------
# Good logs
# ----------------------------------------------------------------------------

def test_figures():
    assert logic_run.summarize(CTRL_LOG, RESET_LOG) == {
        "failures": 1,
        "checks": 812,
        "reset_unknowns": 0,
    }


def test_spaces_around_count():
    text = CTRL_LOG.replace("checks = 812", "  checks   =   812  ")
    assert logic_run.summarize(text, RESET_LOG)["checks"] == 812


# ----------------------------------------------------------------------------
# Bad logs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line", ["checks = 812\n", "failures = 1\n"])
def test_missing_ctrl_line(line):
    with pytest.raises(logic_run.BenchError, match="no line"):
        logic_run.summarize(CTRL_LOG.replace(line, ""), RESET_LOG)


def test_missing_reset_line():
    with pytest.raises(logic_run.BenchError, match="no line for unknowns"):
        logic_run.summarize(CTRL_LOG, RESET_LOG.replace("unknowns = 0\n", ""))


@pytest.mark.parametrize("garbled", ["failures = x", "failures = 1.5", "failures = -1", "failures =", "failures = 1 2"])
def test_garbled_count(garbled):
    with pytest.raises(logic_run.BenchError, match="unparsed line"):
        logic_run.summarize(CTRL_LOG.replace("failures = 1", garbled), RESET_LOG)


def test_garbled_unknowns():
    with pytest.raises(logic_run.BenchError, match="unparsed line"):
        logic_run.summarize(CTRL_LOG, RESET_LOG.replace("unknowns = 0", "unknowns = X"))


def test_count_printed_twice():
    with pytest.raises(logic_run.BenchError, match="twice"):
        logic_run.summarize(CTRL_LOG + "failures = 0\n", RESET_LOG)


def test_zero_checks():
    with pytest.raises(logic_run.BenchError, match="no checks"):
        logic_run.summarize(CTRL_LOG.replace("checks = 812", "checks = 0").replace("failures = 1", "failures = 0"),
                            RESET_LOG)


def test_zero_edges():
    with pytest.raises(logic_run.BenchError, match="no clock edge"):
        logic_run.summarize(CTRL_LOG, RESET_LOG.replace("edges = 8020", "edges = 0"))


def test_empty_logs():
    with pytest.raises(logic_run.BenchError):
        logic_run.summarize("", "")


# ----------------------------------------------------------------------------
# Runs that fail
# ----------------------------------------------------------------------------

def test_missing_parameter_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["run.py", str(tmp_path / "params.txt")])
    assert logic_run.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "params.txt is missing" in captured.err


def test_tool_exit_status(tmp_path):
    with pytest.raises(logic_run.BenchError, match="exited with 1"):
        logic_run.run_tool(["false"], tmp_path, tmp_path / "false.log")


def test_tool_not_installed(tmp_path):
    with pytest.raises(logic_run.BenchError, match="not installed"):
        logic_run.run_tool(["no_such_simulator"], tmp_path, tmp_path / "none.log")
