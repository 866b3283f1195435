# ============================================================================
# measure/loadline.py        intrinsic loadline of the output stage
# ============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------
# A loadline run writes one ngspice wrdata file with wr_singlescale and
# wr_vecnames set. Currents are the branch currents of the two 0 V sources,
# positive from the core's drain pin towards dtune:
#
#   time     s    transient time
#   v_drain  V    drain voltage (node between V_term and V_amm)
#   i_term   A    i(V_term), the current out of the M2 drains
#   i_amm    A    i(V_amm), the ammeter between -C_op and +C_op
#   c_op     F    operating-point drain capacitance used for -C_op and +C_op

COLUMNS = ("time", "v_drain", "i_term", "i_amm", "c_op")

SAMPLES_PER_PERIOD = 128
CAP_TOLERANCE      = 0.10
CAP_MISSING        = 0.10


class LoadlineError(Exception):
    pass


@dataclass
class Loadline:
    r_ohm: float
    vmin: float
    vmax: float
    imax: float
    imin: float
    vdc: float
    idc: float
    loop: float
    cap_gain: float
    cap_corr: float
    c_op: float
    periods: int

    def figures(self):
        return {
            "r_ohm":    self.r_ohm,
            "vmin_v":   self.vmin,
            "vmax_v":   self.vmax,
            "imax_ma":  self.imax * 1e3,
            "imin_ma":  self.imin * 1e3,
            "vdc_v":    self.vdc,
            "idc_ma":   self.idc * 1e3,
            "loop":     self.loop,
            "cap_gain": self.cap_gain,
            "cap_corr": self.cap_corr,
            "c_op_ff":  self.c_op * 1e15,
        }


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

SPICE_SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}


