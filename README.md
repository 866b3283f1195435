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

RESULTS_HERE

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
corners, `doc/sparams.rst`). The targets `layout`, `pex` and `model` are not
built yet and stand in `signoff/pending`.
