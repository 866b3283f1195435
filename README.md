# Dievra

Dievra is a 2.4 GHz class-A transmit driver IP for a SKY130 low-power radio
transceiver. A resistive-feedback pre-driver at 1.8 V drives a cascode output
stage at 2.5 V, split into two gate-switched segments. A pi network with a
fixed series coil and two switched MIM banks presents a Cripps load in each of
two ranges, selected by the static pin `range_hi`. A small sequencer latches
the range and powers the stages up and down in order. The circuits are
hand-written SPICE on the SKY130 models in ngspice, and the sequencer is
synthesizable SystemVerilog.

## Block diagram

```
                 vdd 1.8 V
                     |
                 [predriver] <-- ipd, 2 x iref, from [bias]
 rf_in --||--+-- CS, Rf, load --+--||--[segment A]--+
         Cin                    +--||--[segment B]--+-- drain ---- dtune --+------------+-----------+
                                        ^   ^                             |            |           |
 iref --> [bias] -- vbn, vcas ----------+   |                        Lch 6 nH   [drain bank 3b]  Cblk 10 pF
                                            |                       to vdd_pa                      |
 clk, rst_n, tx_en, range_hi --> [ctrl] ----+                                                   Ls 5 nH
                                 bias_en, seg_en, dbank, pbank                                     |
                                                                          rf_out --+-- [port bank 2b]
```

The core (`ip/dievra_core.sp`) holds the pre-driver, both segments, the level
shifters, both banks and Cblk. The coils and the bias block sit outside it in
`ip/dievra_analog.sp`, and `ip/dievra.sp` adds the synthesized sequencer.

Both ranges run on the low-loss side of the pi network. The port bank holds
two trim sections (0.06 and 0.12 pF), so the port side stays near 0.2 pF and
the 5 nH series coil carries about the load current, and the drain sees 99 to
108 ohm at 0.8 to 1.1 dB of loss in the network. The drawn drain holds 0.75
pF of its own, so the choke is 6 nH, which takes up 0.71 pF, and the drain
bank trims in steps of 0.055 pF. `doc/network.rst` records the network bench
over tt and both cap corners.

## Results

The table below gives every row of `signoff run` on `signoff/dievra.toml`
and `signoff/core.toml`, with the typical corner and the worst corner over
tt, ss_hot, ss_cold and ff_cold (and 2.40, 2.44 and 2.48 GHz where a row sets
the frequency; tt is the worst over the band). The extracted columns of the
transistor rows come from the sign-off run of `.ci/run` on a clean clone of
commit e3e38fa (1845 s on 8 cores). The circuits and the layout have not
changed since. In that run every bench that instantiates the core runs its
drawn layout extracted with capacitance only (the bias block and coils stay
schematics, which is why signoff labels its rows "on the schematic"), and
`core_gain_hi` runs the core extracted with wire resistance. The schematic
columns come from one run of the P1dB benches on the schematic core
(`signoff sim signoff/dievra.toml pout_hi pout_lo --corner
tt,ss_hot,ss_cold,ff_cold`) at the codes then in use (drain code 3 in both
ranges), with each level restarted from the operating point and 40 ns of
settling, before the layout existed; the other rows were not run on the
schematic at these sizes. In that run `signoff/core.toml` ended
SIGNOFF PASS, and `signoff/dievra.toml` ended SIGNOFF OPEN: the missed row and
the open items stand in `signoff/pending`. The ten sequencer rows
(seq_*), its waits and codes on transistors, are met at every corner and are
left out of the table; `doc/datasheet.rst` lists them.

The model rows come from `make model` of 2026-12-23 17:48 UTC
(`doc/model.rst`): the model bench at every corner, which sweeps the
extracted core at 2.44 GHz in both ranges, fits the real-number model
(`model/dievra_model.sv`), runs it in Icarus Verilog and checks its IM3
against one two-tone transient of the extracted core. The logic rows come
from `signoff sim signoff/dievra.toml logic` and `flow` of 2026-12-23 16:48
UTC: the self-checking bench and reset test of the sequencer in Icarus, and
the sequencer through the stock OpenROAD flow on sky130hd at 32 MHz, timed at
ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate.

Four planted faults are listed in the configurations: the vbn pull-down on
the wrong enable (row quiescent_current), the pre-driver mirror drawn with one
finger of four (row im3_hi through the model's refit; -22.2 dBc at tt in a
trial run on a patched copy), the range latched while the driver is on (row
logic_bench) and segment B's drain via stack left out (LVS of the core).

