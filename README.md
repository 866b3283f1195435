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
and `signoff/core.toml` from `.ci/run` on a clean clone of commit b589849,
with the shared folder beside it (so the lock check ran and passed) and an
empty HOME, which took 1254 s and 121.5 CPU-minutes (user plus sys) on 8
cores, within CI's 30 minutes and 200 CPU-minutes. The 2-core time was not
measured; at the ratio of the last run held to two cores (89 minutes for
175.3 CPU-minutes) it would be about 62 minutes. Both configurations ended
SIGNOFF PASS, pytest passed and all five planted faults were caught. The
clean clone of 9a51c9a with nothing beside it gave the same figures in
1368 s and 130.9 CPU-minutes. Worst is the worst over tt, ss_hot, ss_cold
and ff_cold and the band where the row sets the frequency (pdc_quiescent is
judged at tt alone, as the specification states it, and its figure bounds no
other corner), Values the spread over the corners, band edges and mismatch
samples that the row judges, and Source the
netlist: extracted (the drawn layout extracted with capacitance only, with
the bias block and coils as schematics, which is why signoff labels such
rows "on the schematic"), wired (`signoff/core.toml`, the drawn layout with
wire resistance), schematic (a block bench on its own), model, RTL or
routed. The model rows fit the real-number model to the extracted core's
sweep at each corner in the same run, and im3_agree compares the committed
model of `make model` (`doc/model.rst`) with a two-tone transient of the
extracted core. The logic rows are the sequencer's self-checking bench and
reset test in Icarus and the stock OpenROAD flow on sky130hd at 32 MHz,
timed at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate. The table is
written by `python3 scripts/readme_table.py`, run in the clean clone after
`.ci/run`, from the two runs' `report.json`.
current_ratio, current_ratio_mismatch and current_ratio_wired are ratios of
the quiescent output-stage (choke) currents with no RF drive, and are not
held at P1dB.

