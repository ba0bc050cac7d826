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
   | predriver -> driver_nn -> pad == 2 mm line == pad -------> rx pad ^ ref_ladder (vdd_rx divider)
                                     (two switching neighbours)
 ck8 -> predriver -> driver_nn -> pad == 2 mm line == pad -> clock_rx -> clock_spine -> delay_trim -> clock_buf
                                     (shielded)          (one per slice)  (to 17 bits)   (one per bit) -> clkdiv_rx
```

The blocks, their ports and their timing are listed in `doc/blocks.rst`. Each
block is one hand-written SPICE subcircuit in `circuits/`, and the TX and RX tops
are in `circuits/tops/`. The logic is SystemVerilog in `rtl/`: the PRBS9 source,
the 16:8 and 8:16 stages, one PRBS9 checker for each slicer, the training
sequencer with its two loops and the register file, all under one top
(`stolvo_logic`). The Python package `stolvo/` holds the link model, the block
runs that feed it, the training harness, and the lane script with its
measurements.

The forwarded clock is received once for the slice's 16 data bits and the spare.
clock_rx restores it and clock_spine carries it to each bit's own delay_trim, so
the single-bit benches load the spine with the input stages of the other 16 trims
and put this bit at its far end. clock_rx and the spine sit on vdd_clk_rx and the
TX clock driver on vdd_clk_tx, both counted at one sixteenth in the energy.

A lane run starts with short transistor runs of the blocks at the corner, builds
the link model from them, trains the real logic on that model in Icarus (cocotb),
and then runs the whole transistor deck on the trained codes, with the 16:8 and
8:16 stages and the PRBS generator in one d_cosim instance inside the deck.

## Results

The table gives the figures printed by `signoff sim` on `signoff/stolvo.toml` in
sign-off runs of one bench at one corner, on the circuits with the divider ladder
and the wider clock_buf. The lanes at nominal wire loads ran on commit 5c3e3d5
(runs `new_lane_tt`, `new_lane_ss`, `new_lane_ss_cold` and `new_lane_ff`), the
lanes with doubled wire loads on commit cb14c44 (`new_lane2x_tt`, `new_lane2x_ss`
and `lane_wire2x`), the offset bench on commit fbf98fc (`final_offset_*`), and
the trim bench, which sweeps one code a clock period, on commit 48871ea
(`trim2_*`). Lane figures come from the
schematic (transistor lane, pre-layout, on the codes that the logic trained on the
model of the same corner), the 1e-15 estimate and the training time from the model
and the logic. The last column repeats the ss lane with every wire load doubled,
the slice's stand-in for a layout. A short transient proves no low error rate:
each corner compares 128 bits end to end at the trained slip.

| Figure | tt | ss | ss_cold | ff | ss, wires doubled | Limit |
|---|---|---|---|---|---|---|
| Trained codes (trim, ref A, ref B, slip) | 62, 23, 23, 6 | 27, 23, 23, 6 | 39, 21, 22, 6 | 28, 27, 27, 5 | 13, 22, 22, 6 | |
| Training time, µs (model and logic) | 4.90 | 4.98 | 5.06 | 5.20 | 4.95 | at most 10 |
| Eye at 1e-15, UI (model estimate, 2 mV and 0.5 ps rms) | 0.576 | 0.324 | 0.368 | 0.668 | 0.313 | at least 0.15 at ss and ss_cold |
| Bits compared | 128 | 128 | 128 | 128 | 128 | at least 128 |
| Bit errors (TX, RX) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 |
| Eye height, worse slicer, mV | 301.7 | 183.0 | 189.3 | 386.9 | 160.5 | at least 120 at ss and ss_cold |
| Eye width at the slicer's reference, UI | 0.802 | 0.605 | 0.655 | 0.865 | 0.566 | at least 0.55 at ss and ss_cold |
| Model against schematic, height and width, % | 0.0, 5.9 | 2.7, 9.3 | 3.7, 8.5 | 0.4, 3.6 | 7.3, 16.0 | at most 20 |
| Energy, pJ/bit | 0.1168 | 0.0906 | 0.0894 | 0.1217 | 0.0969 | at most 0.5 at tt (0.3 stretch) |
| Clock path from ck8 to ckp at the trained code, ps | 246 | 280 | 271 | 165 | 294 | |
| Slicer clock spacing, ps | 63.05 | 62.55 | 62.95 | 62.96 | 63.25 | 62.5 within 2 |
| Trim: largest step, range, ps (monotonic at every corner) | 1.44, 82.6 | 2.04, 110.8 | 1.57, 92.3 | 1.33, 68.9 | | step at most 3 at ss and ss_cold, range at least 38 at ff |
| Worst slicer offset after reference training, 32 seeds, mV | 9.9 | 10.8 | 12.5 | 9.9 | | at most 15 |
| CPU seconds of the lane run (per simulated bit) | 1314 (3.7) | 1334 (3.6) | 1338 (3.7) | 1720 (5.0) | 1449 (4.1) | |

With every wire load doubled the tt lane compared 128 bits with no error (eye
314.7 mV and 0.780 UI, 0.1243 pJ/bit), and `make wire2x` gave no error at ss_cold
(179.8 mV, 0.643 UI) and ff (390.6 mV, 0.827 UI). The datasheet
(`doc/datasheet.rst`) gives every margin at nominal and doubled loads, per slicer,
and says which ones move by more than a tenth. The slicer offset row is now met at
every corner. The reference ladder is a divider of vdd_rx whose top tap sits at
0.68 of the supply, above every eye plus the largest slicer offset, and a
reference run cut by an end of the ladder is centred on the longer run of the two
slicers. With mismatch on every FinFET the offset bench keeps the two slicer
clocks within 1.4 ps of one UI (-1.07 to +1.38 ps over the four corners). The
OpenROAD flow of the logic is not built yet. The channel loss at 8 GHz is 2.500 dB
at tt (channel model, 2.45 to 2.55 dB, CI run of commit 1af078a), and the logic
bench (run `final_logic`) ends with no failure and no unknown output. Every row
not yet met, and every part not yet built, is listed with its reason in
`signoff/pending`. The CI run in a clean clone through `.ci/run` on commit
b7198fc, with these circuits, printed the same figures as the runs above and ended
SIGNOFF OPEN: only the four flow rows failed, all on the pending list, and the
three planted faults were caught. It took 37 minutes and 196 CPU-minutes on an
otherwise idle 8-core machine, within the 200 CPU-minutes that a 2-core CI machine
can give in its 120 minutes. The six lane runs took 132 CPU-minutes of that. The
same CI run on commit b5228d5, with other bench runs sharing the machine, took 43
minutes and 226 CPU-minutes, so the margin is not yet there and `ci_cpu` stays
listed.

The plots are `doc/plots/channel_loss.png` (channel model), `doc/plots/eye_tt.png`
(schematic, the first lane at tt, before the divider ladder and the wider
clock_buf), `doc/plots/eye_ss_wire2x.png` (schematic, the ss lane with doubled
wire loads of run `new_lane2x_ss`), `doc/plots/bathtub_ss.png` (model, block runs
at ss of run `new_lane_ss`), `doc/plots/margin_scan.png` (model, worst-case height
against phase at every corner, block runs of the four `new_lane_*` runs) and
`doc/plots/training_ss.png` (model and logic, block runs at ss of run
`new_lane_ss`).

## Commands

The project needs ngspice 45 with its Icarus co-simulation (`ivlng`), Icarus
Verilog, Yosys with `read_slang`, the ASAP7 kit under `$PDK_ROOT`, Python 3.11
with numpy, scipy, matplotlib, pytest and cocotb 2.1, and `signoff`, the sign-off
tool of the project. `signoff` runs every bench at every corner and holds each
figure to the specification. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.

Run the transistor lane at the typical corner (its own block runs, training on the
model, then the lane deck, at the nominal wire loads):

    make lane

Pass the tests (unit tests, then `signoff run` on `signoff/stolvo.toml`), which is
what CI runs through `.ci/run`:

    make test

Other targets are `make blocks` (block runs, model and training at tt), `make
logic` (the logic bench around the model), `make trim` and `make offset` (the trim
bench and the mismatch bench at every corner), `make trim-jump` (trim code jumps
at eight clock phases), `make wire2x` (the lane and the blocks bench with every
wire load doubled at all four corners), `make lane-long` (two whole PRBS9 periods
compared at ss, ss_cold and ss with doubled wire loads), `make cases` (the stored
corner data of `tests/cases` from the blocks bench, stamped with the digest of what
it depends on), `make crossed` (every block bench at the crossed corners, outside
CI), `make txchain` and `make deser` (the TX chain and deserialiser benches at
their corners), `make channel` and `make plots`. The runs of `make wire2x`, `make
lane-long`, `make cases`, `make crossed`, `make txchain`, `make deser` and `make
trim-jump` are not part of CI.
