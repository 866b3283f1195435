#!/usr/bin/env python3
# ============================================================================
# scripts/model_rds.py       source and drain resistance held by the model
# ============================================================================

import argparse
import os
import re
import subprocess
import tempfile
from pathlib import Path

MODEL = "sky130_fd_pr__nfet_01v8"

DECK = """\
* one finger of {model} in triode, {variant}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {fets}
.include {kit}/corners/tt.spice
.temp 27
.param vgs = 1.8
Vg  g  0 {{vgs}}
Vd  d  0 {vds}
Vn  dn 0 {vds}
Xm  d  g 0 0 {model} W={w} L={l} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}
Xn  dn g 0 0 {model} W={w} L={l} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter} nrd=0 nrs=0
.control
set num_threads=1
foreach level {levels}
  alterparam vgs = $level
  reset
  op
  let r  = {vds}/(-i(vd))
  let rn = {vds}/(-i(vn))
  echo "vgs $level rds $&r nrd0 $&rn"
end
.endc
.end
"""

START = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
         "set ngbehavior=hsa\n")


def strip_rdsw(text):
    """The model library with rdsw zeroed inside the nfet_01v8 subcircuit only."""
    lines = text.splitlines(keepends=True)
    start = next(i for i, line in enumerate(lines) if line.startswith(f".subckt  {MODEL} ")
                 or line.startswith(f".subckt {MODEL} "))
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(f".ends {MODEL}")
               or (i > start and lines[i].startswith(".subckt")))
    count = 0
    for index in range(start, end):
        lines[index], found = re.subn(r"\brdsw = [-0-9.Ee+]+", "rdsw = 0", lines[index])
        count += found
    if count == 0:
        raise SystemExit(f"no rdsw found in {MODEL}")
    return "".join(lines), count


def run(folder, deck):
    path = Path(folder, "deck.sp")
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    found = re.findall(r"^vgs (\S+) rds (\S+) nrd0 (\S+)$", done.stdout, re.M)
    if done.returncode != 0 or not found:
        raise SystemExit(f"ngspice failed:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return {vgs: (float(rds), float(nrd0)) for vgs, rds, nrd0 in found}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vgs", nargs="+", default=["0.96", "1.8"])
    parser.add_argument("--vds", type=float, default=0.01)
    parser.add_argument("-w", type=float, default=2.0)
    parser.add_argument("-l", type=float, default=0.15)
    args = parser.parse_args()

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    fets = kit / "continuous" / "models_fet.spice"
    area, perimeter = 0.165 * args.w, args.w + 0.33
    common = dict(kit=kit, model=MODEL, vds=args.vds, w=args.w, l=args.l, area=area,
                  perimeter=perimeter, levels=" ".join(args.vgs))

    # scratch copy of the model, outside the project and the kit
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(START)
        text, count = strip_rdsw(fets.read_text())
        Path(folder, "models_fet_rdsw0.spice").write_text(text)
        kit_run = run(folder, DECK.format(variant="kit model", fets=fets, **common))
        zero_run = run(folder, DECK.format(variant="rdsw zero", fets=Path(folder, "models_fet_rdsw0.spice"),
                                           **common))

    print(f"{MODEL} W {args.w} L {args.l}, tt, 27 C, Vds {args.vds} V; rdsw zeroed in {count} bins")
    print(f"{'Vgs':>6s} {'kit ohm':>10s} {'rdsw=0':>10s} {'nrd=0':>10s} {'rdsw part':>10s} {'rsh*nrd':>10s}")
    for vgs in args.vgs:
        rds, nrd0 = kit_run[vgs]
        rds0, _ = zero_run[vgs]
        print(f"{vgs:>6s} {rds:10.1f} {rds0:10.1f} {nrd0:10.1f} {rds - rds0:10.1f} {rds - nrd0:10.1f}")


if __name__ == "__main__":
    main()
