Energy per bit above the stretch figure after the spacing fix
==============================================================

What failed
-----------

The stretch figure of energy asks for at most 0.3 pJ per bit at tt. The
clean-clone CI run of commit 5616642 gave 0.3167 pJ per bit (TX 0.0464, RX
0.2425, TX clock 0.0045 and RX clock 0.0233, the clock domains at one
sixteenth, schematic). The cells before the third spacing attempt took 0.1134
pJ per bit. The energy row of 0.5 pJ per bit held.

Cause
-----

We split the RX energy in a hand-built deck at tt with the cells of commit
a6acd3f (runs ``build/energy/base_cCODE``, schematic). It holds this bit's
``delay_trim``, ``clock_buf``, ``clkdiv_rx`` and both slicers, each on its own
supply, and ``delay_trim`` is split further onto four supplies: the pass gate
and split inverter, the two chains, the keepers and the output buffer with its
dummy. A copy of the spine's tap inverter, driven by an 8 GHz pulse with 12 ps
edges, gives the trim input the edge of the far tap. The slicers see PRBS7 at
16 Gb/s through 50 ohm and the pad capacitance, against a fixed reference, and
each code line is held by an ideal source. The energy is taken over 24 bits
(1.5 ns) after the first nanosecond, with one thread, ``uic`` and a 1 ps
maximum step. The step loads charge through the chains, so their energy shows
on the chain supply.

.. list-table:: Energy per bit at tt by block, hand-built deck (schematic)
   :header-rows: 1

   * - Code
     - Chains and step loads, fJ
     - Keepers, fJ
     - Split and output buffer, fJ
     - ``delay_trim``, fJ
     - ``clock_buf``, fJ
     - Slicers, fJ
     - ``clkdiv_rx``, fJ
   * - 0
     - 96.6
     - 19.3
     - 2.6
     - 118.4
     - 7.6
     - 2.9
     - 3.2
   * - 18
     - 120.3
     - 26.1
     - 2.6
     - 148.9
     - 7.6
     - 2.9
     - 3.2
   * - 21
     - 124.3
     - 27.2
     - 2.6
     - 154.0
     - 7.6
     - 2.9
     - 3.2
   * - 40
     - 150.7
     - 34.5
     - 2.6
     - 187.8
     - 7.6
     - 3.0
     - 3.2
   * - 59
     - 178.4
     - 41.9
     - 2.6
     - 222.9
     - 7.6
     - 2.9
     - 3.2
   * - 79
     - 208.3
     - 49.6
     - 2.6
     - 260.4
     - 7.6
     - 3.0
     - 3.2

At the trained code 59, ``delay_trim`` takes 223 of the 242.5 fJ per bit that
the lane drew from the RX supply. Code 40 gives 188 fJ, as the receive clock
decks found. The rest of the RX supply is small. ``clock_buf``, the slicers
and the divider take about 14 fJ together, and the deserialisers and the
ladder the remainder.

- The chains with every step open take 97 fJ per bit and their keepers 19 fJ.
- Every code adds about 1.8 fJ per bit, 1.4 fJ for the two gate capacitors
  that it connects and 0.4 fJ in the keepers, whose pairs fight for longer on
  the slower edges of a loaded node.
- Code 59 therefore costs 104 fJ per bit more than code 0. With the wider
  cells the trained code at tt had also risen from 52 to 59.

The code that training reaches at tt is thus the largest lever, ahead of the
keepers.

Attempt 1: data held back at the TX
-----------------------------------

The trim spans more than one UI at every corner, so the same sampling phase can
be reached on two neighbouring bits, and the code that training keeps depends
on where the data sits against the forwarded clock. At tt the eye centre lay
near code 62 and the eye of the bit before it near code 2, cut by the end of the
range, so the deskew kept the longer run at the top.

A fixed delay on the clock side would have to add about 40 ps at tt or remove
about 20 ps. Inside ``delay_trim`` a chain stage costs about as much energy per
picosecond as the step loads that it replaces. In ``clock_rx`` or the spine
the delay is cheap in energy but enters the shared part of the slicer clock
spacing, which must stay within about 0.6 ps and reached 0.49 ps at ss, and
removing stages there would undo the taper that keeps that part small. We
therefore held the data back instead, which moves every eye up the trim.