| Row | Limit | Schematic tt | Schematic worst | Extracted tt | Extracted worst | Where | Status |
|---|---|---|---|---|---|---|---|
| p1db_hi | ≥ 8 dBm | 10.58 | 9.31 | 9.92 | 8.69 | ss_hot 2.48G | met |
| p1db_lo | ≥ 4 dBm | 5.46 | 4.08 | 5.52 | 3.61 | ss_hot 2.48G | missed |
| pae_hi | ≥ 10 % | 15.82 | 12.77 | 13.82 | 11.57 | ss_hot 2.48G | met |
| current_ratio | ≤ 0.55 | | | 0.5430 | 0.5431 | ff_cold | met |
| pdc_quiescent | ≤ 70 mW | | | 68.56 | 68.56 | tt | met |
| gain_hi | ≥ 12 dB | | | 25.20 | 24.21 | ss_hot | met |
| s11_hi | ≤ -10 dB | | | -16.22 | -11.32 | ss_hot | met |
| s11_lo | ≤ -10 dB | | | -17.52 | -12.07 | ss_hot | met |
| k_hi | ≥ 1 | | | 5.82 | 5.01 | ss_cold | met |
| delta_hi | ≤ 1 | | | 0.9445 | 0.9525 | ff_cold | met |
| k_lo | ≥ 1 | | | 8.42 | 7.56 | ss_cold | met |
| delta_lo | ≤ 1 | | | 0.9458 | 0.9541 | ff_cold | met |
| function_tt | ≥ 12 dB | | | 24.73 | 24.73 | tt | met |
| function | ≥ 12 dB | | | 24.73 | 23.57 | ss_hot | met |
| function_lo | ≥ 12 dB | | | 19.85 | 18.45 | ss_hot | met |
| startup, startup_lo | ≥ 1 | | | 1 | 1 | every corner | met |
| stability_idle | ≤ 1 mV | | | 1.0e-4 | 6.1e-4 | ss_hot | met |
| stability_idle_lo | ≤ 1 mV | | | 2.4e-5 | 2.3e-4 | ss_hot | met |
| gain_agree_hi | ≤ 0.5 dB | | | 3.8e-6 | 6.3e-6 | ss_hot | met |
| gain_agree_lo | ≤ 0.5 dB | | | 0.0034 | 0.0066 | ff_cold | met |
| codes_hi, codes_lo | ≥ 1 | | | 1 | 1 | every corner | met |
| current_ratio_mismatch | ≤ 0.55 | | | | 0.5458 | tt sample 6 | met |
| gain_hi_mismatch | ≥ 12 dB | | | | 25.03 | tt sample 6 | met |
| quiescent_current | ≥ 20 mA | | | 21.87 | 20.22 | ss_cold | met |
| quiescent_current_mismatch | ≥ 20 mA | | | | 20.68 | tt sample 6 | met |
| p1db_lo_mismatch | ≥ 4 dBm | | | | 5.38 | tt 2.48G sample 6 | met |
| cascode_node | ≤ 1.8 V | | | 1.14 | 1.22 | ff_cold | met |
| stress_off_m2_vdg | ≤ 5.5 V | | | | 5.39 | ff_cold, low range, 40 - j30 ohm | met |
| choke_drop | ≤ 50 mV | | | 32.8 | 34.6 | ff_cold | met |
| predriver_match | ≤ -10 dB | | | -21.7 | -13.9 | ff_cold | met |
| bias_power | ≤ 1 mW | | | 0.786 | 0.952 | ff_cold | met |
| knee_overdrive (schematic) | ≥ 0.5 V | 0.879 | 0.741 | | | ss_cold | met |
| knee_m1_saturation (schematic) | ≥ 0 V | 0.119 | 0.0087 | | | ss_hot | met |
| choke_rdc | ≤ 1.5 ohm | | | 1.5 | 1.5 | tt | met |
| loadline_room | ≥ 1 | | | 1 (schematic core) | 1 | tt | met |
| core_gain_hi (core.toml) | ≥ 12 dB | | | 22.00 | 20.25 | ss_hot | met |
| im3_hi (model) | ≤ -30 dBc | | | -39.27 | -36.35 | ss_hot | met |
| model_p1db (model) | ≤ 0.5 dB | | | 0.151 | 0.151 | tt | met |
| model_gain (model) | ≤ 0.5 dB | | | 7.0e-5 | 1.4e-4 | ss_cold | met |
| model_p1db_lo (model) | ≤ 0.5 dB | | | 0.114 | 0.126 | ff_cold | met |
| model_gain_lo (model) | ≤ 0.5 dB | | | 5.1e-5 | 7.2e-5 | ss_cold | met |
| im3_agree (model against extracted) | ≤ 3 dB | | | 0.84 | 2.37 | ss_cold | met |
| logic_bench, logic_reset (RTL) | 0 | | | 0, 0 | | no corners | met |
| logic_setup, logic_hold (routed) | ≥ 0 ns | | | 19.05, 0.158 | | slow and fast | met |
| logic_route (routed) | 0 | | | 0 | | | met |
| p1db_hi_stretch | ≥ 10 dBm | 10.58 | | 9.92 | | tt 2.48G | missed (stretch) |
| im3_1mhz_stretch (model) | ≤ -35 dBc | | | -39.60 | -36.61 | ss_hot | met (stretch) |

