# ============================================================================
# tests/test_path_resistance.py  path resistance solver on known networks
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import path_resistance  # noqa: E402

CASE = Path(__file__).parent / "cases" / "path_resistance" / "two_fingers.spice"


def test_equal_share_into_unequal_branches():
    resistors, devices = path_resistance.parse(CASE)
    terminals = path_resistance.path_terminals(devices, path_resistance.NMOS_5V, "bp", "vss")
    assert terminals == ["vss__s1", "vss__s2"]
    # Half an ampere into each source: 0.5 V + 0.5 V on the shared 0.5 ohm,
    # then 1.0 and 3.0 ohm, so the sources sit at 1.0 and 2.0 V
    ohm = path_resistance.effective_resistance(resistors, terminals, "vss", "vss")
    assert ohm == pytest.approx(1.5)


def test_single_terminal_is_series_sum():
    resistors, _ = path_resistance.parse(CASE)
    assert path_resistance.effective_resistance(resistors, ["vss__s2"], "vss", "vss") == pytest.approx(3.5)


def test_netlist_without_resistors_fails(tmp_path):
    path = tmp_path / "c_only.spice"
    path.write_text(".subckt top a b\nC1 a b 1f\n.ends top\n")
    with pytest.raises(path_resistance.NetlistError, match="no resistors"):
        path_resistance.parse(path)


def test_garbled_resistance_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.read_text().replace("R2 vss__s2 vss__m 3.0", "R2 vss__s2 vss__m three"))
    with pytest.raises(path_resistance.NetlistError, match="resistance"):
        path_resistance.parse(path)


def test_pin_off_network_fails():
    resistors, _ = path_resistance.parse(CASE)
    with pytest.raises(path_resistance.NetlistError, match="pin"):
        path_resistance.effective_resistance(resistors, ["vss__s1"], "vdd", "vss")
