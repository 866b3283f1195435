# ============================================================================
# tests/test_plots_parse.py  parsing of the datasheet plot inputs
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

# Power sweep of pout_lo at tt, 2.48 GHz, extracted core, cut to its points and figures
POUT_LOG = """\
point -36 dBm in, -14.9274 dBm out, gain 21.0726 dB, supply 43.5933 mW, phase -116.298 deg
point -20 dBm in, 0.874381 dBm out, gain 20.8744 dB, supply 44.0141 mW, phase -116.786 deg
point -19 dBm in, 1.83071 dBm out, gain 20.8307 dB, supply 44.1703 mW, phase -116.907 deg
point -18 dBm in, 2.76607 dBm out, gain 20.7661 dB, supply 44.3472 mW, phase -117.071 deg
point -17 dBm in, 3.68925 dBm out, gain 20.6892 dB, supply 44.5604 mW, phase -117.233 deg
point -16 dBm in, 4.59165 dBm out, gain 20.5917 dB, supply 44.8246 mW, phase -117.491 deg
point -15 dBm in, 5.46559 dBm out, gain 20.4656 dB, supply 45.1525 mW, phase -117.768 deg
point -14 dBm in, 6.31325 dBm out, gain 20.3132 dB, supply 45.555 mW, phase -118.14 deg
point -13 dBm in, 7.11719 dBm out, gain 20.1172 dB, supply 46.0496 mW, phase -118.623 deg
point -12 dBm in, 7.87749 dBm out, gain 19.8775 dB, supply 46.6491 mW, phase -119.208 deg
gain_ss_db = 21.0726
p1db_dbm = 7.25869
pae_pct = 11.4104
pdc_p1db_mw = 46.1611
"""

SPARAM_HEADER = " frequency s11_db s21_db k delta"
SPARAM_ROWS = [
    " 1.0000000000e+08 -3.0359465745e-01 -1.9067852300e+00  4.8356630028e+02  9.4453076242e-01",
    " 2.4400000000e+09 -1.6216000000e+01  2.5201000000e+01  6.1000000000e+00  5.2000000000e-01",
    " 1.0000000000e+10 -2.1000000000e+00 -1.2000000000e+01  2.0000000000e+01  4.0000000000e-01",
]

IM3_TEXT = """\
range,pout_tone_dbm,im3_40mhz_dbc,im3_1mhz_dbc
hi,-2,-40,-38
hi,0,-36,-34
lo,-2,-35,-33
lo,0,-31,-29
"""


