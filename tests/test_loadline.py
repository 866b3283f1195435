# ============================================================================
# tests/test_loadline.py     loadline measurement against known decks
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

from measure.loadline import (
    COLUMNS,
    LoadlineError,
    analyse,
    main,
    parse_spice_number,
    read_waveforms,
    worst,
)

CASES = Path(__file__).parent / "cases" / "loadline"
NOMINAL_OHM = 100.0



# ----------------------------------------------------------------------------
# Deck runner
# ----------------------------------------------------------------------------

def simulate(folder, deck="resonated.cir", **params):
    text = (CASES / deck).read_text()
    for name, value in params.items():
        text, count = re.subn(rf"^\.param\s+{name}\s*=.*$", f".param {name} = {value}",
                              text, flags=re.MULTILINE)
        assert count == 1, f"no .param {name} in {deck}"
    (folder / deck).write_text(text)

    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "loadline.dat"


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("nominal"))


def rewrite(source, target, edit):
    lines = source.read_text().splitlines()
    target.write_text("\n".join(edit(lines)) + "\n")
    return target


# ----------------------------------------------------------------------------
# Known line
# ----------------------------------------------------------------------------

def test_resonated_resistor_gives_its_slope(nominal):
    line = analyse(nominal)
    assert line.r_ohm == pytest.approx(NOMINAL_OHM, rel=0.02)
    assert line.loop < 0.01
    assert line.cap_gain == pytest.approx(1.0, abs=0.02)

    # 18 mA peak about 20 mA into 100 ohm from 2.5 V
    assert line.imax == pytest.approx(38e-3, rel=0.02)
    assert line.imin == pytest.approx(2e-3, rel=0.1)
    assert line.vmin == pytest.approx(0.7, abs=0.04)
    assert line.vmax == pytest.approx(4.3, abs=0.04)


def test_double_resistor_is_not_nominal(tmp_path):
    line = analyse(simulate(tmp_path, rload=2 * NOMINAL_OHM, ipeak="9m"))
    assert line.r_ohm == pytest.approx(2 * NOMINAL_OHM, rel=0.02)
    assert line.r_ohm != pytest.approx(NOMINAL_OHM, rel=0.02)


def test_detuned_drain_opens_the_loop(tmp_path, nominal):
    closed = analyse(nominal).loop
    line = analyse(simulate(tmp_path, lres="{1.3/((2*3.14159265358979*freq)**2*cdev)}"))
    assert line.loop > 0.1
    assert line.loop > 10 * closed


def test_command_line_prints_figures(nominal, capsys):
    assert main([str(nominal)]) == 0
    printed = dict(re.findall(r"^(\w+)\s*=\s*(\S+)$", capsys.readouterr().out, re.MULTILINE))
    assert float(printed["r_ohm"]) == pytest.approx(NOMINAL_OHM, rel=0.02)


# ----------------------------------------------------------------------------
# Capacitor check
# ----------------------------------------------------------------------------

def test_swapped_capacitor_sign_fails(tmp_path):
    waves = simulate(tmp_path, neg_sign=1, pos_sign=-1)
    with pytest.raises(LoadlineError, match="wrong sign"):
        analyse(waves)


def test_missing_capacitor_fails(tmp_path):
    waves = simulate(tmp_path, neg_sign=0, pos_sign=0)
    with pytest.raises(LoadlineError, match="missing"):
        analyse(waves)


def test_doubled_c_op_fails(tmp_path):
    waves = simulate(tmp_path, cop="{2*cdev}")
    with pytest.raises(LoadlineError, match="times -C_op"):
        analyse(waves)


def test_zero_c_op_fails(tmp_path):
    waves = simulate(tmp_path, cop=0)
    with pytest.raises(LoadlineError, match="C_op is 0"):
        analyse(waves)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("column", COLUMNS)
