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
                 [predriver]
 rf_in --||--+-- CS, Rf, load --+--||--[segment A]--+
         Cin                    +--||--[segment B]--+-- drain ---- dtune --+------------+-----------+
                                        ^   ^                             |            |           |
 iref --> [bias] -- vbn, vcas ----------+   |                       Lch 30 nH   [drain bank 3b]  Cblk 10 pF
                                            |                       to vdd_pa                      |
 clk, rst_n, tx_en, range_hi --> [ctrl] ----+                                                   Ls 5 nH
                                 bias_en, seg_en, dbank, pbank                                     |
                                                                          rf_out --+-- [port bank 2b]
```

The core (`ip/dievra_core.sp`) holds the pre-driver, both segments, the level
shifters, both banks and Cblk. The coils and the bias block sit outside it in
`ip/dievra_analog.sp`, and `ip/dievra.sp` adds the synthesized sequencer.

## Results

The table below gives every row of `signoff run signoff/dievra.toml` as run
on 2026-12-23 on this commit's circuits, with the typical corner and the worst
corner over tt, ss_hot, ss_cold and ff_cold (and 2.40, 2.44 and 2.48 GHz where
a row sets the frequency). Every figure comes from the schematic, since the
core is not drawn yet. The run ends SIGNOFF OPEN: the missed rows and the parts
not built yet stand in `signoff/pending`. The ten sequencer rows (seq_*), its
waits and codes on transistors, are met at every corner and are left out of
the table.

| Row | Limit | Typical (tt) | Worst | Where | Status |
|---|---|---|---|---|---|
| p1db_hi | ≥ 8 dBm | 9.648 | 7.626 | ss_hot freq=2.48G | missed |
| p1db_lo | ≥ 4 dBm | 4.353 | 1.302 | ss_hot freq=2.48G | missed |
| current_ratio | ≤ 0.55 | 0.5301 | 0.5301 | ff_cold | met |
| pae_hi | ≥ 10 % | 14.61 | 10.23 | ss_hot freq=2.48G | met |
| pdc_quiescent | ≤ 70 mW | 61.07 | 61.07 | tt | met |
| gain_hi | ≥ 12 dB | 25.56 | 23.86 | ss_hot | met |
| s11_hi | ≤ -10 dB | -20.06 | -11.19 | ss_hot | met |
| s11_lo | ≤ -10 dB | -23.62 | -13.07 | ss_hot | met |
| k_hi | ≥ 1 | 9.813 | 8.656 | ss_cold | met |
| delta_hi | ≤ 1 | 0.9485 | 0.9573 | ff_cold | met |
| k_lo | ≥ 1 | 32.89 | 30.26 | ff_cold | met |
| delta_lo | ≤ 1 | 0.9492 | 0.9585 | ff_cold | met |
| function_tt | ≥ 12 dB | 25.15 | 25.15 | tt | met |
| function | ≥ 12 dB | 25.15 | 23.33 | ss_hot | met |
| startup | ≥ 1 | 1 | 1 | tt | met |
| stability_idle | ≤ 1 mV | 0.0001133 | 0.0006912 | ss_hot | met |
| current_ratio_mismatch | ≤ 0.55 | 0.5326 | 0.5326 | tt sample 10 | met |
| gain_hi_mismatch | ≥ 12 dB | 25.37 | 25.37 | tt sample 4 | met |
| im3_hi | ≤ -30 dBc | | | | not built |
| model_p1db | ≤ 0.5 dB | | | | not built |
| model_gain | ≤ 0.5 dB | | | | not built |
| logic_bench | ≤ 0 | | | | not built |
| logic_reset | ≤ 0 | | | | not built |
| logic_setup | ≥ 0 ns | | | | not built |
| logic_hold | ≥ 0 ns | | | | not built |
| logic_route | ≤ 0 | | | | not built |
| p1db_hi_stretch | ≥ 10 dBm | 9.648 | 9.648 | tt freq=2.48G | missed (stretch) |
| im3_1mhz_stretch | ≤ -35 dBc | | | | not built |
| startup_lo | ≥ 1 | 1 | 1 | tt | met |
| stability_idle_lo | ≤ 1 mV | 1.283e-05 | 0.0001543 | ss_hot | met |
| function_lo | ≥ 12 dB | 19.15 | 16.17 | ss_hot | met |
| codes_hi | ≥ 1 | 1 | 1 | tt | met |
| codes_lo | ≥ 1 | 1 | 1 | tt | met |
| gain_agree_hi | ≤ 0.5 dB | 1.678e-06 | 4.808e-06 | ss_hot | met |
| gain_agree_lo | ≤ 0.5 dB | 0.002151 | 0.002151 | tt | met |
| cascode_node | ≤ 1.8 V | 1.089 | 1.16 | ff_cold freq=2.44G | met |
| choke_drop | ≤ 50 mV | 30.16 | 30.43 | ss_cold | met |
| predriver_match | ≤ -10 dB | -19.99 | -12.02 | ss_hot | met |
| bias_power | ≤ 1 mW | 0.4167 | 0.5823 | ff_cold | met |
| choke_rdc | ≤ 1.5 ohm | 1.5 | 1.5 | tt | met |
| loadline_room | ≥ 1 | 1 | 1 | tt | met |

The bank codes were set by the loadline search at tt (`bench/loadline.py`):
drain code 1 and port code 1 in the high range (R = 90 ohm), drain code 4 and
port code 2 in the low range (R = 150 ohm). These resistances sit below the
specification's 180 and 360 ohm because the Q 10 coils and the 0.55 current
bound leave no P1dB margin at those values, as the design review records. The
search over corners and band edges is recorded in `doc/loadline.rst`.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command, which judges every row of
  `signoff/dievra.toml` and its locked limits. Only a run whose last line is
  SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing
  item listed in `signoff/pending`.
- ngspice 45, Yosys with read_slang, GNU make and Python 3 with NumPy.
- The SKY130 PDK (sky130A) under `PDK_ROOT` (default `/opt/pdk`).
- pytest, which `.ci/run` installs.

## Commands

The main job builds the sequencer netlist, runs every bench at the typical
corner with `signoff sim` and prints the results table:

    make

The tests, as CI runs them on a clean clone (pytest, `signoff run` on
`signoff/dievra.toml`, then the pending list):

    .ci/run

The recorded sweeps are `make loadline` (bank-code search over corners and
band edges, written to `doc/loadline.rst`), `make sweep` (P1dB and PAE over
corners and band edges, `doc/sweep.rst`) and `make sparams` (S-parameters over
corners, `doc/sparams.rst`). Only `make loadline` has been run so far, so the
other two records do not exist yet. The targets `layout`, `pex` and `model`
are not built yet and stand in `signoff/pending`.