Four two-fin lvt inverters now sit in the TX top between the mux output and the
predriver. In a hand-built deck of these stages into the predriver
(decks ``build/datadelay/c4x2_CORNER.sp``, schematic) they delay the stream by 18.5 ps
at tt, 26.2 ps at ss, 24.0 ps at ss_cold and 14.1 ps at ff, with rising and
falling edges within 0.2 ps of each other. They follow the mux output because
the blocks bench finds the bit index there, and the mux output must change
within one UI of the phase edge that opened its window. At ss that takes up to
40 ps already, so the same delay inside ``mux4to1`` would have crossed into the
next window.

The blocks bench trained the logic on the model of each corner with these cells
(runs ``e1_blocks_CORNER`` at commit a4b3ba3, model on schematic block runs).
The codes moved at every corner, and training locked at every corner. The
before figures are those of the clean-clone CI runs of commits 5616642 and
6e55d34, which agree.

.. list-table:: Blocks bench, before and with the delayed data
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - trained trim code
     - 59 and 18
     - 25 and 48
     - 43 and 64
     - 21 and 28
   * - trained references A and B
     - 22, 22 and 22, 23
     - 24, 23 and 20, 21
     - 22, 22 and 21, 21
     - 28, 28 and 29, 28
   * - estimate at 1e-15, UI
     - 0.5795 and 0.5516
     - 0.3205 and 0.2752
     - 0.3802 and 0.3875
     - 0.6511 and 0.6154
   * - drift tolerated early and late, smaller of the two slicers, ps
     - 13.59, 20.75 and 22.71, 10.58
     - 6.68, 10.51 and 3.39, 13.02
     - 9.54, 12.12 and 6.58, 15.31
     - 27.37, 11.63 and 17.53, 19.57
   * - clock path drift per 10 mV of vdd_rx, ps
     - -3.230 and -1.657
     - -2.924 and -3.901
     - -3.278 and -4.122
     - -1.238 and -1.411
   * - vdd_rx rise and fall tolerated, mV
     - 42.1, 64.2 and 137.0, 63.9
     - 22.8, 36.0 and 8.7, 33.4
     - 29.1, 37.0 and 16.0, 37.1
     - 221.1, 93.9 and 124.2, 138.7
   * - training time, µs
     - 6.239 and 6.304
     - 6.338 and 6.294
     - 6.347 and 6.184
     - 6.401 and 6.498

At tt the eye of the bit before now lies at the bottom of the trim and is cut by
code 0, so the deskew keeps the middle of its run at code 18, about 6 ps late of
the eye centre. The other corners move up by 7 to 23 codes and stay inside the
range, ss_cold with 16 codes above its trained code and ff with its code near the
eye centre. The trim still covers one UI at every corner (62.7 ps at ff).

The cost falls at ss. The untracked delay of the trim grows with the code, so
the clock path now moves by 3.9 ps per 10 mV of vdd_rx at ss and 4.1 ps at
ss_cold, against 2.9 and 3.3 ps before, and at ss the deskew placed the sampling
instant 3.4 ps from the early edge of the 1e-15 eye. The model therefore
tolerates a rise of vdd_rx after training of 8.7 mV at ss, against 22.8 mV
before. No row holds this figure. At tt the drift per 10 mV halved.

The offset and trim benches hold neither the TX nor the data, so their
circuits did not change, and their runs at commit a4b3ba3 (``e1_off_CORNER``,
``e1_trim_CORNER``, schematic) repeat the CI figures to the last digit. The
offset bench trains the references on the stored corner data, which still come
from the former TX top, so we also ran its script by hand with ``--cases`` on
the corner data of the attempt's own blocks runs (``build/hand/e1_off_cases_CORNER``,
schematic, 32 seeds). The stored data come from the same blocks bench, so these
are the figures to expect of the row once the data are made again.

.. list-table:: Offset and trim benches with the delayed data
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - slicer clock spacing, worst off one UI, ps
     - +1.238
     - -1.417
     - +1.414
     - -1.742
   * - shared part of the spacing, worst, ps
     - -0.310
     - -0.491
     - +0.395
     - -0.233
   * - worst slicer offset after reference training, stored corner data, mV
     - 11.30
     - 12.29
     - 11.93
     - 10.25
   * - the same on the attempt's own corner data, hand run, mV
     - 9.01
     - 14.83
     - 13.94
     - 9.48
   * - trim, largest step, ps
     -
     - 1.457
     - 1.221
     -
   * - trim, range, ps
     -
     -
     -
     - 62.67

Every row holds, and the trim is monotonic at the three corners run. The slicer
offset at ss comes within 0.17 mV of the 15 mV row. Its worst seed trained
reference A two codes below the centre of the eye at trim code 48, where the
former data gave a residual of +1.9 mV at trim code 25, and slicer A of four more
seeds lies between -10 and -11 mV. The early sampling instant at ss is the
likely cause, since the reference sweep finds the clean run at that instant.
It was not traced further.