def drop(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


# ----------------------------------------------------------------------------
# Power sweep log
# ----------------------------------------------------------------------------

def test_good_sweep_parses():
    sweep = plots.parse_pout_log(POUT_LOG)
    assert len(sweep.pin) == 10
    assert sweep.pin[0] == -36 and sweep.pout[-1] == pytest.approx(7.87749)
    assert sweep.supply_mw[3] == pytest.approx(44.3472)
    assert sweep.figures["p1db_dbm"] == pytest.approx(7.25869)
    assert sweep.compressed


def test_pae_per_point():
    sweep = plots.parse_pout_log(POUT_LOG)
    expected = 100 * (10 ** (7.87749 / 10) - 10 ** (-12 / 10)) / 46.6491
    assert sweep.pae_pct()[-1] == pytest.approx(expected, rel=1e-9)

    # The deck's PAE at P1dB lies between the two points around it
    assert sweep.pae_pct()[-2] < sweep.figures["pae_pct"] < sweep.pae_pct()[-1]


def test_garbled_point_line_fails():
    text = POUT_LOG.replace("point -17 dBm in, 3.68925 dBm out",
                            "point -17 dBm in, 3.68x25 dBm out")
    with pytest.raises(plots.PlotError, match="garbled point line"):
        plots.parse_pout_log(text)


def test_point_line_without_supply_fails():
    text = POUT_LOG.replace(", supply 44.5604 mW, phase -117.233 deg", "")
    with pytest.raises(plots.PlotError, match="garbled point line"):
        plots.parse_pout_log(text)


def test_missing_middle_point_fails():
    with pytest.raises(plots.PlotError, match="a point line is missing"):
        plots.parse_pout_log(drop(POUT_LOG, "point -17 "))


def test_missing_first_point_fails():
    with pytest.raises(plots.PlotError, match="a point line is missing"):
        plots.parse_pout_log(drop(POUT_LOG, "point -36 "))


def test_missing_last_point_fails():
    with pytest.raises(plots.PlotError, match="a point line is missing"):
        plots.parse_pout_log(drop(POUT_LOG, "point -12 "))


def test_unfinished_sweep_fails():
    text = POUT_LOG.split("gain_ss_db")[0]
    with pytest.raises(plots.PlotError, match="did not finish"):
        plots.parse_pout_log(text)


def test_log_without_points_fails():
    with pytest.raises(plots.PlotError, match="no point lines"):
        plots.parse_pout_log(drop(POUT_LOG, "point"))


def test_simulator_error_fails():
    text = POUT_LOG.replace("point -20 ", "Error: no such vector po\npoint -20 ")
    with pytest.raises(plots.PlotError, match="simulator error"):
        plots.parse_pout_log(text)


# ----------------------------------------------------------------------------
# S-parameter sweep file
# ----------------------------------------------------------------------------

def write_sweep(folder, rows, header=SPARAM_HEADER):
    path = folder / "sweep_hi.dat"
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def test_good_sparam_file_parses(tmp_path):
    sweep = plots.parse_sparam_file(write_sweep(tmp_path, SPARAM_ROWS))
    assert list(sweep) == list(plots.SPARAM_COLUMNS)
    assert sweep["s21_db"][1] == pytest.approx(25.201)
    assert sweep["k"].min() == pytest.approx(6.1)


def test_missing_sparam_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such sweep file"):
        plots.parse_sparam_file(tmp_path / "sweep_hi.dat")


def test_truncated_sparam_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="sweep runs"):
        plots.parse_sparam_file(write_sweep(tmp_path, SPARAM_ROWS[:2]))


def test_garbled_sparam_row_fails(tmp_path):
    rows = [SPARAM_ROWS[0], SPARAM_ROWS[1].replace("2.5201", "2.5x01"), SPARAM_ROWS[2]]
    with pytest.raises(plots.PlotError, match="non-numeric"):
        plots.parse_sparam_file(write_sweep(tmp_path, rows))


def test_sparam_file_without_names_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="columns"):
        plots.parse_sparam_file(write_sweep(tmp_path, SPARAM_ROWS[1:], header=SPARAM_ROWS[0]))


# ----------------------------------------------------------------------------
# Model IM3 file
# ----------------------------------------------------------------------------

def test_good_im3_file_parses(tmp_path):
    path = tmp_path / "im3_sweep.csv"
    path.write_text(IM3_TEXT)
    tables = plots.read_im3(path)
    assert tables["hi"][:, 1].tolist() == [-40, -36]
    assert tables["lo"][:, 2].tolist() == [-33, -29]


def test_missing_im3_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_im3(tmp_path / "im3_sweep.csv")


def test_im3_file_with_other_header_fails(tmp_path):
    path = tmp_path / "im3_sweep.csv"
    path.write_text(IM3_TEXT.replace("im3_1mhz_dbc", "im3_5mhz_dbc"))
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_im3(path)


def test_im3_file_with_one_range_fails(tmp_path):
    path = tmp_path / "im3_sweep.csv"
    path.write_text(drop(IM3_TEXT, "lo,"))
    with pytest.raises(plots.PlotError, match="range lo"):
        plots.read_im3(path)


def test_garbled_im3_row_fails(tmp_path):
    path = tmp_path / "im3_sweep.csv"
    path.write_text(IM3_TEXT.replace("hi,0,-36,-34", "hi,0,-36"))
    with pytest.raises(plots.PlotError, match="fields"):
        plots.read_im3(path)