The knee rows come from the bias bench on the schematic blocks at each corner
(`signoff sim signoff/dievra.toml bias`, 2026-12-23 19:20 UTC): a copy of
segment A with its drain held at the 0.5 V knee carries twice its quiescent
current, and the bench prints M2's overdrive and M1's margin above its
saturation voltage there.

Every transistor row above sees the core extracted with capacitance only.
Scratch runs of the P1dB decks on the core extracted with wire resistance
(ss_hot, 2.48 GHz, KLU solver) give 7.42 dBm in the high range, below its
8 dBm row, and 2.16 dBm in the low range (design notes 3.13). Magic's netlist
adds every MOS terminal's contacts to the resistance that the kit's models
already hold, and with those contacts shorted by `scripts/short_contacts.py`
the same runs give 7.84 and 2.52 dBm (design notes 3.20). Both are open items
of `signoff/pending`.

The row stress_off_m2_vdg comes from the stress bench at ff_cold
(`doc/stress.rst`, made by `python3 scripts/stress_record.py`): into a 2:1 load
at four phases with the drive at P1dB plus 3 dB, the off segment's M2 in the
low range reaches 5.39 V from drain to gate against the 5.5 V rating of the
5 V device (design notes 3.21).

The loadline bench (row loadline_room) runs the schematic core; its search
over corners and band edges is recorded in `doc/loadline.rst`. One run on the
extracted core at tt, 2.44 GHz is recorded in `doc/loadline_drawn.rst`: the
high range's line does not close at drain code 0 unless the low range's port
section is on. On the extracted core the best codes lie lower, so the sequencer's codes were set by
the extracted core's worst-case P1dB: drain code 0 and port code 1 in the high
range, drain code 0 and port code 2 in the low range (design notes 3.6 and
3.10). The resistances sit below the specification's 180 and 360 ohm because
the Q 10 coils and the 0.55 current bound leave no P1dB margin at those values,
as the design review records.

The drawn core is 426.7 by 191.3 um (`doc/img/core_layout.png`, made by
`make layout-png`). It passes KLayout's and Magic's DRC and the netgen LVS in
`signoff/core.toml`.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command, which judges every row of
  `signoff/dievra.toml` and its locked limits. Only a run whose last line is
  SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing
  item listed in `signoff/pending`.
- ngspice 45, Yosys with read_slang, Icarus Verilog (iverilog and vvp), GNU
  make, Python 3 with NumPy and the klayout module, KLayout, Magic and netgen.
- OpenROAD and OpenROAD-flow-scripts under `FLOW_HOME` (default
  `/opt/orfs/flow`), for the sequencer's flow bench.
- The SKY130 PDK (sky130A) under `PDK_ROOT` (default `/opt/pdk`).
- pytest, NumPy and SciPy, which `.ci/run` installs, and matplotlib for
  `make plots` only (`python3 -m pip install matplotlib`), which CI does not
  run.

## Commands

The main job builds the sequencer netlist and the core's layout, runs every
bench at the typical corner with `signoff sim` and prints the results table:

    make

The tests, as CI runs them on a clean clone (pytest, `signoff run` on every
configuration in `signoff/`, then the pending list):

    .ci/run

`make layout` draws the core into build/layout, `make pex` extracts it into
build/extracted, and `make layout-png` renders the committed picture. The
recorded runs, each written by its generator and naming its command, are:

| Command | Record | Contents |
|---|---|---|
| `make network` | `doc/network.rst` | output network alone: resistance, loss and tuning code at tt, ss_hot and ff_cold |
| `make loadline` | `doc/loadline.rst` | code search on the intrinsic loadline, extracted core, tt and ss_hot at 2.44 and 2.48 GHz |
| `make model` | `doc/model.rst`, `model/params_CORNER.txt` | model fit and agreement at every corner, two-tone IM3 from -10 to +6 dBm a tone, pi/4-DQPSK and 8DPSK bursts |
| `python3 scripts/stress_record.py` | `doc/stress.rst` | stress bench at ff_cold into a 2:1 load at four phases |
| `make sweep` | `doc/sweep.rst` | P1dB and PAE over corners and band edges |
| `make sparams` | `doc/sparams.rst` | S-parameter figures over corners |
| `make crossings` | `doc/crossings.rst`, `doc/crossings_pout.rst` | block benches at the corner crossings that CI does not run |
| `python3 scripts/drive_split.py` | `doc/drive_split.rst` | P1dB at ss_hot with the real pre-driver and with a stiff copy |
| `make plots` | `doc/img/*.png` | the datasheet's curves, from bench runs at tt and ss_hot and the model's IM3 sweep |

`python3 scripts/path_resistance.py` prints the path resistances of the
core's "rc" netlist (`doc/layout_notes.rst`, section 3.2), and
`scripts/short_contacts.py` writes that netlist with the MOS terminal
contacts joined to their wiring, the own check that stands in for Magic's
double count (`signoff/pending`, item contact_resistance). The datasheet is
`doc/datasheet.rst`.