The lane bench ran at every corner with these cells (runs ``e1_lane_CORNER`` at
commit a4b3ba3, schematic, each on its own block runs and training). Energy is
in pJ per bit, with the clock domains at one sixteenth.

.. list-table:: Lane bench, before and with the delayed data
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - energy
     - 0.3167 and 0.2436
     - 0.2204 and 0.2548
     - 0.2272 and 0.2543
     - 0.3011 and 0.3178
   * - energy of TX, RX, TX clock, RX clock, now
     - 0.0464, 0.1693, 0.0045, 0.0234
     - 0.0404, 0.1901, 0.0034, 0.0209
     - 0.0391, 0.1931, 0.0033, 0.0187
     - 0.0515, 0.2327, 0.0056, 0.0280
   * - bit errors of 144
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - eye height, worse slicer, mV
     - 305.88 and 324.83
     - 171.69 and 163.32
     - 179.93 and 181.92
     - 444.05 and 433.99
   * - eye width at the slicer's reference, UI
     - 0.754 and 0.755
     - 0.598 and 0.620
     - 0.676 and 0.653
     - 0.795 and 0.786
   * - model against schematic, height and width, %
     - 0.9, 4.4
     - 10.7, 2.7
     - 5.5, 2.0
     - 2.0, 1.8

The stretch figure is met at tt with 0.2436 pJ per bit, 0.073 pJ per bit below
the CI run. The RX supply fell from 0.2425 to 0.1693 pJ per bit, as the
hand-built deck's drop from 222.9 to 148.9 fJ per bit between codes 59 and 18
predicts (run ``build/energy/base_c18``). The four inverters did not move the
TX energy at the fourth decimal. The codes rose at the other corners, so the
lane now takes more there, 0.255 pJ per bit at ss and ss_cold and 0.318 at ff,
where the energy rows do not apply. Every row of the lane holds at every
corner.

Fix
---

We keep the delayed data (commit a4b3ba3). The stretch figure is met at tt and
every row holds at every corner in the runs above. The price is margin at the
slow corners, where the codes rose.

The eye width fix that followed (failure note on the eye width at ss over two
PRBS9 periods) widened the driver's follower and pull-down to 400 fins and the
predriver's last up PMOS to 40 fins on top of the delayed data. With those
cells the stored corner data were made again (``make cases`` at commit
d922325, schematic block runs, codes trained by the logic on the model), and
the offset bench ran on them at every corner (clean-clone CI run of commit
78810fe, schematic, 32 seeds).

.. list-table:: With the delayed data and the 400-fin driver
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - trained trim code
     - 18
     - 47
     - 64
     - 29
   * - drift tolerated early and late, ps
     - 23.59, 10.91
     - 5.93, 14.65
     - 8.09, 17.08
     - 18.73, 19.27
   * - vdd_rx rise and fall tolerated, mV
     - 141.2, 65.3
     - 15.8, 38.9
     - 19.6, 41.4
     - 159.1, 163.6
   * - worst slicer offset after reference training, mV
     - 10.24
     - 13.70
     - 14.25
     - 8.90
   * - slicer clock spacing, worst off one UI, ps
     - +1.50
     - +1.75
     - +1.66
     - -1.38

Every row still holds, but the slicer offset at ss_cold lies 0.75 mV inside
its 15 mV row where it had 3.1 mV before, and at ss the model tolerates a rise
of vdd_rx of 15.8 mV after training against 22.8 mV before. At ss and ss_cold
training places the sampling instant nearer the early edge of the eye (5.9 and
8.1 ps of early drift tolerated against 14.7 and 17.1 ps late). The reference
sweep finds its clean run at that instant, which likely sets the larger
offsets. Centring the deskew at the high codes is the next repair, and it
was not attempted here.

No second energy attempt was made. The next lever is the keepers. With 6-fin
keeper pairs the hand-built deck gave 129.4 fJ per bit for ``delay_trim`` at
code 18, against 148.9 fJ, and a trim 8.7 ps shorter (run
``build/energy/keep6_c18``). They hold the chains together with half the
strength that the third spacing attempt relied on, so they would need the
offset bench at every corner.

Not run with these cells: ``make crossed`` and ``make txchain``, whose figures
end at the mux output and so leave out the four inverters. The lane,
``make wire2x`` and ``make lane-long`` results with them are in the datasheet.
