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
are in `circuits/tops/`. The logic is SystemVerilog in `rtl/`. The channel model,
the bench decks and the behavioural stand-ins used for bring-up are in
`benches/`. The Python package `stolvo/` holds the lane bench script, the
measurements, the channel functions and the PRBS reference.

## Results

The figures of every row, with the corner and the run that made them, are
written by `signoff run` to `build/signoff/stolvo/report.json` and printed at the
end of CI. The table below is filled from the last recorded run.

## Commands

The project needs ngspice 45 with its Icarus co-simulation (`ivlng`), Icarus
Verilog, Yosys with `read_slang`, the ASAP7 kit under `$PDK_ROOT`, Python 3.11
with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off tool of the
project. `signoff` runs every bench at every corner and holds each figure to the
specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failure is on the list in `signoff/pending`.

Run the transistor lane at the typical corner:

    make lane

Pass the tests (unit tests, then `signoff run` on `signoff/stolvo.toml`), which is
what CI runs through `.ci/run`:

    make test

Other targets are `make txchain` and `make deser` (the TX chain and deserialiser
benches at their corners), `make channel`, `make lane-standin` (the lane with
every block replaced by its behavioural stand-in) and `make plots`.
