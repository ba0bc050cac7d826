# Stolvo

Stolvo is one data bit of a single-ended die-to-die PHY for chiplets on a silicon
interposer. It carries 16 Gb/s over a 2 mm line with a forwarded 8 GHz clock, on
ASAP7 FinFETs at 0.7 V ± 5 % from 0 to 105 °C, as a pre-layout design. The
transmit half takes a 16-bit word at 1 GHz and the receive half returns it at
1 GHz. The line driver is an N-over-N stage, in which an NMOS source follower
replaces the PMOS pull-up, so the line swings from ground to about VDD less a
threshold with no second supply. The receiver is unterminated.

```
 TX die                                                       RX die
 word[15:0] 1 GHz                                             word[15:0] 1 GHz
   | ser16to8 (RTL, 2 GHz)                                      ^ des8to16 (RTL, 2 GHz, bit slip)
   v 8 x 2 Gb/s                                                 | 8 x 2 Gb/s
 ser8to4 (latches, 2 GHz I/Q) -> 4 x 4 Gb/s                   deser1to4 x2 (4 and 2 GHz)
   | retiming on the quarter-rate phases                        ^ 2 x 8 Gb/s
 mux4to1 -> 16 Gb/s                                           slicer A (rising)  slicer B (falling)
   | predriver -> driver_nn -> pad == 2 mm line == pad -------> rx pad ^ ref_ladder (iref)
                                     (two switching neighbours)
 ck8 -> predriver -> driver_nn -> pad == 2 mm line == pad -> clock_rx -> delay_trim -> clock_buf
                                     (shielded)                                       -> clkdiv_rx
```

The blocks, their ports and their timing are listed in `doc/blocks.rst`. Each
block is one hand-written SPICE subcircuit in `circuits/`, and the TX and RX tops
are in `circuits/tops/`. The logic is SystemVerilog in `rtl/`: the PRBS9 source,
the 16:8 and 8:16 stages, one PRBS9 checker for each slicer, the training
sequencer with its two loops and the register file, all under one top
(`stolvo_logic`). The Python package `stolvo/` holds the link model, the block
runs that feed it, the training harness, and the lane script with its
measurements.

A lane run starts with short transistor runs of the blocks at the corner, builds
the link model from them, trains the real logic on that model in Icarus (cocotb),
and then runs the whole transistor deck on the trained codes, with the 16:8 and
8:16 stages and the PRBS generator in one d_cosim instance inside the deck.

## Results

The table gives the figures printed by `signoff run` on `signoff/stolvo.toml` in a
clean clone through `.ci/run` on 2026-12-20, which ended SIGNOFF FAIL only on the
planted logic fault (below) and with every other failure on the pending list.
Lane figures come from the schematic (transistor lane, pre-layout, on the codes
that the logic trained on the model of the same corner), the 1e-15 estimate and
the training time from the model and the logic. A short transient proves no low
error rate: each corner compares 128 bits end to end at the trained slip.

| Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|
| Trained codes (trim, ref A, ref B, slip) | 62, 30, 29, 6 | 23, 24, 24, 6 | 37, 25, 25, 6 | 29, 36, 36, 5 | |
| Training time, us (model and logic) | 4.96 | 4.88 | 5.08 | 5.22 | at most 10 |
| Eye at 1e-15, UI (model estimate, 2 mV and 0.5 ps rms) | 0.398 | 0 | 0 | 0.695 | at least 0.15 at ss and ss_cold |
| Bits compared | 128 | 128 | 128 | 128 | at least 128 |
| Bit errors (TX, RX) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 |
| Eye height, worse slicer, mV | 322.9 | 197.3 | 211.4 | 388.0 | at least 120 at ss and ss_cold |
| Eye width at the slicer's reference, UI | 0.773 | 0.583 | 0.574 | 0.886 | at least 0.55 at ss and ss_cold |
| Model against schematic, height and width, % | 8.3, 0.9 | 1.1, 8.0 | 4.3, 5.8 | 1.5, 4.0 | at most 20 |
| Energy, pJ/bit | 0.1137 | 0.0872 | 0.0869 | 0.1173 | at most 0.5 at tt (0.3 stretch) |
| Clock path from ck8 to ckp at the trained code, ps | 251 | 283 | 277 | 168 | |
| Its drift per 10 mV of vdd_rx, ps | -3.0 | -2.3 | -3.0 | -1.3 | |
| Slicer clock spacing, ps | 63.06 | 63.06 | 62.75 | 62.85 | 62.5 within 2 |
| CPU seconds of the lane run (per simulated bit of the deck) | 1718 (4.7) | 1653 (4.5) | 1760 (4.4) | 2032 (5.9) | |

With every wire load doubled the tt lane compared 128 bits with no error, with an
eye of 324.8 mV and 0.709 UI and 0.1196 pJ/bit. At ss with doubled loads the
block run could not count the ck8 marker through the clock path at trim code 80,
so that lane and its stretch rows gave no figure. At ss and ss_cold the model's
peak-distortion worst case is closed, although the model's eye on the lane's own
bits agrees with the transistors within 10 percent (doc/model.rst). The logic
bench fails 4 of its cases for the same reason and for the offset cases
(doc/training.rst), so the planted checker fault, which needs a passing bench to
be caught, is listed too. The channel loss at 8 GHz is 2.4999 dB at tt (channel
model, 2.45 to 2.55 dB). Every row not yet met, and every part not yet built, is
listed with its reason in `signoff/pending`.

The plots are `doc/plots/channel_loss.png` (channel model), `doc/plots/eye_tt.png`
(schematic, the first lane at tt), `doc/plots/bathtub_ss.png` (model, block runs
at ss) and `doc/plots/training_ss.png` (model and logic, block runs at ss).

## Commands

The project needs ngspice 45 with its Icarus co-simulation (`ivlng`), Icarus
Verilog, Yosys with `read_slang`, the ASAP7 kit under `$PDK_ROOT`, Python 3.11
with numpy, scipy, matplotlib, pytest and cocotb 2.1, and `signoff`, the sign-off
tool of the project. `signoff` runs every bench at every corner and holds each
figure to the specification. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.

Run the transistor lane at the typical corner (block runs, training on the model,
then the lane deck, at nominal and doubled wire loads):

    make lane

Pass the tests (unit tests, then `signoff run` on `signoff/stolvo.toml`), which is
what CI runs through `.ci/run`:

    make test

Other targets are `make blocks` (block runs, model and training at tt), `make
logic` (the logic bench around the model), `make txchain` and `make deser` (the TX
chain and deserialiser benches at their corners), `make channel` and `make plots`.
