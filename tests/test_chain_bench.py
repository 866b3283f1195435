# ============================================================================
# tests/test_chain_bench.py  chain bench: decks, figures and gain error
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import chain  # noqa: E402

CHAIN_OUTPUT = """
ready_ns = 1333.0
ichoke_ma = 21.9
codes_ok = 1
started = 1
idle_mv = 1.2e-4
idle_step_ps = 14.1
idle_after_ready_ns = 48.2
gain_db = 25.27
"""


def test_range_params_split_codes_into_bits():
    params = chain.range_params("hi", {"hi": (6, 2), "lo": (3, 1)})
    assert ".param rhi = 1" in params
    assert ".param dbit0 = 0 dbit1 = 1 dbit2 = 1" in params
    assert ".param pbit0 = 0 pbit1 = 1" in params
    low = chain.range_params("lo", {"hi": (6, 2), "lo": (3, 1)})
    assert ".param rhi = 0" in low
    assert ".param dbit0 = 1 dbit1 = 1 dbit2 = 0" in low


def test_figures_read_and_gain_error_both_orders():
    figures = chain.read_figures(CHAIN_OUTPUT, chain.CHAIN_FIGURES, "chain.sp")
    assert figures["gain_db"] == pytest.approx(25.27)
    assert chain.gain_error(figures, {"gain_ref_db": 25.0}) == pytest.approx(0.27)
    assert chain.gain_error(figures, {"gain_ref_db": 25.54}) == pytest.approx(0.27)


def test_missing_figure_fails():
    output = CHAIN_OUTPUT.replace("idle_mv = 1.2e-4\n", "")
    with pytest.raises(chain.BenchError, match="idle_mv"):
        chain.read_figures(output, chain.CHAIN_FIGURES, "chain.sp")


def test_garbled_figure_fails():
    output = CHAIN_OUTPUT.replace("gain_db = 25.27", "gain_db = 25.2x7")
    with pytest.raises(chain.BenchError, match="gain_db"):
        chain.read_figures(output, chain.CHAIN_FIGURES, "chain.sp")


def test_drawn_core_replaces_schematic_include(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* extracted\n.subckt dievra_core rf_in rf_out\n.ends\n")
    text = chain.deck_text("t", "chain_ref.inc", [".param rhi = 1"], header, netlist)
    assert "ip/dievra_core.sp" not in text
    assert "ip/dievra_reference.sp" not in text
    assert "$ROOT" not in text
    netlist.write_text(".subckt dievra_segment a b\n.ends\n")
    text = chain.deck_text("t", "chain_ref.inc", [".param rhi = 1"], header, netlist)
    assert "ip/dievra_core.sp" in text
    assert "ip/dievra_reference.sp" in text
