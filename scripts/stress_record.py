#!/usr/bin/env python3
# ============================================================================
# scripts/stress_record.py   device stress record from the stress bench
# ============================================================================

import argparse
import datetime
import re
import resource
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

DOCS = "SkyWater SKY130 PDK documentation, Device Details"
LOW = f"{DOCS}, section 1.8V NMOS FET"
NHV = f"{DOCS}, section 5.0V/10.5V NMOS FET"
PHV = f"{DOCS}, section 5.0V/10.5V PMOS FET"
MIM = f"{DOCS}, section MiM capacitors"

# figure, class, terminal pair, rating in V, source of the rating
CLASSES = [
    ("m2_on_vds_v", "M2, on segments", "Vds", 11.0, NHV),
    ("m2_on_vdg_v", "M2, on segments", "Vdg", 5.5, NHV),
    ("m2_on_vgs_v", "M2, on segments", "Vgs", 5.5, NHV),
    ("m2_off_vds_v", "M2, off segment", "Vds", 11.0, NHV),
    ("m2_off_vdg_v", "M2, off segment", "Vdg", 5.5, NHV),
    ("m2_off_vgs_v", "M2, off segment", "Vgs", 5.5, NHV),
    ("m2_off_vsg_v", "M2, off segment", "Vsg", 5.5, NHV),
    ("m1_vds_v", "M1 (cascode nodes)", "Vds", 1.95, LOW),
    ("bank_vds_v", "Bank switches", "Vds", 11.0, NHV),
    ("bank_vdg_v", "Bank switches", "Vdg", 5.5, NHV),
    ("bank_vgs_v", "Bank switches", "Vgs", 5.5, NHV),
    ("sp_off_vgs_v", "Sp, off segment", "Vgs to M2 gate", 5.5, PHV),
    ("mim_db_on_upper_v", "Drain-bank MIM, on, upper", "plates", 5.0, MIM),
    ("mim_db_on_lower_v", "Drain-bank MIM, on, lower", "plates", 5.0, MIM),
    ("mim_db_off_upper_v", "Drain-bank MIM, off, upper", "plates", 5.0, MIM),
    ("mim_db_off_lower_v", "Drain-bank MIM, off, lower", "plates", 5.0, MIM),
    ("mim_pb_v", "Port-bank MIMs", "plates", 5.0, MIM),
    ("mim_cblk_v", "Cblk", "plates", 5.0, MIM),
    ("mim_cc_v", "Cc, both segments", "plates", 5.0, MIM),
    ("mim_cg_v", "Cg, both segments", "plates", 5.0, MIM),
    ("mim_cin_v", "Cin, pre-driver", "plates", 5.0, MIM),
]
LOADS = {"z25": "25 ohm", "z100": "100 ohm", "zind": "40 + j30 ohm", "zcap": "40 - j30 ohm"}
RANGES = {"hi": "high", "lo": "low"}

SUMMARY = re.compile(r"^stress ff_cold(?: \w+=\S+)*: (.*)$", re.M)
PER_LOAD = re.compile(r"^stress (hi|lo) (z\w+) (\w+) (\S+)$", re.M)
SECTION = re.compile(r"^stress (hi|lo) (z\w+) ([dp]b\d) drain_min_v (\S+) drain_max_v (\S+) vdg_max_v (\S+) "
                     r"(on|off) mim_v (\S+)(?: (\S+))?$", re.M)
