# ============================================================================
# tests/test_stress_record.py  stress record from a stress bench log
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stress"

spec = importlib.util.spec_from_file_location("stress_record", ROOT / "scripts" / "stress_record.py")
stress_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stress_record)


def test_worst_figures_and_where():
    # figures of one stress run at ff_cold, cut to the lines the record reads
    figures, loads, sections = stress_record.parse((CASES / "run.log").read_text())
    assert figures["m2_off_vdg_v"] == pytest.approx(5.38761)
    assert stress_record.where(loads, "m2_off_vdg_v") == "low, 40 - j30 ohm"
    assert stress_record.where(loads, "bank_drain_min_v", lowest=True) == "high, 100 ohm"
    assert sections[("hi", "z25", "db2")][1] == pytest.approx(4.87272, abs=1e-4)

    text, near, over = stress_record.record("test", 0.0, figures, loads, sections, "now")
    assert near == ["m2_off_vdg_v"]
    assert over == []
    assert "5.388 V" in text


def test_missing_load_fails():
    with pytest.raises(SystemExit, match="lacks figures"):
        stress_record.parse((CASES / "run_no_load.log").read_text())
