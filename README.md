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
Each drain-bank section is two MIMs in series with a 22 kohm resistor on
the middle node (`ip/dievra_capsw_stack.sp`), so no MIM sees the drain's DC
level and its whole swing.

Both ranges run on the low-loss side of the pi network. The port bank holds
two trim sections (0.06 and 0.12 pF), so the port side stays near 0.2 pF and
the 5 nH series coil carries about the load current, and the drain sees 99 to
108 ohm at 0.8 to 1.1 dB of loss in the network. The drawn drain holds 0.75
pF of its own, so the choke is 6 nH, which takes up 0.71 pF, and the drain
bank trims in steps of 0.055 pF. `doc/network.rst` records the network bench
over tt and both cap corners.

## Results

The table below gives every row of `signoff run` on `signoff/dievra.toml`
and `signoff/core.toml` from `.ci/run` on a clean clone of commit ddf15e6,
with an empty HOME, which took 1654 s and 185.3 CPU-minutes (user plus sys)
on 8 cores, so a 2-core machine needs about 93 minutes for the same
work. Both configurations ended SIGNOFF PASS, pytest passed and all
four planted faults were caught. Typical is the tt corner (the worst of 2.40,
2.44 and 2.48 GHz where a row sets the frequency), and Worst is the worst over
tt, ss_hot, ss_cold and ff_cold and the band. Every bench that instantiates
the core runs its drawn layout extracted with capacitance only (the bias
block and coils stay schematics, which is why signoff labels such rows "on
the schematic"), and `core_gain_hi` runs the core extracted with wire
resistance. The model rows fit the real-number model to the extracted
core's sweep at each corner in the same run, and im3_agree compares the
committed model of `make model` (`doc/model.rst`) with a two-tone transient
of the extracted core. The logic rows are the sequencer's self-checking bench
and reset test in Icarus and the stock OpenROAD flow on sky130hd at 32 MHz,
timed at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate.

| Row | Limit | Typical | Worst | Where |
|---|---|---|---|---|
| p1db_hi | ≥ 8 dBm | 10.34 | 9.06 | ss_hot 2.48G |
| p1db_lo | ≥ 4 dBm | 7.26 | 5.76 | ss_hot 2.48G |
| pae_hi | ≥ 10 % | 15.31 | 12.63 | ss_hot 2.48G |
| current_ratio | ≤ 0.55  | 0.5430 | 0.5430 | ff_cold |
| pdc_quiescent | ≤ 70 mW | 68.58 | 68.58 | tt |
| gain_hi | ≥ 12 dB | 25.61 | 24.41 | ss_hot |
| s11_hi | ≤ -10 dB | -16.20 | -11.31 | ss_hot |
| s11_lo | ≤ -10 dB | -18.42 | -12.75 | ss_hot |
| k_hi | ≥ 1  | 7.50 | 6.82 | ss_cold |
| delta_hi | ≤ 1  | 0.9538 | 0.9608 | ff_cold |
| k_lo | ≥ 1  | 8.88 | 8.10 | ss_cold |
| delta_lo | ≤ 1  | 0.9521 | 0.9593 | ff_cold |
| function_tt | ≥ 12 dB | 25.27 | 25.27 | tt |
| function | ≥ 12 dB | 25.27 | 24.00 | ss_hot |
| function_lo | ≥ 12 dB | 20.83 | 19.51 | ss_hot |
| startup | ≥ 1  | 1.00 | 1.00 | tt |
| startup_lo | ≥ 1  | 1.00 | 1.00 | tt |
| stability_idle | ≤ 1 mV | 1.9e-05 | 1.2e-04 | ss_hot |
| stability_idle_lo | ≤ 1 mV | 4.7e-06 | 4.6e-05 | ss_hot |
| gain_agree_hi | ≤ 0.5 dB | 0.0830 | 0.2622 | ss_cold |
| gain_agree_lo | ≤ 0.5 dB | 0.0216 | 0.2254 | ss_hot |
| codes_hi | ≥ 1  | 1.00 | 1.00 | tt |
| codes_lo | ≥ 1  | 1.00 | 1.00 | tt |
| current_ratio_mismatch | ≤ 0.55  | 0.5430 | 0.5468 | tt sample 1 |
| gain_hi_mismatch | ≥ 12 dB | 25.61 | 25.46 | tt sample 3 |
| quiescent_current | ≥ 20 mA | 21.88 | 20.22 | ss_cold |
| quiescent_current_mismatch | ≥ 20 mA | 21.88 | 20.73 | tt sample 6 |
| p1db_lo_mismatch | ≥ 4 dBm | 7.26 | 7.07 | tt 2.48G sample 3 |
| cascode_node | ≤ 1.8 V | 1.17 | 1.24 | ff_cold 2.44G |
| choke_drop | ≤ 50 mV | 6.56 | 6.93 | ff_cold |
| predriver_match | ≤ -10 dB | -23.29 | -13.92 | ff_cold |
| bias_power | ≤ 1 mW | 0.7855 | 0.9523 | ff_cold |
| knee_overdrive | ≥ 0.5 V | 0.8787 | 0.7407 | ss_cold |
| knee_m1_saturation | ≥ 0 V | 0.1187 | 8.6e-03 | ss_hot |
| choke_rdc | ≤ 1.5 ohm | 0.3000 | 0.3000 | tt |
| loadline_room | ≥ 1  | 1.00 | 1.00 | tt |
| stress_off_m2_vdg | ≤ 5.5 V |  | 5.13 | ff_cold |
| core_gain_hi | ≥ 12 dB |  | 22.37 | ss_hot |
| im3_hi | ≤ -30 dBc | -39.71 | -37.23 | ss_hot |
| model_p1db | ≤ 0.5 dB | 0.1412 | 0.1563 | ss_cold |
| model_gain | ≤ 0.5 dB | 1.3e-04 | 2.2e-04 | ss_cold |
| model_p1db_lo | ≤ 0.5 dB | 0.1307 | 0.1896 | ss_hot |
| model_gain_lo | ≤ 0.5 dB | 1.2e-04 | 2.6e-04 | ss_cold |
| im3_agree | ≤ 3 dB | 1.01 | 2.36 | ss_cold |
| logic_bench | ≤ 0  | 0 | 0 | tt |
| logic_reset | ≤ 0  | 0 | 0 | tt |
| logic_setup | ≥ 0 ns | 18.93 | 18.93 | tt |
| logic_hold | ≥ 0 ns | 0.1568 | 0.1568 | tt |
| logic_route | ≤ 0  | 0 | 0 | tt |
| p1db_hi_stretch | ≥ 10 dBm | 10.34 | 10.34 | tt 2.48G |
| im3_1mhz_stretch | ≤ -35 dBc | -39.99 | -37.52 | ss_hot |

The high range keeps 1.06 dB and the low range 1.76 dB over their P1dB rows
at the worst corner, ss_hot at 2.48 GHz (figures of this run; see the table).
The planted faults are the vbn pull-down on the wrong enable (caught by
quiescent_current), the pre-driver mirror drawn with one finger of four
(im3_hi through the model's refit), the range latched while the driver is on
(logic_bench) and segment B's drain via stack left out (LVS of the core).

The knee rows hold a copy of segment A with its drain at the 0.5 V knee and
twice its quiescent current (bias bench, schematic blocks). The stress bench
at ff_cold measures every device and capacitor class into a 2:1 load at four
phases with the drive at P1dB plus 3 dB (`doc/stress.rst`, extracted core
with capacitance only). The off segment's M2 sees STRESS_VDG V from drain to
gate against the 5.5 V gate rating of the 5 V device (row
stress_off_m2_vdg), the only class within 10% of its rating. The worst MIM
is the upper one of a drain-bank section that is on, at 4.318 V against the
5.0 V of cap_mim_m3_1, and at P1dB into 50 ohm at ff_cold the drain-bank
MIMs reach at most 3.83 V over the band (record of 2026-12-24, made before
M1's fingers were grouped, design note 3.26).

Every transistor row of `signoff/dievra.toml` sees the core extracted with
capacitance only. The rows of `signoff/core.toml` whose names end in
`_wired` see the wired core: Magic's "rc" netlist with nrd=0 and nrs=0 on
every MOS, which `make pex` writes with `layout/wired_netlist.py`, so each
terminal's diffusion and contacts are counted once, from the drawn geometry
(`doc/layout_notes.rst`, section 3.1). P1dB and PAE are judged there at
ss_hot, 2.48 GHz, the worst corner and band edge of the capacitance-only
rows, the quiescent current at ss_cold and the current ratio at ff_cold.
In the run of the table the high range gives 8.24 dBm of P1dB and 10.60% PAE
there, 0.24 dB and 0.60 points over its rows, short of the 0.5 dB and 1.5
points aimed at (`signoff/pending`, item wired_margin), and the low range
gives 4.88 dBm, 0.88 dB over its row. The mirror's reference fingers are
drawn in the core beside M1 (design note 3.27), so they see the same source
wiring, and the high range's quiescent current reads 20.13 mA at ss_cold on
the wired core against 20 mA, with a current ratio of 0.5454 at ff_cold.
`doc/wired.rst` records
both ranges at every corner and band edge on the wired core (`make wired` at
commit 7e41398, sweeps at 6 ns a level, 24 runs and none failed): the least
P1dB and PAE are at ss_hot, 2.48 GHz in both ranges, 8.24 dBm and 10.60% in
the high range and 4.88 dBm in the low range.

The row loadline_room simulates the intrinsic loop at every drain code at
the sequencer's port code and reads where it closes. Its figure is the least
of the closure's distance from either end of the bank and two less its
distance from the sequencer's drain code, so it falls below 1 where the
closure reaches an end or lies two codes from the sequencer's.

The sequencer's codes are drain code 3 and port code 2 in the high range,
and drain code 3 and port code 1 in the low range. The loadline search on
the extracted core closes the intrinsic loop at drain code 4 at tt, 2.44 GHz
and at drain code 3 at ss_hot and at 2.48 GHz (`doc/loadline.rst`), and its
port code sits at the bank's ends, since both Cripps lines lie outside the
port bank's 98 to 108 ohm (design notes 3.19). The resistances sit below
the specification's 180 and 360 ohm because the Q 10 coils lose 3 dB or
more where the port capacitance takes the resistance up to those values, as
the design review records (section 7 of `doc/design_review.rst`).

The drawn core is 383.2 by 191.3 um (`doc/img/core_layout.png`, made by
`make layout-png`). It passes KLayout's and Magic's DRC and the netgen LVS in
`signoff/core.toml`.

The records `doc/sweep.rst`, `doc/sparams.rst` and `doc/drive_split.rst`
were made on the previous output network (30 nH choke, 5 nH coil, a 2.6 pF
port section) and have not been rerun on this one; the sign-off run above
covers the same rows at every corner and band edge.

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
build/extracted and writes the wired netlist into build/wired, and `make layout-png` renders the committed picture. The
recorded runs, each written by its generator and naming its command, are:

| Command | Record | Contents |
|---|---|---|
| `make network` | `doc/network.rst` | output network alone: resistance, loss and tuning code at tt, ss_hot and ff_cold |
| `make loadline` | `doc/loadline.rst` | code search on the intrinsic loadline, extracted core, tt and ss_hot at 2.44 and 2.48 GHz |
| `make model` | `doc/model.rst`, `model/params_CORNER.txt` | model fit and agreement at every corner, two-tone IM3 from -10 to +6 dBm a tone, pi/4-DQPSK and 8DPSK bursts |
| `python3 scripts/stress_record.py` | `doc/stress.rst` | stress bench at ff_cold into a 2:1 load at four phases, every device and capacitor class, and the drain-bank MIMs at P1dB into 50 ohm at each band edge |
| `make wired` | `doc/wired.rst` | P1dB and PAE of both ranges on the wired core at every corner and band edge |
| `make sweep` | `doc/sweep.rst` | P1dB and PAE over corners and band edges |
| `make sparams` | `doc/sparams.rst` | S-parameter figures over corners |
| `make crossings` | `doc/crossings.rst`, `doc/crossings_pout.rst` | block benches at the corner crossings that CI does not run |
| `python3 scripts/drive_split.py` | `doc/drive_split.rst` | P1dB at ss_hot with the real pre-driver and with a stiff copy |
| `make plots` | `doc/img/*.png` | the datasheet's curves, from bench runs at tt and ss_hot and the model's IM3 sweep |

`python3 scripts/path_resistance.py` prints the path resistances of the
core's "rc" netlist (`doc/layout_notes.rst`, section 3.2). `make pex` also
writes the wired netlist build/wired/dievra_core.spice, the own check that
stands in for Magic's double count of the MOS terminals (`signoff/pending`,
item contact_resistance), and `scripts/short_contacts.py` writes the earlier
bound with those contacts joined to their wiring. The datasheet is
`doc/datasheet.rst`.
