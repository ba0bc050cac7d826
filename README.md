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

The table gives the figures of the clean-clone CI run of commit 78810fe (`.ci/run`,
which runs `signoff run` whole on `signoff/stolvo.toml`), on an 8-core machine
shared with four `make lane-long` runs and one `make wire2x` run at lower
priority (load average up to 31). Lane figures come from the schematic: the
transistor lane of each corner, on the codes that the logic trained on the link
model of the same corner, with both neighbours switching at the offset where the
model's eye is smallest. Each slicer's eye is taken over every bit it decides
from the first PRBS9 bit at the pad, and the 144 compared bits hold PRBS9's run
of nine ones and its run of eight zeros. The estimate at 1e-15 and the training
time come from the model and the logic. The shared part of the slicer clock
spacing comes from the offset bench, with delvtrand on every FinFET of clock_rx,
clock_spine and its 16 load stages, delay_trim at code 40, clock_buf and the
slicers, 32 seeds a corner, each path driven by the replayed far end of the clock line. A
short transient proves no low error rate.

| Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|
| Trained codes (trim, ref A, ref B, slip) | 18, 24, 24, 7 | 47, 22, 22, 6 | 64, 21, 21, 6 | 29, 30, 30, 5 |  |
| Training time, µs (model and logic) | 6.302 | 6.341 | 6.189 | 6.495 | at most 10 |
| Eye at 1e-15, UI (model, 2 mV and 0.5 ps rms) | 0.5730 | 0.3609 | 0.4343 | 0.6256 | at least 0.15 at ss and ss_cold |
| Aggressor phase at the far end, ps (model's worst) | -12.63 | -18.55 | -15.67 | -9.12 |  |
| Bits compared | 144 | 144 | 144 | 144 | at least 128 |
| Bit errors (TX, RX) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 |
| Runs of ones and zeros in the compared bits | 9, 8 | 9, 8 | 9, 8 | 9, 8 |  |
| Decisions behind the eye, slicer A and B | 91, 91 | 92, 91 | 92, 91 | 92, 92 |  |
| Eye height, worse slicer, mV | 349.17 | 208.58 | 206.73 | 459.69 | at least 120 at ss and ss_cold |
| Eye width at the slicer's reference, UI | 0.770 | 0.633 | 0.686 | 0.791 | at least 0.55 at ss and ss_cold |
| Model against schematic, height and width, % | 1.7, 4.0 | 5.5, 1.3 | 4.1, 2.5 | 4.2, 2.5 | at most 20 |
| Energy, pJ/bit | 0.2470 | 0.2568 | 0.2573 | 0.3241 | at most 0.5 at tt (0.3 stretch) |
| Energy of TX, RX, TX clock, RX clock, pJ/bit | 0.0496, 0.1693, 0.0050, 0.0231 | 0.0437, 0.1885, 0.0038, 0.0207 | 0.0419, 0.1931, 0.0037, 0.0186 | 0.0550, 0.2350, 0.0063, 0.0278 |  |
| Clock path from ck8 to ckp at the trained code, ps | 210.55 | 306.17 | 294.65 | 179.91 |  |
| Its drift per 10 mV of the RX die's supply, ps | -1.671 | -3.764 | -4.122 | -1.177 |  |
| Slicer clock spacing at the trained code, ps | 61.19 | 60.53 | 60.52 | 61.40 |  |
| Slicer clock spacing with mismatch, worst off one UI, ps | not shown | not shown | not shown | not shown | within 2 (open) |
| Shared part of the spacing, worst, ps | 0.293523 | 0.413226 | -0.3826 | -0.364685 | within about 0.6 (plan) |
| Trim: largest step, range, ps | 1.232, 70.900 | 1.457, 90.319 | 1.221, 74.324 | 1.202, 62.669 | step at most 3 at ss and ss_cold, range at least 38 at ff |
| Worst slicer offset after reference training, 32 seeds, mV | 10.2374 | 13.7012 | 14.2451 | 8.89636 | at most 15 |
| CPU s: lane (block runs, deck), blocks, offset, trim | 1450.6 (483.7, 961.2), 541.2, 562.774, 276.9 | 1351.6 (539.6, 806.5), 569.9, 509.614, 258.9 | 1496.5 (506.7, 882.5), 556.3, 530.769, 269.4 | 1832.8 (572.9, 1254.1), 667.1, 594.268, 295.2 |  |
| Lane time points, Newton iterations | 6426, 30518 | 6070, 25406 | 6230, 27925 | 7357, 38659 |  |

The slicer clock spacing with mismatch is not shown by the offset bench, whose
spacing run reads long against the lane (offset notes, Results). The lane's
trim sweep gives the spacing at the trained code as 60.53 ps at ss and 60.52 ps
at ss_cold, and with mismatch at ss it falls more than 2 ps short of one UI (a
run outside CI, datasheet, Other rows). The row stays open as
`slicer_clock_spacing` in `signoff/pending`, although the sign-off's own check
of the offset bench's figure passes.

The run ended `SIGNOFF OPEN` (exit 0) after 44 minutes, with every
failure on the pending list: the four rows of the logic's flow, which is not
built yet. The three planted faults were caught. Every other row passed at
every corner (the slicer clock spacing only on the offset bench's figure, as
above), and so did the stretch figure of energy, 0.247 pJ/bit at tt. Its
total CPU time was not taken. The benches of the rows took 196 CPU-minutes
before the fault reruns, the unit tests and the build. A second clean-clone CI
run, of commit 660ee76, which changed only documents and the pending list,
printed the same figures and the same verdict in 51 minutes and 241
CPU-minutes (14,392 s user and 89 s system), on the same machine shared with
three `make lane-long` runs (load average 4 to 16). Its lanes took 1355 to
1855 CPU s, the blocks bench 554 to 692 s, the offset bench 584 to 658 s and
the trim bench 251 to 280 s a corner.

Two changes since the CI run of commit 5616642 moved these figures. The TX
data now passes four small inverters after the mux, which hold it back against
the forwarded clock, so training reaches code 18 at tt in place of 59 and the
trim's step loads cost 0.07 pJ/bit less (failure note on the energy per bit
after the spacing fix). The driver's follower and pull-down are 400 fins in
place of 320 and the predriver's last up PMOS 40 in place of 28, which restores
slicer A's eye width at ss over two PRBS9 periods (failure note on the eye
width at ss over two PRBS9 periods). The price is margin at the slow corners:
the trained codes rose there, the slicer offset at ss_cold is 14.25 mV against
the 15 mV row, and the supply rise that the trained lane tolerates at ss fell
from 22.8 to 15.8 mV (datasheet, Drift after training).