def test_missing_probe_fails(tmp_path, nominal, column):
    def drop(lines):
        index = lines[0].split().index(column)
        return [" ".join(field for number, field in enumerate(line.split()) if number != index)
                for line in lines]

    with pytest.raises(LoadlineError, match="missing probe"):
        analyse(rewrite(nominal, tmp_path / "dropped.dat", drop))


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1] + [lines[5][:20]] + lines[1:], "fields"),
    (lambda lines: lines[:9] + [lines[9].replace("e", "x", 1)] + lines[10:], "non-numeric"),
    (lambda lines: lines[:9] + [" ".join(["nan"] * 5)] + lines[10:], "non-finite"),
    (lambda lines: lines[1:], "no column names"),
    (lambda lines: lines[:1] + lines[1:][::-1], "backwards"),
    (lambda lines: lines[:40], "too few periods"),
    (lambda lines: [lines[0]], "fewer than two"),
    (lambda lines: [], "empty"),
])
def test_garbled_file_fails(tmp_path, nominal, edit, message):
    with pytest.raises(LoadlineError, match=message):
        analyse(rewrite(nominal, tmp_path / "garbled.dat", edit))


def test_binary_file_fails(tmp_path):
    garbage = tmp_path / "binary.dat"
    garbage.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(LoadlineError):
        read_waveforms(garbage)


def test_absent_file_fails(tmp_path):
    with pytest.raises(LoadlineError, match="no such"):
        analyse(tmp_path / "absent.dat")
    assert main([str(tmp_path / "absent.dat")]) == 1


def test_repeated_scale_fails(tmp_path):
    repeated = tmp_path / "repeated.dat"
    repeated.write_text("time v_drain time i_term time i_amm time c_op\n" + "0 1 0 2 0 3 0 4\n" * 3)
    with pytest.raises(LoadlineError, match="wr_singlescale"):
        read_waveforms(repeated)


# ----------------------------------------------------------------------------
# Worst pick and numbers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.02, 0.30], [0.30, 0.02]])
def test_worst_loop_in_both_orders(values):
    figures = dict(zip(["tt", "ss_hot"], values))
    key, value = worst(figures)
    assert value == 0.30
    assert figures[key] == 0.30


@pytest.mark.parametrize("values", [[97.0, 112.0], [112.0, 97.0]])
def test_worst_smallest_in_both_orders(values):
    key, value = worst(values, larger_is_worse=False)
    assert value == 97.0
    assert values[key] == 97.0


@pytest.mark.parametrize("figures", [{}, {"tt": float("nan")}, {"tt": 1.0, "ss_hot": None}])
def test_worst_of_bad_figures_fails(figures):
    with pytest.raises(LoadlineError):
        worst(figures)


@pytest.mark.parametrize("text, value", [
    ("2.44G", 2.44e9), ("2.4g", 2.4e9), ("2.48e9", 2.48e9), ("10meg", 1e7), ("5p", 5e-12),
])
def test_spice_numbers(text, value):
    assert parse_spice_number(text) == pytest.approx(value)


def test_bad_spice_number_fails():
    with pytest.raises(LoadlineError):
        parse_spice_number("fast")


# ----------------------------------------------------------------------------
# Bench deck: schematic or drawn core
# ----------------------------------------------------------------------------

def bench_deck(folder, monkeypatch, netlist_text):
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
    import loadline as bench

    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    trial = bench.Trial(dbank=4, pbank=1, amp=0.02)
    return bench.deck_text("hi_grid", 1, [trial], 2.44e9, folder)


def test_deck_includes_schematic_core_without_drawn_core(tmp_path, monkeypatch):
    deck = bench_deck(tmp_path, monkeypatch, ".subckt dievra_segment a b\n.ends\n")
    assert re.search(r"^\.include \S*ip/dievra_core\.sp$", deck, re.MULTILINE)
    assert re.search(r"^\.include \S*ip/dievra_reference\.sp$", deck, re.MULTILINE)


def test_deck_leaves_out_schematic_core_with_drawn_core(tmp_path, monkeypatch):
    deck = bench_deck(tmp_path, monkeypatch, "* extracted\n.subckt dievra_core rf_in rf_out\n.ends\n")
    assert "ip/dievra_core.sp" not in deck
    assert "ip/dievra_reference.sp" not in deck


# ----------------------------------------------------------------------------
# Sequencer codes and their neighbours
# ----------------------------------------------------------------------------

def bench_module():
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
    import loadline as bench
    return bench


