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

The table gives the lane figures printed by `signoff run` on
`signoff/stolvo.toml` in a clean clone (CI), on 2026-12-19. Every lane figure
comes from the schematic (transistor lane, pre-layout), and the channel loss
from the channel model. The trim and reference codes (40, 32, 32) were chosen by
hand at tt and are used unchanged at every corner, because the training logic is
not built yet. A short transient proves no low error rate: each corner compares
272 bits.

| Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|
| Bits compared | 272 | no alignment | 272 | 272 | at least 128 |
| Bit errors | 0 | no alignment | 0 | 0 | 0 |
| Eye height at the slicer input, mV | 289.6 | -6.2 | 163.9 | 330.1 | at least 120 at ss and ss_cold |
| Eye width at the slicer input, UI | 0.867 | 0 | 0.722 | 0.931 | at least 0.55 at ss and ss_cold |
| Energy, pJ/bit | 0.0765 | 0.0649 | 0.0632 | 0.0869 | at most 0.5 at tt (0.3 stretch) |
| CPU seconds per simulated bit | 3.2 | 3.1 | 3.1 | 4.0 | |

The channel loss at 8 GHz is 2.4999 dB at tt (2.45 to 2.55 dB). At ss the
sampling edge lands at the end of the eye on the tt codes, so the comparison
cannot align there. With every wire load doubled (stretch rows) the tt and ss
lanes cannot align either, and the tt energy is 0.0824 pJ/bit. Those margins wait
for trained codes. Every row not yet met, and every part not yet built, is listed
with its reason in `signoff/pending`.

The plots are `doc/plots/channel_loss.png` (channel model) and
`doc/plots/eye_tt.png` (schematic, the lane at tt).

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