| Row | Limit | Worst | Where | Values (count) | Source | Status |
|---|---|---|---|---|---|---|
| p1db_hi | at least 8 | 9.00136 dBm | ss_hot freq=2.48G | 9.0014 to 11.899 (12) | extracted | pass |
| p1db_lo | at least 4 | 5.66636 dBm | ss_hot freq=2.48G | 5.6664 to 8.6221 (12) | extracted | pass |
| current_ratio | at most 0.55 | 0.542974 | ff_cold | 0.54294 to 0.54297 (4) | extracted | pass |
| pae_hi | at least 10 | 12.4973 % | ss_hot freq=2.48G | 12.497 to 19.678 (12) | extracted | pass |
| pdc_quiescent | at most 70 | 68.5806 mW | tt only |  | extracted | pass |
| gain_hi | at least 12 | 24.4537 dB | ss_hot | 24.454 to 27.054 (4) | extracted | pass |
| s11_hi | at most -10 | -11.3906 dB | ss_hot | -24.109 to -11.391 (4) | extracted | pass |
| s11_lo | at most -10 | -12.8283 dB | ss_hot | -20.078 to -12.828 (4) | extracted | pass |
| k_hi | at least 1 | 6.89191 | ss_cold | 6.8919 to 8.2788 (4) | extracted | pass |
| delta_hi | at most 1 | 0.960806 | ff_cold | 0.9452 to 0.96081 (4) | extracted | pass |
| k_lo | at least 1 | 8.20672 | ss_cold | 8.2067 to 9.9496 (4) | extracted | pass |
| delta_lo | at most 1 | 0.959281 | ff_cold | 0.9433 to 0.95928 (4) | extracted | pass |
| function_tt | at least 12 | 25.3722 dB | tt |  | extracted | pass |
| function | at least 12 | 24.0255 dB | ss_hot | 24.026 to 26.427 (4) | extracted | pass |
| startup | at least 1 | 1 | tt | 1 to 1 (4) | extracted | pass |
| stability_idle | at most 1 | 0.000119783 mV | ss_hot | 1.2171e-06 to 0.00011978 (4) | extracted | pass |
| current_ratio_mismatch | at most 0.55 | 0.547168 | tt sample 6 | 0.53901 to 0.54717 (10) | extracted | pass |
| gain_hi_mismatch | at least 12 | 25.3832 dB | tt sample 10 | 25.383 to 25.791 (10) | extracted | pass |
| im3_hi | at most -30 | -37.1332 dBc | ss_hot | -42.548 to -37.133 (4) | model | pass |
| model_p1db | at most 0.5 | 0.177779 dB | tt | 0.12961 to 0.17778 (4) | model | pass |
| model_gain | at most 0.5 | 0.000420844 dB | ss_cold | 0.00021474 to 0.00042084 (4) | model | pass |
| logic_bench | at most 0 | 0 | tt |  | RTL | pass |
| logic_reset | at most 0 | 0 | tt |  | RTL | pass |
| logic_setup | at least 0 | 18.9317 ns | tt |  | routed | pass |
| logic_hold | at least 0 | 0.156755 ns | tt |  | routed | pass |
| logic_route | at most 0 | 0 | tt |  | routed | pass |
| startup_lo | at least 1 | 1 | tt | 1 to 1 (4) | extracted | pass |
| stability_idle_lo | at most 1 | 4.55494e-05 mV | ss_hot | 1.1787e-07 to 4.5549e-05 (4) | extracted | pass |
| function_lo | at least 12 | 19.4485 dB | ss_hot | 19.448 to 22.124 (4) | extracted | pass |
| codes_hi | at least 1 | 1 | tt | 1 to 1 (4) | extracted | pass |
| codes_lo | at least 1 | 1 | tt | 1 to 1 (4) | extracted | pass |
| gain_agree_hi | at most 0.5 | 0.2867 dB | ss_cold | 0.0018 to 0.2867 (4) | extracted | pass |
| gain_agree_lo | at most 0.5 | 0.3278 dB | ss_hot | 0.0541 to 0.3278 (4) | extracted | pass |
| cascode_node | at most 1.8 | 1.23685 V | ff_cold freq=2.44G | 1.0633 to 1.2369 (4) | extracted | pass |
| choke_drop | at most 50 | 6.93182 mV | ff_cold | 6.0673 to 6.9318 (4) | extracted | pass |
| predriver_match | at most -10 | -13.9205 dB | ff_cold | -23.293 to -13.921 (4) | schematic | pass |
| bias_power | at most 1 | 0.9523268 mW | ff_cold | 0.63236 to 0.95233 (4) | schematic | pass |
| choke_rdc | at most 1.5 | 0.3 ohm | tt | 0.3 to 0.3 (4) | schematic | pass |
| seq_bias_wait | at least 15.5, at most 16.5 | 15.99481 cycles | ff_cold | 15.995 to 15.997 (4) | schematic | pass |
| seq_segment_wait | at least 3.5, at most 4.5 | 4.002896 cycles | ff_cold | 4.0007 to 4.0029 (4) | schematic | pass |
| seq_ready_wait | at least 7.5, at most 8.5 | 8.003437 cycles | ss_cold | 8.002 to 8.0034 (4) | schematic | pass |
| seq_ready_wait_lo | at least 7.5, at most 8.5 | 8.00416 cycles | ss_cold | 8.0029 to 8.0042 (4) | schematic | pass |
| seq_codes_hi | at least 1 | 1 | tt | 1 to 1 (4) | schematic | pass |
| seq_port_hi | at least 1 | 1 | tt | 1 to 1 (4) | schematic | pass |
| seq_codes_lo | at least 1 | 1 | tt | 1 to 1 (4) | schematic | pass |
| seq_port_lo | at least 1 | 1 | tt | 1 to 1 (4) | schematic | pass |
| seq_range_lo | at least 1 | 1 | tt | 1 to 1 (4) | schematic | pass |
| seq_reset | at least 1 | 1 | tt | 1 to 1 (4) | schematic | pass |
| loadline_room | at least 1 | 1 | tt |  | extracted | pass |
| knee_overdrive | at least 0.5 | 0.7406989 V | ss_cold | 0.7407 to 0.91807 (4) | schematic | pass |
| knee_m1_saturation | at least 0 | 0.0086104 V | ss_hot | 0.0086104 to 0.22142 (4) | schematic | pass |
| quiescent_current | at least 20 | 20.2244 mA | ss_cold | 20.224 to 23.106 (4) | extracted | pass |
| quiescent_current_mismatch | at least 20 | 20.2599 mA | tt sample 10 | 20.26 to 24.11 (10) | extracted | pass |
| p1db_lo_mismatch | at least 4 | 6.73984 dBm | tt freq=2.48G sample 10 | 6.7398 to 7.6402 (10) | extracted | pass |
| model_p1db_lo | at most 0.5 | 0.265483 dB | ss_hot | 0.18342 to 0.26548 (4) | model | pass |
| model_gain_lo | at most 0.5 | 0.00055166 dB | ss_cold | 0.00020434 to 0.00055166 (4) | model | pass |
| im3_agree | at most 3 | 2.32977 dB | ss_cold | 0.56308 to 2.3298 (4) | model | pass |
| stress_off_m2_vdg | at most 5.5 | 5.11611 V | ff_cold |  | extracted | pass |
| core_gain_hi | at least 12 | 22.8435 dB | ss_hot | 22.843 to 25.626 (4) | wired | pass |
| p1db_hi_wired | at least 8 | 8.24476 dBm | ss_hot freq=2.48G |  | wired | pass |
| p1db_lo_wired | at least 4 | 4.88121 dBm | ss_hot freq=2.48G |  | wired | pass |
| pae_hi_wired | at least 10 | 10.6 % | ss_hot freq=2.48G |  | wired | pass |
| quiescent_current_wired | at least 20 | 20.125 mA | ss_cold |  | wired | pass |
| current_ratio_wired | at most 0.55 | 0.545381 | ff_cold |  | wired | pass |

The stretch rows, which signoff prints as notes, are met in the same run:
p1db_hi_stretch reads 10.27 dBm at tt, 2.48 GHz against 10 dBm, and
im3_1mhz_stretch -37.40 dBc at ss_hot against -35 dBc.

The high range keeps 1.00 dB and the low range 1.67 dB over their P1dB rows
at the worst corner, ss_hot at 2.48 GHz, on the core extracted with
capacitance only, and 0.24 dB and 0.88 dB on the wired core (figures of
this run; see the table).
The planted faults are the vbn pull-down on the wrong enable (caught by
quiescent_current), the pre-driver mirror drawn with one finger of four
(im3_hi through the model's refit), the range latched while the driver is on
(logic_bench), segment B's drain via stack left out (LVS of the core) and
the labels of the mirror reference's two pins swapped (LVS of the core).

The knee rows hold a copy of segment A with its drain at the 0.5 V knee and
twice its quiescent current (bias bench, schematic blocks). The stress bench
at ff_cold measures every device and capacitor class into a 2:1 load at four
phases with the drive at P1dB plus 3 dB (`doc/stress.rst`, extracted core
with capacitance only). The off segment's M2 sees 5.12 V from drain to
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
