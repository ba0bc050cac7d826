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

The table gives the figures of the clean-clone CI run of commit 72642fc (`.ci/run`,
which runs `signoff run` whole on `signoff/stolvo.toml`), on an 8-core machine that
three `make lane-long` runs shared at lower priority (load average 11 to 15). Lane
figures come from the schematic: the transistor lane of each corner, on the codes
that the logic trained on the link model of the same corner, with both neighbours
switching at the offset where the model's eye is smallest. Each slicer's eye is
taken over every bit it decides from the first PRBS9 bit at the pad, and the 144
compared bits hold PRBS9's run of nine ones and its run of eight zeros. The
estimate at 1e-15 and the training time come from the model and the logic. The
slicer clock spacing with mismatch comes from the offset bench, with delvtrand on
every FinFET of clock_rx, clock_spine and its 16 load stages, delay_trim at code 40
and clock_buf, 32 seeds a corner, each path driven by the replayed far end of the
clock line. A short transient proves no low error rate.

| Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|
| Trained codes (trim, ref A, ref B, slip) | 52, 24, 23, 6 | 17, 23, 23, 6 | 32, 21, 20, 6 | 20, 28, 27, 5 |  |
| Training time, µs (model and logic) | 5.062 | 4.962 | 5.065 | 5.083 | at most 10 |
| Eye at 1e-15, UI (model, 2 mV and 0.5 ps rms) | 0.5577 | 0.3205 | 0.3672 | 0.6539 | at least 0.15 at ss and ss_cold |
| Aggressor phase at the far end, ps (model's worst) | -15.33 | 9.07 | -15.59 | -12.38 |  |
| Bits compared | 144 | 144 | 144 | 144 | at least 128 |
| Bit errors (TX, RX) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 |
| Runs of ones and zeros in the compared bits | 9, 8 | 9, 8 | 9, 8 | 9, 8 |  |
| Decisions behind the eye, slicer A and B | 92, 91 | 92, 91 | 92, 91 | 92, 92 |  |
| Eye height, worse slicer, mV | 306.51 | 168.68 | 186.62 | 445.05 | at least 120 at ss and ss_cold |
| Eye width at the slicer's reference, UI | 0.721 | 0.625 | 0.653 | 0.825 | at least 0.55 at ss and ss_cold |
| Model against schematic, height and width, % | 0.4, 2.5 | 8.1, 2.5 | 4.3, 1.2 | 0.2, 4.6 | at most 20 |
| Energy, pJ/bit | 0.1134 | 0.0892 | 0.0883 | 0.1185 | at most 0.5 at tt (0.3 stretch) |
| Energy of TX, RX, TX clock, RX clock, pJ/bit | 0.0464, 0.0548, 0.0046, 0.0076 | 0.0403, 0.0383, 0.0035, 0.0072 | 0.0389, 0.0396, 0.0034, 0.0064 | 0.0512, 0.0530, 0.0057, 0.0087 |  |
| Clock path from ck8 to ckp at the trained code, ps | 248.36 | 279.79 | 273.23 | 173.16 |  |
| Its drift per 10 mV of the RX die's supply, ps | -3.155 | -2.873 | -3.456 | -1.328 |  |
| Slicer clock spacing at the trained code, ps | 60.90 | 60.25 | 60.32 | 61.15 |  |
| Slicer clock spacing with mismatch, worst off one UI, ps | 3.4526 | -4.95507 | 3.93557 | 2.73623 | within 2 |
| Trim: largest step, range, ps | 1.439, 82.813 | 2.061, 110.846 | 1.546, 92.518 | 1.176, 69.254 | step at most 3 at ss and ss_cold, range at least 38 at ff |
| Worst slicer offset after reference training, 32 seeds, mV | 17.9358 | 9.73046 | 12.0896 | 9.90384 | at most 15 |
| CPU s: lane (block runs, deck), blocks, offset, trim | 1584.2 (504.9, 1071.6), 666.3, 577.628, 299.0 | 1543.9 (539.0, 996.3), 707.5, 581.61, 277.2 | 1543.8 (498.5, 1016.7), 672.7, 611.664, 289.6 | 1936.7 (600.0, 1328.6), 762.1, 672.673, 308.1 |  |
| Lane time points, Newton iterations | 6123, 26922 | 6051, 24614 | 6062, 25125 | 6832, 35249 |  |

The slicer offset row is missed at tt: 17.94 mV on seed 32 (slicer A, offset
+56.5 mV) against 15 mV, on the corner data of the present clock path, where it
was met before (the failure note on the slicer offset after the spine gives the
likely cause). The planted fault without the series resistor was not caught
either, because under it the blocks bench's trim sweep stopped at ss with no edge
in one code's window (failure note on the blocks trim sweep). Neither is on the
pending list, so that CI run ended SIGNOFF FAIL after 44 minutes and 253
CPU-minutes.
The slicer clocks miss the plan's 2 ps of spacing under mismatch at every corner
after two recorded attempts, and the CPU of the blocks, lane, offset and trim
benches is over the plan's budgets. Those stay listed in `signoff/pending` with
their figures, as does every part not yet built (the flow of the logic, the full
width, lane repair, the records of `make wire2x` and `make lane-long` on the
present circuits).

The plots are `doc/plots/channel_loss.png` (channel model), `doc/plots/eye_tt.png`
(schematic, the first lane at tt, before the spine), `doc/plots/eye_ss_wire2x.png`
(schematic, an ss lane with doubled wire loads before the spine),
`doc/plots/bathtub_ss.png`, `doc/plots/margin_scan.png` and
`doc/plots/training_ss.png` (model, block runs before the spine). They were not
redrawn on the present circuits.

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