The logic's flow is now built (slice logic notes, Routed logic). The flow bench
on the inputs of commit 9d8fe75 routed the per-bit logic with 0 violations and
met setup by 0.0329 ns and hold by 0.0150 ns at ss and ff with a 5 % derate that
it read back as 5.000 %. It took 3,664 CPU s, over the plan's 30 CPU-minutes,
which stays open as `flow_cpu`. The kit's KLayout deck (`make flow-drc`, without
its latch-up rule) found 189 markers on that layout, of which 178 are the
design's own routing markers, open as `flow_drc`. Since that commit the lane
clocks its logic through the routed insertion delays (lane notes, Logic clocks),
so the lane figures above predate them.

The CPU of the blocks, lane, offset and trim benches and of the whole run is
over the plan's budgets. Those stay listed in `signoff/pending` with their
figures, as does every part not yet built (the full width and lane repair).

`make wire2x` and `make lane-long` are recorded in the datasheet (Margins at
nominal and doubled wire loads, Long PRBS9 runs). `make wire2x` was last run on
the cells of commit 116e29e, before the two changes above, and every binding
row was met there. It was started on the present cells and stopped before it
finished, so the doubled loads at every corner are not shown on them. Over the
1024 bits of the long runs on the present cells the narrowest eye is slicer A's
at ss with doubled wire loads, 0.607 UI against the 0.55 UI row, and every run
compared its bits with no error. On the former cells slicer A's eye at ss had
been 0.507 UI, and the driver and predriver were widened for it in the third
recorded attempt.

The plots are `doc/plots/channel_loss.png` (channel model), `doc/plots/eye_tt.png`
(schematic, the first lane at tt, before the spine), `doc/plots/eye_ss_wire2x.png`
(schematic, an ss lane with doubled wire loads before the spine),
`doc/plots/bathtub_ss.png`, `doc/plots/margin_scan.png` and
`doc/plots/training_ss.png` (model, block runs before the spine). They were not
redrawn on the present circuits.

## Commands

The project needs ngspice 45 with its Icarus co-simulation (`ivlng`), Icarus
Verilog, Yosys with `read_slang`, the ASAP7 kit under `$PDK_ROOT`, the stock
OpenROAD flow under `$FLOW_HOME` with `openroad` and `sta`, KLayout, Python 3.11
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
their corners), `make flow` (the logic's flow with its derated timing), `make
flow-drc` (the kit's KLayout deck on the routed GDS of `make flow`, with the
latch-up rule only when `LATCHUP=1`), `make flow-plot` (`doc/plots/layout.png`
from that GDS), `make channel` and `make plots`. The runs of `make wire2x`, `make
lane-long`, `make cases`, `make crossed`, `make txchain`, `make deser`, `make
flow-drc` and `make trim-jump` are not part of CI.
