#!/usr/bin/env python3
# ============================================================================
# scripts/plots.py           datasheet plots from the bench runs
# ============================================================================

import argparse
import csv
import importlib.util
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.loadline import LoadlineError, analyse, parse_spice_number, read_waveforms  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CONFIG     = "signoff/dievra.toml"
CORNERS    = ("tt", "ss_hot")
FREQ       = "2.48G"
JOBS       = 2
OUT        = ROOT / "build" / "plots"
IMAGES     = ROOT / "doc" / "img"
CODES      = ROOT / "build" / "ctrl" / "codes.inc"
IM3_FILE   = ROOT / "build" / "model" / "im3_sweep.csv"
IM3_HEADER = ["range", "pout_tone_dbm", "im3_40mhz_dbc", "im3_1mhz_dbc"]
RANGES     = ("hi", "lo")
BAND_GHZ   = (2.40, 2.48)
FIRST_DBM  = -36                # input levels of bench/pout.inc
RAMP_DBM   = -20
PLOTS      = ("pout", "pae", "sparams", "stability", "im3", "loadline")

SIZE_IN    = (6.0, 4.0)
DPI        = 100
COLOURS    = {"hi": "tab:blue", "lo": "tab:orange"}
STYLES     = ["-", "--", ":", "-."]

# Which benches each plot needs
NEEDS = {
    "pout":      ("pout_hi", "pout_lo"),
    "pae":       ("pout_hi",),
    "sparams":   ("sparams",),
    "stability": ("sparams",),
    "im3":       (),
    "loadline":  ("loadline",),
}

NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT   = re.compile(rf"^point ({NUMBER}) dBm in, ({NUMBER}) dBm out, gain ({NUMBER}) dB, "
                     rf"supply ({NUMBER}) mW, phase ({NUMBER}) deg$")
FIGURE  = re.compile(rf"^(\w+)\s*=\s*({NUMBER})$")
FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|timestep too small|singular matrix"
                     r"|interrupted due to error", re.IGNORECASE)

SPARAM_COLUMNS = ("frequency", "s11_db", "s21_db", "k", "delta")
SPARAM_START   = 0.1e9
SPARAM_STOP    = 10e9


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Power sweep log
# ----------------------------------------------------------------------------

@dataclass
class Sweep:
    pin: np.ndarray
    pout: np.ndarray
    gain: np.ndarray
    supply_mw: np.ndarray
    phase: np.ndarray
    figures: dict = field(default_factory=dict)
    compressed: bool = True

    def pae_pct(self):
        return 100 * (10 ** (self.pout / 10) - 10 ** (self.pin / 10)) / self.supply_mw