EDGES = ("2.40G", "2.44G", "2.48G")
P1DB_LOG = re.compile(r"pout_(hi|lo)/ff_cold_freq_([\d.]+G)/run\.log$")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(out):
    command = ["signoff", "sim", "signoff/dievra.toml", "stress", "--corner", "ff_cold",
               "--samples", "0", "--out", str(out), "-j", "1"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    summary = SUMMARY.search(done.stdout)
    if done.returncode != 0 or not summary:
        sys.stderr.write(done.stdout[-3000:] + done.stderr[-3000:])
        raise SystemExit(f"stress bench failed (exit {done.returncode})")
    logs = sorted(Path(ROOT, out).glob("spec/stress/ff_cold*/run.log"))
    if len(logs) != 1:
        raise SystemExit(f"expected one run log under {out}, found {len(logs)}")
    rows = re.findall(r"^row (.*)$", done.stdout, re.M)
    return " ".join(command), cpu, logs[0].read_text(), rows


def run_p1db(out):
    """P1dB sweeps into 50 ohm at ff_cold at the band edges, both ranges."""
    command = ["signoff", "sim", "signoff/dievra.toml", "pout_hi", "pout_lo", "--corner", "ff_cold",
               "--at", "freq=" + ",".join(EDGES), "--samples", "0", "--out", str(out), "-j", "2"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if done.returncode != 0:
        sys.stderr.write(done.stdout[-3000:] + done.stderr[-3000:])
        raise SystemExit(f"P1dB sweeps failed (exit {done.returncode})")
    logs = {str(path): path.read_text() for path in Path(ROOT, out).glob("spec/pout_*/ff_cold_freq_*/run.log")}
    return " ".join(command), cpu, logs


def parse(log):
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    loads = {}
    for band, load, name, value in PER_LOAD.findall(log):
        loads.setdefault((band, load), {})[name] = float(value)
    sections = {}
    for band, load, section, low, high, vdg, state, upper, lower in SECTION.findall(log):
        if section.startswith("db") and not lower:
            raise SystemExit(f"the run log gives one MIM of drain section {section}")
        sections[(band, load, section)] = (float(low), float(high), float(vdg), state, float(upper),
                                           float(lower) if lower else None)
    expected = {(band, load) for band in RANGES for load in LOADS}
    if set(loads) != expected or len(sections) != 5 * len(expected):
        raise SystemExit("the run log lacks figures of some range, load or bank section")
    for name, *_ in CLASSES:
        if name not in figures:
            raise SystemExit(f"the run log has no figure {name}")
    return {name: float(value) for name, value in figures.items()}, loads, sections


def parse_p1db(logs):
    """P1dB and the worst drain-bank MIM voltage of each range and band edge."""
    found = {}
    for path, text in logs.items():
        where = P1DB_LOG.search(path)
        figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
        needed = ("p1db_dbm", "mim_max_v", "drain_max_v")
        if not where or any(name not in figures for name in needed):
            raise SystemExit(f"{path} is no complete pout run at ff_cold")
        found[(where[1], where[2])] = tuple(float(figures[name]) for name in needed)
    expected = {(band, edge) for band in RANGES for edge in EDGES}
    if set(found) != expected:
        raise SystemExit("the P1dB runs lack a range or band edge")
    return found


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def where(loads, name, lowest=False):
    found = [(values[name], band, load) for (band, load), values in loads.items() if name in values]
    value, band, load = (min if lowest else max)(found)
    return f"{RANGES[band]}, {LOADS[load]}"


def paragraph(text):
    return textwrap.wrap(text, 78) + [""]


def drive():
    """Drive levels and settling times set in the deck."""
    deck = Path(ROOT, "bench", "stress.sp").read_text()
    levels = dict(re.findall(r"^\.csparam (pin_hi|pin_lo|settle|dwell) = (\S+)", deck, re.M))
    if set(levels) != {"pin_hi", "pin_lo", "settle", "dwell"}:
        raise SystemExit("bench/stress.sp lacks one of pin_hi, pin_lo, settle and dwell")
    return levels


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def record(command, cpu, figures, loads, sections, started, rows_judged=(), p1db=None):
    levels = drive()
    lines = ["Device stress into a 2:1 load", "==============================", ""]
    lines += paragraph(
        f"Generated by scripts/stress_record.py on {started} from one run of the stress bench at "
        f"ff_cold (``{command}``, {cpu / 60:.1f} CPU-minutes). Every figure comes from the core's "
        "drawn layout extracted with capacitance only, with the bias block and the coils as schematics.")
    lines += paragraph(
        "The driver runs at vdd_pa = 2.625 V and -40 C, at 2.44 GHz, from a 50 ohm source. Its "
        "available power is the input power at P1dB into 50 ohm plus 3 dB, "
        f"{float(levels['pin_hi']):.2f} dBm in the high range and {float(levels['pin_lo']):.2f} dBm in the "
        "low range, taken from pout_hi and pout_lo at ff_cold, 2.44 GHz on the same extracted core. "
        "The four loads have a reflection magnitude of 1/3 and are taken one after the other in one "
        f"transient for each range, the capacitive one first from the operating point, {levels['settle'].rstrip('n')} ns "
        f"for it and {levels['dwell'].rstrip('n')} ns for each load after it. Each figure is the worst voltage between two terminals "
        "over the last four periods at a load.")

    lines += ["1. Worst figures against the ratings", "------------------------------------", ""]
    lines += paragraph(
        "The table gives the worst figure of each device class over both ranges and all four "
        "loads, with the kit's rating of that class. The ratings are the operating voltages over "
        f"which the kit's SPICE models are valid ({DOCS}). That documentation gives no "
        "drain-to-gate figure, so Vdg is compared with the gate figure Vgs. Each MIM figure is the "
        "largest voltage across the plates, of either sign, against the 5.0 V given for "
        "cap_mim_m3_1. The upper MIM of a drain-bank section faces the drain and the lower one the "
        "switch.")
    rows, near, over = [], [], []
    for name, group, pair, rating, source in CLASSES:
        value = figures[name]
        share = 100 * value / rating
        state = "over" if value > rating else "within 10%" if share >= 90 else "below"
        if state == "over":
            over.append(name)
        elif state == "within 10%":
            near.append(name)
        rows.append((group, pair, f"{value:.3f} V", where(loads, name), f"{rating:.2f} V",
                     f"{share:.0f} %", state))
    lines += table(("Device class", "Terminals", "Worst", "Where", "Rating", "Share", "State"), rows)
    lines += [""]
    for verdict in rows_judged:
        lines += paragraph(f"The sign-off command judged the row {verdict}. It calls the run one "
                           "on the schematic because the bias block and the coils are schematics.")
    citations = sorted({source.rsplit("section ", 1)[1] for *_, source in CLASSES})
    lines += paragraph(f"The ratings come from the sections {', '.join(citations[:-1])} and "
                       f"{citations[-1]} of the {DOCS}.")

    lines += ["2. Bank sections and the port", "-----------------------------", ""]
    lines += paragraph(
        "The table gives the lowest and highest bottom-plate voltage of each bank section over the "
        "four loads, and the largest voltage across each of its MIMs. The bottom plate is the "
        "switch's drain, whose junction to the substrate must never be forward-biased. A port "
        "section has one MIM, given as the upper one.")
    rows = []
    for band in RANGES:
        for section in ("db0", "db1", "db2", "pb0", "pb1"):
            found = [sections[(band, load, section)] for load in LOADS]
            lower = [f[5] for f in found if f[5] is not None]
            rows.append((RANGES[band], section, found[0][3], f"{min(f[0] for f in found):.3f} V",
                         f"{max(f[1] for f in found):.3f} V", f"{max(f[2] for f in found):.3f} V",
                         f"{max(f[4] for f in found):.3f} V", f"{max(lower):.3f} V" if lower else ""))
    lines += table(("Range", "Section", "State", "Lowest drain", "Highest drain", "Worst Vdg",
                    "Upper MIM", "Lower MIM"), rows)
    lines += [""] + paragraph(
        f"The lowest drain voltage of any switch is {figures['bank_drain_min_v']:.3f} V "
        f"({where(loads, 'bank_drain_min_v', lowest=True)}). The port reaches "
        f"{figures['port_peak_v']:.3f} V peak ({where(loads, 'port_peak_v')}).")

    lines += ["3. Figures at each load", "-----------------------", ""]
    lines += paragraph("The table gives the main figures at each range and load, and the drift of "
                       "the drain peak between the last two windows of four periods.")
    rows = []
    for band in RANGES:
        for load in LOADS:
            values = loads[(band, load)]
            off = f"{values['m2_off_vdg_v']:.3f}" if "m2_off_vdg_v" in values else ""
            rows.append((RANGES[band], LOADS[load], f"{values['m2_on_vds_v']:.3f}",
                         f"{values['m2_on_vdg_v']:.3f}", off, f"{values['m1_vds_v']:.3f}",
                         f"{values['bank_vdg_v']:.3f}", f"{values['port_peak_v']:.3f}",
                         f"{values['settle_drift_pct']:.2f}"))
    lines += table(("Range", "Load", "M2 on Vds", "M2 on Vdg", "M2 off Vdg", "M1 Vds",
                    "Bank Vdg", "Port", "Drift %"), rows)
    lines += ["", "Voltages are in V.", ""]

    lines += ["4. Capacitors at each load", "--------------------------", ""]
    lines += paragraph("The table gives the largest voltage across the plates of each MIM class at "
                       "each range and load.")
    columns = [("mim_db_on_upper_v", "Drain on, upper"), ("mim_db_on_lower_v", "Drain on, lower"),
               ("mim_db_off_upper_v", "Drain off, upper"), ("mim_pb_v", "Port"),
               ("mim_cblk_v", "Cblk"), ("mim_cc_v", "Cc"), ("mim_cg_v", "Cg"), ("mim_cin_v", "Cin")]
    rows = []
    for band in RANGES:
        for load in LOADS:
            values = loads[(band, load)]
            rows.append((RANGES[band], LOADS[load],
                         *(f"{values[name]:.3f}" if name in values else "" for name, _ in columns)))
    lines += table(("Range", "Load", *(title for _, title in columns)), rows)
    lines += ["", "Voltages are in V."]

    if p1db:
        command_p1db, cpu_p1db, found = p1db
        lines += ["", "5. Drain-bank MIMs at P1dB into 50 ohm", "--------------------------------------", ""]
        lines += paragraph(
            "The table gives the largest voltage across any drain-bank MIM at the first level of the "
            "P1dB sweep beyond 1 dB of compression, into 50 ohm at ff_cold, at the band edges and the "
            f"band centre (``{command_p1db}``, {cpu_p1db / 60:.1f} CPU-minutes, the same extracted core "
            "with the sequencer's codes). The drain's peak is taken at the same level.")
        rows = []
        for band in RANGES:
            for edge in EDGES:
                p1db_dbm, mim, drain = found[(band, edge)]
                rows.append((RANGES[band], edge.replace("G", " GHz"), f"{p1db_dbm:.2f} dBm",
                             f"{drain:.3f} V", f"{mim:.3f} V", f"{100 * mim / 5.0:.0f} %"))
        lines += table(("Range", "Frequency", "P1dB", "Drain peak", "Worst MIM", "Share of 5.0 V"), rows)
    return "\n".join(lines) + "\n", near, over


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default="doc/stress.rst")
    parser.add_argument("--out", default="build/records/stress")
    parser.add_argument("--log", help="read this run log instead of running the bench")
    parser.add_argument("--p1db-logs", nargs="*", help="read these pout run logs instead of running the sweeps")
    args = parser.parse_args()

    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    if args.log:
        command, cpu, log, rows = f"run log {args.log}", 0.0, Path(args.log).read_text(), []
    else:
        command, cpu, log, rows = run(args.out)
    figures, loads, sections = parse(log)
    if args.p1db_logs is not None:
        command_p1db, cpu_p1db = "run logs " + " ".join(args.p1db_logs), 0.0
        logs = {path: Path(path).read_text() for path in args.p1db_logs}
    else:
        command_p1db, cpu_p1db, logs = run_p1db(args.out + "_p1db")
    p1db = (command_p1db, cpu_p1db, parse_p1db(logs))
    text, near, over = record(command, cpu, figures, loads, sections, started, rows, p1db)
    Path(ROOT, args.record).write_text(text)
    print(f"wrote {args.record}: within 10% of rating {near or 'none'}, over {over or 'none'}")


if __name__ == "__main__":
    main()
