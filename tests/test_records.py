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