def parse_pout_log(text, source="log"):
    rows, figures, compressed = [], {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if FAILURE.search(line):
            raise PlotError(f"{source}:{number}: simulator error: {line}")
        if line.startswith("point"):
            match = POINT.match(line)
            if not match:
                raise PlotError(f"{source}:{number}: garbled point line: {line!r}")
            values = [float(value) for value in match.groups()]
            if not all(math.isfinite(value) for value in values):
                raise PlotError(f"{source}:{number}: non-finite value in {line!r}")
            rows.append(values)
            continue
        if line.startswith("no 1 dB compression"):
            compressed = False
            continue
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
            if match.group(1) == "p1db_dbm":
                compressed = True

    if not rows:
        raise PlotError(f"{source}: no point lines")
    if "gain_ss_db" not in figures or compressed is None:
        raise PlotError(f"{source}: the sweep did not finish (no gain_ss_db and no P1dB line)")
    if compressed and not {"p1db_dbm", "pae_pct"} <= figures.keys():
        raise PlotError(f"{source}: P1dB found but p1db_dbm or pae_pct missing")

    table = np.array(rows)
    sweep = Sweep(*table.T, figures=figures, compressed=compressed)
    check_sweep(sweep, source)
    return sweep


def check_sweep(sweep, source):
    # The deck starts at -36 dBm, jumps to -20 dBm, steps by 1 dB from there
    # and stops at the first point 1 dB below the first point's gain, so a
    # lost line shows as a step of another size or a sweep that ends
    # uncompressed.
    if sweep.pin[0] != FIRST_DBM:
        raise PlotError(f"{source}: first point at {sweep.pin[0]:g} dBm, {FIRST_DBM:g} dBm "
                        "expected; a point line is missing")
    for index in range(sweep.pin.size - 1):
        wanted = RAMP_DBM if index == 0 else sweep.pin[index] + 1.0
        if abs(sweep.pin[index + 1] - wanted) > 1e-6:
            raise PlotError(f"{source}: input steps from {sweep.pin[index]:g} to "
                            f"{sweep.pin[index + 1]:g} dBm, {wanted:g} dBm expected; "
                            "a point line is missing")
    if abs(sweep.gain[0] - sweep.figures["gain_ss_db"]) > 1e-3:
        raise PlotError(f"{source}: first point's gain {sweep.gain[0]:g} dB is not "
                        f"gain_ss_db {sweep.figures['gain_ss_db']:g} dB; a point line is missing")

    limit = sweep.gain[0] - 1
    early = np.nonzero(sweep.gain[:-1] < limit)[0]
    if early.size:
        raise PlotError(f"{source}: point at {sweep.pin[early[0]]:g} dBm is compressed "
                        "but the sweep went on")
    if sweep.compressed and not sweep.gain[-1] < limit:
        raise PlotError(f"{source}: P1dB reported but the last point is not compressed; "
                        "a point line is missing")
    if not sweep.compressed and sweep.pin[-1] < 9:
        raise PlotError(f"{source}: no compression reported but the sweep stops at "
                        f"{sweep.pin[-1]:g} dBm")
    if np.any(sweep.supply_mw <= 0):
        raise PlotError(f"{source}: supply power not positive")


# ----------------------------------------------------------------------------
# S-parameter sweep file
# ----------------------------------------------------------------------------

def parse_sparam_file(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such sweep file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty sweep file")

    names = lines[0].split()
    if names != list(SPARAM_COLUMNS):
        raise PlotError(f"{path}: columns {' '.join(names)}, expected {' '.join(SPARAM_COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two frequencies")

    table = np.array(rows)
    freq = table[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise PlotError(f"{path}: frequency does not rise")
    if not (math.isclose(freq[0], SPARAM_START, rel_tol=1e-3)
            and math.isclose(freq[-1], SPARAM_STOP, rel_tol=1e-3)):
        raise PlotError(f"{path}: sweep runs {freq[0]:.4g} to {freq[-1]:.4g} Hz, "
                        f"{SPARAM_START:.4g} to {SPARAM_STOP:.4g} expected")
    return {name: table[:, index] for index, name in enumerate(names)}


def parse_figures(text, source="log"):
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if FAILURE.search(line):
            raise PlotError(f"{source}:{number}: simulator error: {line.strip()}")
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# ----------------------------------------------------------------------------
# Model IM3 file
# ----------------------------------------------------------------------------

def read_im3(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{display(path)}: no such file; the model bench writes it")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [cell.strip() for cell in rows[0]] != IM3_HEADER:
        raise PlotError(f"{path}: header is not {','.join(IM3_HEADER)}")

    data = {name: [] for name in RANGES}
    for number, row in enumerate(rows[1:], start=2):
        if not any(cell.strip() for cell in row):
            continue
        if len(row) != len(IM3_HEADER):
            raise PlotError(f"{path}:{number}: {len(row)} fields, expected {len(IM3_HEADER)}")
        name = row[0].strip()
        if name not in data:
            raise PlotError(f"{path}:{number}: range {name!r}, expected hi or lo")
        try:
            values = [float(cell) for cell in row[1:]]
        except ValueError:
            raise PlotError(f"{path}:{number}: non-numeric field in {','.join(row)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: non-finite value in {','.join(row)!r}")
        data[name].append(values)

    tables = {}
    for name, values in data.items():
        if len(values) < 2:
            raise PlotError(f"{path}: fewer than two points in range {name}")
        table = np.array(values)
        table = table[np.argsort(table[:, 0])]
        if np.any(np.diff(table[:, 0]) == 0):
            raise PlotError(f"{path}: repeated output power in range {name}")
        tables[name] = table
    return tables


# ----------------------------------------------------------------------------
# Codes and netlists
# ----------------------------------------------------------------------------

def read_codes(path=CODES):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file; make build writes it")
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\d+)\s*$", path.read_text(), re.MULTILINE))
    codes = {}
    for name in RANGES:
        try:
            codes[name] = (int(params[f"dbank_{name}"]), int(params[f"pbank_{name}"]))
        except KeyError as missing:
            raise PlotError(f"{path}: no .param {missing.args[0]}") from None
    return codes


def core_netlist(deck):
    # Name the core that a run simulated, from the comment that signoff puts
    # above each cell in the netlists that the deck includes
    deck = Path(deck)
    if not deck.is_file():
        raise PlotError(f"{deck}: no such deck")
    files = [deck]
    for include in re.findall(r"^\.include\s+(\S+)", deck.read_text(), re.MULTILINE | re.IGNORECASE):
        path = Path(include.strip("'\""))
        files.append(path if path.is_absolute() else deck.parent / path)

    for path in files:
        if not path.is_file():
            continue
        lines = path.read_text(errors="replace").splitlines()
        for index, line in enumerate(lines):
            if re.match(r"\.subckt\s+dievra_core\s", line, re.IGNORECASE):
                if path.resolve().is_relative_to(ROOT / "ip"):
                    return "schematic core"
                above = lines[index - 1] if index else ""
                return "extracted core" if "extracted" in above.lower() else "schematic core"
    raise PlotError(f"{deck}: no dievra_core in the deck or its includes")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Run:
    bench: str
    folder: Path
    freq: str = None

    def point(self, corner):
        name = f"{corner}_freq_{self.freq}" if self.freq else corner
        path = self.folder / "spec" / self.bench / name
        if not path.is_dir():
            raise PlotError(f"{display(path)}: no such run folder")
        return path


def simulate(config, bench, corners, freq, out, jobs):
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "--samples", "0",
               "--out", display(out), "-j", str(jobs)]
    if freq:
        command += ["--at", f"freq={freq}"]
    print("plots: " + " ".join(command), flush=True)

    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - started
    log = out.parent / f"{out.name}.out"
    log.write_text(result.stdout + result.stderr)

    # signoff prints one line for each run: "BENCH CORNER[ at]: figures" or its failure
    for corner in corners:
        lines = [line for line in result.stdout.splitlines()
                 if re.match(rf"{bench} {corner}[ :]", line)]
        if not lines:
            raise PlotError(f"{bench} at {corner}: no result from signoff sim "
                            f"(exit {result.returncode}), see {log}")
        body = lines[-1].split(": ", 1)[-1]
        if not re.match(r"\w+=", body):
            raise PlotError(f"{bench} at {corner}: run failed: {body}")
    print(f"plots: {bench} done in {seconds:.0f} s", flush=True)
    return Run(bench, out, freq)


def load_pout(run, corner):
    folder = run.point(corner)
    log = folder / "run.log"
    if not log.is_file():
        raise PlotError(f"{display(log)}: no such log")
    return parse_pout_log(log.read_text(errors="replace"), display(log))


def load_sparams(run, corner):
    folder = run.point(corner)
    log = folder / "run.log"
    if not log.is_file():
        raise PlotError(f"{display(log)}: no such log")
    figures = parse_figures(log.read_text(errors="replace"), display(log))
    sweeps = {}
    for name in RANGES:
        sweep = parse_sparam_file(folder / f"sweep_{name}.dat")
        for key, pick in ((f"k_{name}", np.min(sweep["k"])), (f"delta_{name}", np.max(sweep["delta"]))):
            if key not in figures:
                raise PlotError(f"{log}: no {key} line; the run did not finish")
            if not math.isclose(pick, figures[key], rel_tol=1e-4, abs_tol=1e-9):
                raise PlotError(f"{folder / f'sweep_{name}.dat'}: {key} is {pick:.6g} in the file "
                                f"and {figures[key]:.6g} in the log")
        sweeps[name] = sweep
    return sweeps


def loadline_periods():
    spec = importlib.util.spec_from_file_location("loadline_bench", ROOT / "bench" / "loadline.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.PERIODS


def load_loadline(run, corner, codes):
    folder = run.point(corner)
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{display(log)}: no such log")
    figures = parse_figures(log.read_text(errors="replace"), display(log))
    if "code_room" not in figures:
        raise PlotError(f"{log}: no code_room line; the run did not finish")

    periods = loadline_periods()
    lines = {}
    for name in RANGES:
        deck = folder / f"{name}_codes.sp"
        if not deck.is_file():
            raise PlotError(f"{deck}: no such deck")
        match = re.search(r"^let omega = 2\*pi\*(\S+)$", deck.read_text(), re.MULTILINE)
        if not match:
            raise PlotError(f"{deck}: no frequency")
        freq = parse_spice_number(match.group(1))

        dbank, pbank = codes[name]
        waves = folder / f"{name}_codes_d{dbank}_p{pbank}.dat"
        try:
            line = analyse(waves, freq, periods)
            data = read_waveforms(waves)
        except LoadlineError as error:
            raise PlotError(f"{waves}: {error}") from None
        time_axis = data["time"]
        inside = time_axis >= time_axis[-1] - periods / freq
        lines[name] = {
            "line": line, "codes": (dbank, pbank), "deck": deck,
            "v": data["v_drain"][inside], "i": -data["i_amm"][inside],
        }
    return lines


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def start_figure(rows=1, sharex=True):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    figure, axes = pyplot.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=sharex, squeeze=False)
    return figure, axes[:, 0]


def finish_figure(figure, caption, path):
    import matplotlib.pyplot as pyplot

    figure.text(0.01, 0.01, caption, fontsize=6, color="0.3", va="bottom", ha="left", wrap=True)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": "scripts/plots.py"})
    pyplot.close(figure)


def frequency_axis(axis):
    from matplotlib.ticker import FuncFormatter

    axis.set_xscale("log")
    axis.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.axvspan(BAND_GHZ[0], BAND_GHZ[1], color="0.85", linewidth=0)


def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def run_words(runs, corners, freq=None):
    benches = ", ".join(run.bench for run in runs)
    where = ", ".join(corners) + (f", {parse_spice_number(freq) / 1e9:g} GHz" if freq else "")
    folders = ", ".join(display(run.folder) for run in runs)
    return f"signoff sim {benches} at {where} ({folders})"


def display(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

@dataclass
class Inputs:
    runs: dict
    corners: list
    freq: str
    pout: dict = field(default_factory=dict)
    sparams: dict = None
    loadline: dict = None
    im3: dict = None
    im3_path: Path = None
    kinds: dict = field(default_factory=dict)


def read_inputs(plots, runs, corners, freq, codes, im3_path):
    # Everything is read before any picture is written, so a bad input leaves
    # no mixture of new and old pictures behind
    inputs = Inputs(runs, corners, freq, im3_path=im3_path)
    first = corners[0]
    names = [name for name in RANGES if "pout" in plots or (name == "hi" and "pae" in plots)]
    for name in names:
        run = runs[f"pout_{name}"]
        for corner in corners:
            inputs.pout[name, corner] = load_pout(run, corner)
            inputs.kinds[f"pout_{name}", corner] = core_netlist(run.point(corner) / "run.sp")
    if {"sparams", "stability"} & set(plots):
        run = runs["sparams"]
        inputs.sparams = load_sparams(run, first)
        inputs.kinds["sparams", first] = core_netlist(run.point(first) / "run.sp")
    if "loadline" in plots:
        inputs.loadline = load_loadline(runs["loadline"], first, codes)
        for name, entry in inputs.loadline.items():
            inputs.kinds[f"loadline_{name}", first] = core_netlist(entry["deck"])
    if "im3" in plots:
        inputs.im3 = read_im3(im3_path)
    return inputs


def kind_words(inputs, prefix):
    return " and ".join(sorted({kind for (bench, _), kind in inputs.kinds.items()
                                if bench.startswith(prefix)}))


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_pout(inputs, out, images):
    corners, freq = inputs.corners, inputs.freq
    rows = []
    figure, (upper, lower) = start_figure(2)
    for (name, corner), sweep in inputs.pout.items():
        style = dict(color=COLOURS[name], linestyle=STYLES[corners.index(corner)], marker=".",
                     markersize=3, label=f"{name}, {corner}")
        upper.plot(sweep.pin, sweep.pout, **style)
        lower.plot(sweep.pin, sweep.gain, **style)
        if sweep.compressed:
            p1db = sweep.figures["p1db_dbm"]
            pin1 = np.interp(p1db, sweep.pout, sweep.pin)
            upper.plot(pin1, p1db, "x", color=COLOURS[name], markersize=5)
            lower.plot(pin1, sweep.gain[0] - 1, "x", color=COLOURS[name], markersize=5)
        rows += [(name, corner, pin, pout, gain)
                 for pin, pout, gain in zip(sweep.pin, sweep.pout, sweep.gain)]

    upper.set_ylabel("Output power (dBm)")
    lower.set_ylabel("Gain (dB)")
    lower.set_xlabel("Available input power (dBm)")
    upper.set_title(f"Output power and gain at {parse_spice_number(freq) / 1e9:g} GHz")
    upper.legend(loc="upper left", ncol=2)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    runs = [inputs.runs["pout_hi"], inputs.runs["pout_lo"]]
    caption = (f"scripts/plots.py from {run_words(runs, corners, freq)}, {kind_words(inputs, 'pout')}. "
               "Each sweep stops at its first point 1 dB below the first point's gain (x marks P1dB).")
    finish_figure(figure, caption, images / "pout_gain.png")
    write_csv(out / "pout_gain.csv", ["range", "corner", "pin_dbm", "pout_dbm", "gain_db"], rows)


def plot_pae(inputs, out, images):
    corners, freq = inputs.corners, inputs.freq
    rows = []
    figure, (axis,) = start_figure(1)
    for corner in corners:
        sweep = inputs.pout["hi", corner]
        pae = sweep.pae_pct()
        axis.plot(sweep.pout, pae, color=COLOURS["hi"], linestyle=STYLES[corners.index(corner)],
                  marker=".", markersize=3, label=f"hi, {corner}")
        if sweep.compressed:
            axis.plot(sweep.figures["p1db_dbm"], sweep.figures["pae_pct"], "x", color=COLOURS["hi"],
                      markersize=5)
        rows += [("hi", corner, pin, pout, supply, value)
                 for pin, pout, supply, value in zip(sweep.pin, sweep.pout, sweep.supply_mw, pae)]

    axis.set_xlabel("Output power (dBm)")
    axis.set_ylabel("PAE (%)")
    axis.set_title(f"PAE, high range, at {parse_spice_number(freq) / 1e9:g} GHz")
    axis.legend(loc="upper left")
    axis.grid(True, linewidth=0.3)
    caption = (f"scripts/plots.py from {run_words([inputs.runs['pout_hi']], corners, freq)}, "
               f"{kind_words(inputs, 'pout_hi')}. PAE counts both supplies and the available input "
               "power, and x marks P1dB.")
    finish_figure(figure, caption, images / "pae.png")
    write_csv(out / "pae.csv", ["range", "corner", "pin_dbm", "pout_dbm", "supply_mw", "pae_pct"], rows)


def plot_sparams(inputs, out, images):
    corner = inputs.corners[0]
    rows = []
    figure, (axis,) = start_figure(1)
    for name, sweep in inputs.sparams.items():
        giga = sweep["frequency"] / 1e9
        axis.plot(giga, sweep["s21_db"], color=COLOURS[name], linestyle="-", label=f"S21, {name}")
        axis.plot(giga, sweep["s11_db"], color=COLOURS[name], linestyle="--", label=f"S11, {name}")
        rows += [(name, freq, s11, s21) for freq, s11, s21
                 in zip(sweep["frequency"], sweep["s11_db"], sweep["s21_db"])]

    frequency_axis(axis)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title(f"S11 and S21 at {corner}")
    axis.legend(loc="lower left", ncol=2)
    axis.grid(True, linewidth=0.3)
    caption = (f"scripts/plots.py from {run_words([inputs.runs['sparams']], [corner])}, "
               f"{kind_words(inputs, 'sparams')}, 50 ohm ports. The band, 2.40 to 2.48 GHz, is shaded.")
    finish_figure(figure, caption, images / "sparams.png")
    write_csv(out / "sparams.csv", ["range", "freq_hz", "s11_db", "s21_db"], rows)


def plot_stability(inputs, out, images):
    corner = inputs.corners[0]
    rows = []
    figure, (upper, lower) = start_figure(2)
    for name, sweep in inputs.sparams.items():
        giga = sweep["frequency"] / 1e9
        upper.plot(giga, sweep["k"], color=COLOURS[name], label=name)
        lower.plot(giga, sweep["delta"], color=COLOURS[name], label=name)
        rows += [(name, freq, k, delta) for freq, k, delta
                 in zip(sweep["frequency"], sweep["k"], sweep["delta"])]

    for axis in (upper, lower):
        axis.axhline(1, color="0.3", linewidth=0.6, linestyle=":")
        frequency_axis(axis)
        axis.grid(True, linewidth=0.3)
    upper.set_yscale("log")
    upper.set_ylabel("Rollett K")
    lower.set_ylabel("|delta|")
    lower.set_xlabel("Frequency (GHz)")
    upper.set_title(f"Stability at {corner}")
    upper.legend(loc="upper right")
    caption = (f"scripts/plots.py from {run_words([inputs.runs['sparams']], [corner])}, "
               f"{kind_words(inputs, 'sparams')}, 50 ohm ports. The band is shaded, and the dotted "
               "lines mark 1.")
    finish_figure(figure, caption, images / "stability.png")
    write_csv(out / "stability.csv", ["range", "freq_hz", "k", "delta"], rows)


def plot_im3(inputs, out, images):
    rows = []
    figure, (axis,) = start_figure(1)
    for name, table in inputs.im3.items():
        axis.plot(table[:, 0], table[:, 1], color=COLOURS[name], linestyle="-", marker=".",
                  markersize=3, label=f"{name}, 40 MHz")
        axis.plot(table[:, 0], table[:, 2], color=COLOURS[name], linestyle="--", marker=".",
                  markersize=3, label=f"{name}, 1 MHz")
        rows += [(name, *values) for values in table.tolist()]

    axis.set_xlabel("Output power per tone (dBm)")
    axis.set_ylabel("IM3 (dBc)")
    axis.set_title("Two-tone IM3 at 40 and 1 MHz tone spacing")
    axis.legend(loc="upper left", ncol=2)
    axis.grid(True, linewidth=0.3)
    path = inputs.im3_path
    source = "make model, model fitted at tt" if path.resolve() == IM3_FILE else "given with --im3"
    caption = f"scripts/plots.py from {display(path)} ({source}), figures of the model."
    finish_figure(figure, caption, images / "im3.png")
    write_csv(out / "im3.csv", IM3_HEADER, rows)


def plot_loadline(inputs, out, images):
    corner, run = inputs.corners[0], inputs.runs["loadline"]
    rows = []
    figure, (axis,) = start_figure(1)
    for name, entry in inputs.loadline.items():
        line, (dbank, pbank) = entry["line"], entry["codes"]
        axis.plot(entry["v"], 1e3 * entry["i"], color=COLOURS[name], linewidth=0.9,
                  label=f"{name}, drain code {dbank}, port code {pbank}, loop {line.loop:.2f}")
        axis.plot([line.vmin, line.vmax], [1e3 * line.imax, 0], color=COLOURS[name], linestyle="--",
                  linewidth=0.8, label=f"{name}, Cripps line")
        rows += [(name, dbank, pbank, volts, amps * 1e3) for volts, amps in zip(entry["v"], entry["i"])]

    axis.set_xlabel("Drain voltage (V)")
    axis.set_ylabel("Intrinsic drain current (mA)")
    axis.set_title(f"Intrinsic loadline at the sequencer's codes, {corner}")
    axis.legend(loc="upper right")
    axis.grid(True, linewidth=0.3)
    caption = (f"scripts/plots.py from {run_words([run], [corner], run.freq)}, run at the "
               f"sequencer's codes, {kind_words(inputs, 'loadline')}. Dashed line from (Vmin, Imax) "
               "to (Vmax, 0).")
    finish_figure(figure, caption, images / "loadline.png")
    write_csv(out / "loadline.csv", ["range", "dbank", "pbank", "v_drain_v", "i_intrinsic_ma"], rows)


PLOTTERS = {
    "pout":      (plot_pout, "pout_gain"),
    "pae":       (plot_pae, "pae"),
    "sparams":   (plot_sparams, "sparams"),
    "stability": (plot_stability, "stability"),
    "im3":       (plot_im3, "im3"),
    "loadline":  (plot_loadline, "loadline"),
}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def given_runs(items):
    runs = {}
    for item in items:
        bench, equals, folder = item.partition("=")
        if not equals or not bench or not folder:
            raise PlotError(f"--run {item}: expected BENCH=FOLDER")
        path = Path(folder)
        path = path if path.is_absolute() else ROOT / path
        if not path.is_dir():
            raise PlotError(f"--run {item}: no such folder")
        runs[bench] = path
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the bench runs.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS),
                        help="corners of the power sweeps; the first is used for the rest")
    parser.add_argument("--freq", default=FREQ)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--run", action="append", default=[], metavar="BENCH=FOLDER",
                        help="read this signoff sim folder instead of running the bench")
    parser.add_argument("--im3", default=str(IM3_FILE))
    parser.add_argument("--plots", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--images", default=str(IMAGES))
    arguments = parser.parse_args(argv)

    out, images = Path(arguments.out), Path(arguments.images)
    corners, first = list(arguments.corners), arguments.corners[0]
    if len(corners) > len(STYLES) or len(set(corners)) != len(corners):
        parser.error(f"--corners: at most {len(STYLES)} corners, each once")
    plots = [plot for plot in PLOTS if plot in arguments.plots]
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("plots: error: matplotlib is not installed for this python3", file=sys.stderr)
        return 1

    try:
        # Inputs that need no run first, so a missing one fails before minutes of simulation
        given = given_runs(arguments.run)
        im3 = Path(arguments.im3)
        if "im3" in plots:
            read_im3(im3)
        codes = read_codes() if "loadline" in plots else None

        # Bench runs
        runs = {}
        for bench in sorted({bench for plot in plots for bench in NEEDS[plot]}):
            bench_corners = corners if bench.startswith("pout") else [first]
            freq = None if bench == "sparams" else arguments.freq
            if bench in given:
                runs[bench] = Run(bench, given[bench], freq)
            else:
                out.mkdir(parents=True, exist_ok=True)
                runs[bench] = simulate(arguments.config, bench, bench_corners, freq,
                                       out / bench, arguments.jobs)

        inputs = read_inputs(plots, runs, corners, arguments.freq, codes, im3)
    except PlotError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1

    for plot in plots:
        function, name = PLOTTERS[plot]
        function(inputs, out, images)
        print(f"plots: {display(images / f'{name}.png')}, data in {display(out / f'{name}.csv')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
