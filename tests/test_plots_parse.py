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

# Power sweep of pout_hi at tt, 2.44 GHz, extracted core, cut to its points and figures
POUT_LOG = """\
point -36 dBm in, -10.7822 dBm out, gain 25.2178 dB, supply 68.5775 mW, phase -167.638 deg
point -18 dBm in, 6.85886 dBm out, gain 24.8589 dB, supply 69.4262 mW, phase -168.859 deg
point -17 dBm in, 7.75058 dBm out, gain 24.7506 dB, supply 69.7744 mW, phase -169.24 deg
point -16 dBm in, 8.6298 dBm out, gain 24.6298 dB, supply 70.1297 mW, phase -169.853 deg
point -15 dBm in, 9.44872 dBm out, gain 24.4487 dB, supply 70.5749 mW, phase -170.713 deg
point -14 dBm in, 10.1992 dBm out, gain 24.1992 dB, supply 70.9809 mW, phase -172.068 deg
gain_ss_db = 25.2178
p1db_dbm = 10.1435
pae_pct = 14.5124
pdc_p1db_mw = 70.9508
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
    assert len(sweep.pin) == 6
    assert sweep.pin[0] == -36 and sweep.pout[-1] == pytest.approx(10.1992)
    assert sweep.supply_mw[3] == pytest.approx(70.1297)
    assert sweep.figures["p1db_dbm"] == pytest.approx(10.1435)
    assert sweep.compressed


def test_pae_per_point():
    sweep = plots.parse_pout_log(POUT_LOG)
    expected = 100 * (10 ** (10.1992 / 10) - 10 ** (-14 / 10)) / 70.9809
    assert sweep.pae_pct()[-1] == pytest.approx(expected, rel=1e-9)

    # The deck's PAE at P1dB lies between the two points around it
    assert sweep.pae_pct()[-2] < sweep.figures["pae_pct"] < sweep.pae_pct()[-1]


def test_garbled_point_line_fails():
    text = POUT_LOG.replace("point -17 dBm in, 7.75058 dBm out",
                            "point -17 dBm in, 7.75x58 dBm out")
    with pytest.raises(plots.PlotError, match="garbled point line"):
        plots.parse_pout_log(text)


def test_point_line_without_supply_fails():
    text = POUT_LOG.replace(", supply 69.7744 mW, phase -169.24 deg", "")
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
        plots.parse_pout_log(drop(POUT_LOG, "point -14 "))


def test_unfinished_sweep_fails():
    text = POUT_LOG.split("gain_ss_db")[0]
    with pytest.raises(plots.PlotError, match="did not finish"):
        plots.parse_pout_log(text)


def test_log_without_points_fails():
    with pytest.raises(plots.PlotError, match="no point lines"):
        plots.parse_pout_log(drop(POUT_LOG, "point"))


def test_simulator_error_fails():
    text = POUT_LOG.replace("point -18 ", "Error: no such vector po\npoint -18 ")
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
