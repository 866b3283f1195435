# ============================================================================
# tests/test_readme_table.py  Where column of the results tables
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("readme_table", ROOT / "scripts" / "readme_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


def test_typical_only_row_is_marked():
    assert table.where("pdc_quiescent", "tt ") == "tt only"


def test_other_rows_keep_their_corner():
    assert table.where("function_tt", "tt") == "tt"
    assert table.where("p1db_hi", "ss_hot freq=2.48G") == "ss_hot freq=2.48G"


@pytest.mark.parametrize("text", ["ss_hot", "", None])
def test_typical_only_row_judged_elsewhere_stops_the_table(text):
    with pytest.raises(SystemExit):
        table.where("pdc_quiescent", text)
