# ============================================================================
# tests/test_records.py      records name project paths relative to root
# ============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

ABSOLUTE = re.compile(r"(?<![\w.$}])/(?:[\w.-]+/)+(?:build|doc|bench|signoff|model)/")


def absolute_paths(text):
    return ABSOLUTE.findall(text)


@pytest.mark.parametrize("record", sorted((ROOT / "doc").glob("*.rst")), ids=lambda path: path.name)
def test_record_names_no_absolute_project_path(record):
    assert not absolute_paths(record.read_text())


def test_absolute_run_folder_is_found():
    line = "``signoff sim signoff/dievra.toml sparams --out /home/chip/dievra/build/records/sparams -j 7``"
    assert absolute_paths(line)


def test_relative_run_folder_passes():
    line = "``signoff sim signoff/dievra.toml sparams --out build/records/sparams -j 7`` and $PDK_ROOT/sky130A"
    assert not absolute_paths(line)


# ----------------------------------------------------------------------------
# Figures read back from the run folders of a stopped call
# ----------------------------------------------------------------------------

def load_record_script():
    import importlib.util
    spec = importlib.util.spec_from_file_location("record", ROOT / "scripts" / "record.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_collect_tells_finished_failed_and_unfinished_runs(tmp_path):
    record = load_record_script()
    logs = {
        "tt_freq_2.40G": "point -36 dBm in\ngain_ss_db = 22.6\np1db_dbm = 8.2\npae_pct = 10.7\n",
        "tt_freq_2.48G": "point -36 dBm in\nerror: the first level after the jump, -20 dBm, is already compressed\n",
        "ss_hot_freq_2.40G": "point -36 dBm in\npoint -20 dBm in\n",
    }
    for name, text in logs.items():
        folder = tmp_path / "spec" / "pout_hi" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)

    command, rows = record.collect("signoff/core.toml", "pout_hi", ["tt", "ss_hot"], ["2.40G", "2.48G"],
                                   tmp_path, 4)
    found = {(corner, at): (figures, failure) for corner, at, figures, failure in rows}
    assert found[("tt", "freq=2.40G")] == ({"gain_ss_db": "22.6", "p1db_dbm": "8.2", "pae_pct": "10.7"}, None)
    assert found[("tt", "freq=2.48G")][1].startswith("error: the first level")
    assert found[("ss_hot", "freq=2.40G")] == ({}, "stopped before its last level")
    assert found[("ss_hot", "freq=2.48G")] == ({}, "not run before the call was stopped")
    assert "--corner tt,ss_hot" in command
