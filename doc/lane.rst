Transistor lane
===============

The lane bench carries PRBS9 words from the TX logic through the whole transistor
slice, the pads and the 2 mm channel with both neighbours switching, and back to
the RX logic, at 16 Gb/s. It is the bench ``lane`` of ``signoff/stolvo.toml``,
run by ``python3 -m stolvo.lane`` at each corner, and ``make lane`` runs it at tt.

Deck
----

The deck is written for each corner from the sign-off header and the netlist of
the cells, the TX and RX tops in ``circuits/tops/`` and the channel library
``benches/channel_lines.sp``. Every block of the data path and the clock path is
its transistor subcircuit. The bench around the slice holds:

- the four quarter-rate phases and ck8, from 15 ps edges through a pair of kit
  inverters each,
- the divider reset, released at 1.19 ns while ``ck4_0`` is low,
- 20 uA into ``iref``,
- the trim and reference codes on kit tie cells,
- two aggressor lines, each with its own predriver and driver copy, driven by
  PRBS7 patterns of different seeds through kit inverters,
- the bytes of the TX logic on ``tx_d`` through kit inverter pairs, and kit
  inverters as the logic's load on ``rx_d``, ``rx_ck2`` and ``rx_ck1``.

The transient starts from power-up (``uic``), because the operating point does not
converge with the logic clocks in the loop. It runs for 27.5 ns with KLU and a
maximum step of 2.5 ps. Bits are compared from 8 ns, after the references have
settled at the slow corners and the first whole PRBS9 word has reached the RX
logic (earlier words still hold the zeros of the logic reset).

Logic
-----

The RTL runs in Icarus on either side of the transistor run. Before it,
``prbs9_gen`` and ``ser16to8`` run on clock edges at the times that the reset TX
divider gives (2 GHz rising edges from 1.25 ns), and each byte enters the deck
100 ps after its edge, inside the 0 to 150 ps launch window of ser8to4. After it,
the byte held on ``rx_d`` 10 ps before each rising edge of ``rx_ck2`` is read back
and ``des8to16`` runs on those bytes. The sent and received words are logged by
the wrappers in ``benches/logic/``.

The specification asks for the two stages to be co-simulated through d_cosim. In
ngspice 45 the XSPICE bridges into kit-cell gates stall the transient (see
``doc/failures/cosim_bridge_stall.rst``), so that item stays open.

Codes
-----

The training logic is not built yet. The lane uses trim code 40 and reference
codes 32 and 32, chosen by hand at tt and used unchanged at every corner, and it
prints them with their source.

Figures
-------

The comparison aligns the received bit stream on its first 32 bits, fails if no
alignment or more than one fits, and counts errors on every later bit. The eye is
taken at the slicer input at the rising edges of both slicer clocks, with the sent
bit of each sample found by aligning the slicer decisions to the sent stream.
Energy is the charge from ``vdd_tx`` and ``vdd_rx`` and a sixteenth of the charge
from ``vdd_clk`` after 8 ns, per bit at 16 Gb/s. The definitions are in
``doc/measurements.rst``.

Bring-up
--------

The lane was first written with every block replaced by a behavioural stand-in
(``benches/standin/blocks.sp``), so that the comparison, the logic and the deck
could be checked before the blocks existed. The stand-ins are built on XSPICE
gates and bridges, and that lane did not finish a nanosecond in 300 s of CPU
time, for the reason above. The stand-in TX chain alone was run and gave the right
serial order after one fix (``doc/failures/standin_stream_order.rst``). The
transistor blocks were then brought up on their own benches and put into the lane
together, so no block-by-block swap of the lane was recorded.
