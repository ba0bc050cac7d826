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

The table gives the figures of the clean-clone CI run of commit 5616642 (`.ci/run`,
which runs `signoff run` whole on `signoff/stolvo.toml`), on an 8-core machine
shared with three `make lane-long` runs and one `make wire2x` run at lower
priority (load average 8.3 to 19.1). Lane figures come from the schematic: the
transistor lane of each corner, on the codes that the logic trained on the link
model of the same corner, with both neighbours switching at the offset where the
model's eye is smallest. Each slicer's eye is taken over every bit it decides
from the first PRBS9 bit at the pad, and the 144 compared bits hold PRBS9's run
of nine ones and its run of eight zeros. The estimate at 1e-15 and the training
time come from the model and the logic. The slicer clock spacing with mismatch
comes from the offset bench, with delvtrand on every FinFET of clock_rx,
clock_spine and its 16 load stages, delay_trim at code 40, clock_buf and the
slicers, 32 seeds a corner, each path driven by the replayed far end of the clock line. A
short transient proves no low error rate.

| Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|
| Trained codes (trim, ref A, ref B, slip) | 59, 22, 22, 6 | 25, 24, 23, 6 | 43, 22, 22, 6 | 21, 28, 28, 5 |  |
| Training time, µs (model and logic) | 6.239 | 6.338 | 6.347 | 6.401 | at most 10 |
| Eye at 1e-15, UI (model, 2 mV and 0.5 ps rms) | 0.5795 | 0.3205 | 0.3802 | 0.6511 | at least 0.15 at ss and ss_cold |
| Aggressor phase at the far end, ps (model's worst) | -15.33 | 12.98 | -3.87 | -12.63 |  |
| Bits compared | 144 | 144 | 144 | 144 | at least 128 |
| Bit errors (TX, RX) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 |
| Runs of ones and zeros in the compared bits | 9, 8 | 9, 8 | 9, 8 | 9, 8 |  |
| Decisions behind the eye, slicer A and B | 92, 91 | 92, 91 | 92, 91 | 92, 92 |  |
| Eye height, worse slicer, mV | 305.88 | 171.69 | 179.93 | 444.05 | at least 120 at ss and ss_cold |
| Eye width at the slicer's reference, UI | 0.754 | 0.598 | 0.676 | 0.795 | at least 0.55 at ss and ss_cold |
| Model against schematic, height and width, % | 0.6, 2.2 | 8.2, 5.3 | 6.4, 5.9 | 0.1, 3.3 | at most 20 |
| Energy, pJ/bit | 0.3167 | 0.2204 | 0.2272 | 0.3011 | at most 0.5 at tt (0.3 stretch) |
| Energy of TX, RX, TX clock, RX clock, pJ/bit | 0.0464, 0.2425, 0.0045, 0.0233 | 0.0403, 0.1559, 0.0034, 0.0209 | 0.0389, 0.1662, 0.0033, 0.0187 | 0.0512, 0.2163, 0.0056, 0.0280 |  |
| Clock path from ck8 to ckp at the trained code, ps | 247.17 | 281.07 | 273.65 | 174.34 |  |
| Its drift per 10 mV of the RX die's supply, ps | -3.230 | -2.924 | -3.278 | -1.238 |  |
| Slicer clock spacing at the trained code, ps | 60.62 | 60.36 | 60.39 | 60.81 |  |
| Slicer clock spacing with mismatch, worst off one UI, ps | 1.23789 | -1.41716 | 1.41395 | -1.74247 | within 2 |
| Shared part of the spacing, worst, ps | -0.309805 | -0.490656 | 0.395115 | -0.233226 | within about 0.6 (plan) |
| Trim: largest step, range, ps | 1.232, 70.900 | 1.457, 90.319 | 1.221, 74.324 | 1.202, 62.669 | step at most 3 at ss and ss_cold, range at least 38 at ff |
| Worst slicer offset after reference training, 32 seeds, mV | 11.3012 | 12.292 | 11.9254 | 10.2527 | at most 15 |
| CPU s: lane (block runs, deck), blocks, offset, trim | 1585.8 (556.6, 1010.2), 666.7, 616.513, 258.9 | 1434.0 (584.7, 839.0), 690.5, 573.416, 227.2 | 1483.4 (564.2, 897.9), 664.2, 592.017, 243.1 | 1978.9 (654.6, 1314.9), 794.7, 651.598, 278.0 |  |
| Lane time points, Newton iterations | 6518, 30658 | 6107, 25227 | 6273, 27649 | 7444, 39991 |  |

The run ended `SIGNOFF OPEN` after 44 minutes and 249 CPU-minutes (14,837 s
user and 81 s system), with every failure on the pending list: the four rows
of the logic's flow, which is not built yet. The three planted faults were
caught. Every other row is met at every corner, and the stretch figure of
energy is missed (below).
A second clean-clone CI run, of commit 73a10e1, which changed only documents
and the reasons in the pending list, printed the same figures and the same
verdict in 46 minutes and 265 CPU-minutes (15,808 s user and 87 s system) on a
machine it had to itself (load average up to 12 from its own jobs). Its lanes
took 1487 to 2087 CPU s, the blocks bench 716 to 885 s, the offset bench 605 to
685 s and the trim bench 260 to 287 s a corner.

The slicer clocks meet one UI within 2 ps at every corner after the third
recorded attempt, which made delay_trim three times as wide and grew clock_rx
and the spine to match (failure note on the high time of the forwarded clock).
That width costs energy: 0.3167 pJ/bit at tt, where the first attempt's cells
took 0.1134. The energy row of 0.5 pJ/bit holds, and the stretch figure of
0.3 pJ/bit, which gates nothing, is missed. The CPU of the blocks, lane,
offset and trim benches and of the whole run is over the plan's budgets. Those
stay listed in `signoff/pending` with their figures, as does every part not
yet built (the flow of the logic, the full width and lane repair).

`make wire2x` and `make lane-long` are recorded in the datasheet (Margins at
nominal and doubled wire loads, Long PRBS9 runs). With every wire load doubled
every binding row is met at every corner, and the stretch figure of energy is
missed as at the nominal loads. Over the 1024 bits of the long runs slicer A's
eye at ss is 0.507 UI wide, and 0.494 UI with doubled wire loads, below the
0.55 UI of the eye width row that the 144-bit lanes meet. The model on the same
bits shows the miss too. It is listed in `signoff/pending`, and the margin has
not yet been restored in the circuits.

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
