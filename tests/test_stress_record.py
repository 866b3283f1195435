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


# Cases cut from the record's runs of 2026-12-24 18:44 UTC on the extracted
# core: the stress bench at ff_cold (run.log) and pout_hi and pout_lo at
# ff_cold at each band edge (p1db/). The others are those cuts with a load, a
# lower MIM figure or the mim_max_v line taken out.
def p1db_logs():
    return {str(path): path.read_text() for path in sorted((CASES / "p1db").glob("pout_*/*/run.log"))}


def test_worst_figures_and_where():
    # lines that the record reads
    figures, loads, sections = stress_record.parse((CASES / "run.log").read_text())
    assert figures["m2_off_vdg_v"] == pytest.approx(5.11201)
    assert stress_record.where(loads, "m2_off_vdg_v") == "low, 40 + j30 ohm"
    assert stress_record.where(loads, "bank_drain_min_v", lowest=True) == "high, 40 + j30 ohm"
    assert sections[("hi", "z25", "db2")][1] == pytest.approx(4.9831, abs=1e-4)
    assert sections[("hi", "z25", "db0")][3:] == ("on", pytest.approx(4.31829), pytest.approx(1.62142))
    assert sections[("hi", "z25", "pb0")][5] is None
    assert figures["mim_db_on_upper_v"] == pytest.approx(4.3183)
    assert stress_record.where(loads, "mim_db_on_upper_v") == "high, 25 ohm"

    p1db = ("test", 0.0, stress_record.parse_p1db(p1db_logs()))
    assert p1db[2][("hi", "2.44G")] == (pytest.approx(11.7464), pytest.approx(3.82504), pytest.approx(4.99542))
    text, near, over = stress_record.record("test", 0.0, figures, loads, sections, "now", p1db=p1db)
    assert near == ["m2_off_vdg_v"]
    assert over == []
    assert "5.112 V" in text
    assert "4.318 V" in text
    assert "3.825 V" in text


def test_missing_load_fails():
    with pytest.raises(SystemExit, match="lacks figures"):
        stress_record.parse((CASES / "run_no_load.log").read_text())


def test_drain_section_with_one_mim_fails():
    with pytest.raises(SystemExit, match="one MIM"):
        stress_record.parse((CASES / "run_one_mim.log").read_text())


def test_missing_band_edge_fails():
    logs = p1db_logs()
    del logs[next(path for path in logs if "pout_lo" in path and "2.48G" in path)]
    with pytest.raises(SystemExit, match="lack a range or band edge"):
        stress_record.parse_p1db(logs)


def test_pout_log_without_mim_figure_fails():
    path = CASES / "p1db_garbled" / "pout_hi" / "ff_cold_freq_2.40G" / "run.log"
    with pytest.raises(SystemExit, match="no complete pout run"):
        stress_record.parse_p1db({str(path): path.read_text()})