def test_sequencer_codes_read_per_range():
    bench = bench_module()
    assert bench.sequencer_codes(CASES / "codes.inc") == {"hi": (5, 2), "lo": (0, 1)}


def test_sequencer_codes_missing_range_fails(tmp_path):
    bench = bench_module()
    path = tmp_path / "codes.inc"
    path.write_text(".param dbank_hi = 5\n.param pbank_hi = 2\n.param dbank_lo = 1\n")
    with pytest.raises(bench.BenchError, match="pbank_lo"):
        bench.sequencer_codes(path)


def test_sequencer_codes_outside_bank_fail(tmp_path):
    bench = bench_module()
    path = tmp_path / "codes.inc"
    path.write_text(".param dbank_hi = 8\n.param pbank_hi = 2\n.param dbank_lo = 1\n.param pbank_lo = 1\n")
    with pytest.raises(bench.BenchError, match="outside"):
        bench.sequencer_codes(path)


def test_sequencer_codes_missing_file_fails(tmp_path):
    bench = bench_module()
    with pytest.raises(bench.BenchError):
        bench.sequencer_codes(tmp_path / "none.inc")


def test_code_trials_cover_the_drain_bank():
    bench = bench_module()
    trials = bench.code_trials((5, 2), 0.1)
    assert {label: (trial.dbank, trial.pbank) for label, trial in trials.items()} == {
        f"d{code}": (code, 2) for code in range(8)}


# ----------------------------------------------------------------------------
# Room of the loop's closure
# ----------------------------------------------------------------------------

def loop_table(closure, depth=0.01):
    """A loop area that falls by 0.02 a code towards its closure."""
    return {code: depth + 0.02 * abs(code - closure) for code in range(8)}


@pytest.mark.parametrize("closure, room", [(3, 2), (2, 1), (4, 1)])
def test_closure_at_or_next_to_sequencer_code_passes(closure, room):
    bench = bench_module()
    assert bench.drain_room(loop_table(closure), 3) == (closure, room)


@pytest.mark.parametrize("closure", [0, 7])
def test_closure_at_bank_end_fails(closure):
    bench = bench_module()
    # the sequencer's code sits next to the end, so only the end can fail it
    sequencer = 1 if closure == 0 else 6
    found, room = bench.drain_room(loop_table(closure), sequencer)
    assert found == closure and room < 1


@pytest.mark.parametrize("closure", [1, 5])
def test_closure_two_codes_away_fails(closure):
    bench = bench_module()
    found, room = bench.drain_room(loop_table(closure), 3)
    assert found == closure and room < 1


def test_loop_falling_towards_an_end_fails():
    bench = bench_module()
    loops = {code: 0.2 - 0.02 * code for code in range(8)}
    assert bench.drain_room(loops, 6) == (7, 0)


def test_closure_is_the_least_loop_not_the_sequencer_code():
    bench = bench_module()
    loops = loop_table(3)
    loops[6] = 0.001
    assert bench.drain_room(loops, 3) == (6, -1)


@pytest.mark.parametrize("edit", [
    lambda loops: loops.pop(7),
    lambda loops: loops.update({8: 0.1}),
    lambda loops: loops.update({2: float("nan")}),
    lambda loops: loops.update({2: -0.1}),
    lambda loops: loops.update({2: "0.1"}),
])
def test_bad_loop_table_fails(edit):
    bench = bench_module()
    loops = loop_table(3)
    edit(loops)
    with pytest.raises(bench.BenchError):
        bench.drain_room(loops, 3)


def test_sequencer_code_outside_bank_fails():
    bench = bench_module()
    with pytest.raises(bench.BenchError):
        bench.drain_room(loop_table(3), 8)


@pytest.mark.parametrize("rooms", [{"hi": 2, "lo": 0}, {"lo": 0, "hi": 2}])
def test_least_room_in_both_orders(rooms):
    bench = bench_module()
    assert bench.least_room(rooms) == 0


@pytest.mark.parametrize("rooms", [{}, {"hi": 1, "lo": None}])
def test_least_room_without_figures_fails(rooms):
    bench = bench_module()
    with pytest.raises(bench.BenchError):
        bench.least_room(rooms)
