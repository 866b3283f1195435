# ============================================================================
# tests/test_network.py      network bench: admittance rows and tuning code
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import network  # noqa: E402


def rows_with(susceptance):
    """Rows of one range and port code whose total susceptance is given per drain code."""
    rows = {}
    for dbank, total in enumerate(susceptance):
        rows[("hi", 1, dbank, 1)] = (0.01, total - 0.002, 0.002, 1.0, 0.8, 2.44e9)
    return rows


def test_tuning_code_interpolates_zero_crossing():
    rows = rows_with([-0.004, -0.003, -0.002, -0.001, 0.001, 0.002, 0.003, 0.004])
    assert network.tuning_code(rows, "hi", 1, 1) == pytest.approx(3.5)


def test_tuning_code_below_bank():
    rows = rows_with([0.001 * (code + 1) for code in range(8)])
    assert network.tuning_code(rows, "hi", 1, 1) == -1.0


def test_tuning_code_above_bank():
    rows = rows_with([-0.001 * (8 - code) for code in range(8)])
    assert network.tuning_code(rows, "hi", 1, 1) == 8.0


def test_tuning_code_unequal_steps():
    # A crossing one fifth of the way from code 1 to code 2
    rows = rows_with([-0.003, -0.001, 0.004, 0.005, 0.006, 0.007, 0.008, 0.009])
    assert network.tuning_code(rows, "hi", 1, 1) == pytest.approx(1.2)


def test_parse_rows_reads_every_row():
    lines = [f"row {name} {pbank} {dbank} {index} 0.01 -0.02 0.015 1.2 0.9 {2.40e9 + 4e7 * index:.6g}"
             for name in ("hi", "lo") for pbank in range(4) for dbank in range(8) for index in range(3)]
    rows = network.parse_rows("\n".join(lines))
    assert rows[("lo", 3, 7, 2)] == (0.01, -0.02, 0.015, 1.2, 0.9, 2.48e9)


def test_parse_rows_missing_row_fails():
    lines = [f"row hi 0 {dbank} 0 0.01 -0.02 0.015 1.2 0.9 2.4e9" for dbank in range(8)]
    with pytest.raises(network.BenchError, match="rows read"):
        network.parse_rows("\n".join(lines))


def test_parse_rows_garbled_value_fails():
    lines = [f"row {name} {pbank} {dbank} {index} 0.01 -0.02 0.015 1.2 0.9 2.4e9"
             for name in ("hi", "lo") for pbank in range(4) for dbank in range(8) for index in range(3)]
    lines[5] = "row hi 0 1 2 0.01 -0.02 nan(x) 1.2 0.9 2.4e9"
    with pytest.raises((network.BenchError, ValueError)):
        network.parse_rows("\n".join(lines))