def parse_spice_number(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*",
                         str(text), re.IGNORECASE)
    if not match:
        raise LoadlineError(f"not a number: {text!r}")
    scale = SPICE_SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_waveforms(path):
    path = Path(path)
    if not path.is_file():
        raise LoadlineError(f"{path}: no such waveform file")

    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise LoadlineError(f"{path}: empty waveform file")

    # Header
    names = [name.lower() for name in lines[0].split()]
    if _is_number(names[0]):
        raise LoadlineError(f"{path}: no column names (the deck must set wr_vecnames)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LoadlineError(f"{path}: repeated columns {', '.join(repeated)} "
                            "(the deck must set wr_singlescale)")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise LoadlineError(f"{path}: missing probe columns {', '.join(missing)}")

    # Rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise LoadlineError(f"{path}:{number}: {len(fields)} fields, "
                                f"expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoadlineError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LoadlineError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise LoadlineError(f"{path}: fewer than two samples")

    table = np.array(rows)
    step = np.diff(table[:, names.index("time")])
    if np.any(step < 0):
        raise LoadlineError(f"{path}: time runs backwards")

    # ngspice can write a breakpoint twice; keep the later sample
    table = table[np.append(step > 0, True)]
    if len(table) < 2:
        raise LoadlineError(f"{path}: fewer than two distinct time points")
    return {name: table[:, index] for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------

def analyse(source, freq=2.44e9, periods=3, min_samples=16):
    waves = source if isinstance(source, dict) else read_waveforms(source)
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise LoadlineError(f"missing probe columns {', '.join(missing)}")
    if not freq > 0 or periods < 1:
        raise LoadlineError(f"bad window: freq {freq}, periods {periods}")

    time = np.asarray(waves["time"], dtype=float)
    voltage = np.asarray(waves["v_drain"], dtype=float)
    i_term = np.asarray(waves["i_term"], dtype=float)
    i_amm = np.asarray(waves["i_amm"], dtype=float)

    # Capacitance used by the bench
    c_column = np.asarray(waves["c_op"], dtype=float)
    c_op = float(np.median(c_column))
    if not c_op > 0:
        raise LoadlineError(f"C_op is {c_op:g} F; the capacitor check cannot run")
    if np.max(np.abs(c_column - c_op)) > 1e-6 * c_op:
        raise LoadlineError("C_op changes during the run")

    # Last whole periods
    period = 1.0 / freq
    stop = time[-1]
    start = stop - periods * period
    if start < time[0]:
        raise LoadlineError(f"too few periods: {(stop - time[0]) / period:.2f} in the file, "
                            f"{periods} needed")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < min_samples * periods:
        raise LoadlineError(f"too few samples: {inside} in {periods} periods, "
                            f"{min_samples * periods} needed")

    count = SAMPLES_PER_PERIOD * periods
    grid = start + np.arange(count) * (period / SAMPLES_PER_PERIOD)
    slope = np.gradient(voltage, time)
    v = np.interp(grid, time, voltage)
    dv_dt = np.interp(grid, time, slope)
    i_cap = np.interp(grid, time, i_term) - np.interp(grid, time, i_amm)
    i_int = -np.interp(grid, time, i_amm)

    # Capacitor current against -C_op dV/dt
    expected = -c_op * dv_dt
    expected = expected - expected.mean()
    measured = i_cap - i_cap.mean()
    scale = float(np.sqrt(np.mean(expected ** 2)))
    if scale == 0.0:
        raise LoadlineError("no drain swing; the capacitor check cannot run")
    ratio = float(np.sqrt(np.mean(measured ** 2))) / scale
    if ratio < CAP_MISSING:
        raise LoadlineError(f"capacitor current missing: terminal and ammeter currents "
                            f"agree within {ratio:.1%} of C_op dV/dt with C_op = "
                            f"{c_op * 1e15:.1f} fF")
    gain = float(np.dot(measured, expected) / np.dot(expected, expected))
    corr = float(np.dot(measured, expected)
                 / math.sqrt(np.dot(measured, measured) * np.dot(expected, expected)))
    if corr <= 0:
        raise LoadlineError(f"capacitor current has the wrong sign: correlation {corr:.3f} "
                            "with -C_op dV/dt")
    if abs(gain - 1.0) > CAP_TOLERANCE:
        raise LoadlineError(f"capacitor current is {gain:.3f} times -C_op dV/dt, "
                            f"outside 1 +/- {CAP_TOLERANCE:g}")

    # Intrinsic line
    vmin, vmax = float(v.min()), float(v.max())
    imin, imax = float(i_int.min()), float(i_int.max())
    if vmax <= vmin or imax <= imin:
        raise LoadlineError("flat trace; no loadline to fit")
    fit = np.polyfit(i_int, v, 1)
    r_ohm = float(-fit[0])

    # Enclosed area of the i-v trace, once round
    following_i = np.roll(i_int, -1)
    following_v = np.roll(v, -1)
    area = 0.5 * abs(float(np.sum(i_int * following_v - following_i * v))) / periods
    loop = area / ((vmax - vmin) * (imax - imin))

    return Loadline(
        r_ohm=r_ohm, vmin=vmin, vmax=vmax, imax=imax, imin=imin,
        vdc=float(v.mean()), idc=float(i_int.mean()), loop=loop,
        cap_gain=gain, cap_corr=corr, c_op=c_op, periods=periods,
    )


# ----------------------------------------------------------------------------
# Worst of several figures
# ----------------------------------------------------------------------------

def worst(figures, larger_is_worse=True):
    items = list(figures.items()) if isinstance(figures, dict) else list(enumerate(figures))
    if not items:
        raise LoadlineError("no figures to pick the worst from")
    for key, value in items:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LoadlineError(f"figure {key!r} is not a finite number: {value!r}")

    pick_key, pick_value = items[0]
    for key, value in items[1:]:
        if (value > pick_value) if larger_is_worse else (value < pick_value):
            pick_key, pick_value = key, value
    return pick_key, pick_value


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.loadline",
        description="Intrinsic loadline of a loadline waveform file.")
    parser.add_argument("file")
    parser.add_argument("--freq", default="2.44G", help="RF frequency (default 2.44G)")
    parser.add_argument("--periods", type=int, default=3,
                        help="whole periods at the end of the run (default 3)")
    arguments = parser.parse_args(argv)

    try:
        result = analyse(arguments.file, parse_spice_number(arguments.freq), arguments.periods)
    except LoadlineError as error:
        print(f"loadline: error: {error}", file=sys.stderr)
        return 1

    for name, value in result.figures().items():
        print(f"{name:<9} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
