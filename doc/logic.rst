Lane logic
==========

The lane logic moves 16-bit words at 1 GHz to and from the 8-bit, 2 GHz
interface of the transistor lane. On the transmit side ``prbs9_gen`` gives a
PRBS9 word every ``tx_ck1`` cycle and ``ser16to8`` sends it as two bytes on
``tx_d``. On the receive side ``des8to16`` gathers the bytes of ``rx_d`` and
returns 16 consecutive bits starting at a chosen bit slip. All three modules
are synthesisable SystemVerilog in ``rtl/`` with ``timescale 1ps/1ps``.

Bit order
---------

Bit 0 of a word is the first bit in time, and so is bit 0 of a byte. A word
goes out as ``word[7:0]`` and then ``word[15:8]``, and ``rx_d[0]`` is the
earliest bit of a received byte.

PRBS9 generator
---------------

The generator follows the transition matrix method of "A Comprehensive Design
Approach for a MZM Based PAM-4 Silicon Photonic Transmitter" (Zhu, Saxena,
Wu), Section III. The serial register for x^9 + x^5 + 1 has stage 1 fed with
stage 5 plus stage 9, and stage 9 is the output. With T its transition
matrix, the state advances by T^16 every word, and word bit i is the last row
of T^i applied to the state. The rows are computed by constant functions
inside ``prbs9_gen``, so no table is generated. Reset loads stage 9 with 1 and
the other stages with 0, and the first words are 0x4201, 0x390C and 0xB0D5.
The words are combinational in the state flops and are therefore known while
reset is asserted.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - ``clk``
     - in
     - 1
     - word clock, 1 GHz
   * - ``rst``
     - in
     - 1
     - synchronous reset, active high
   * - ``word``
     - out
     - 16
     - next 16 PRBS9 bits

16:8 serializer
---------------

``ser16to8`` holds the user word in a register clocked by ``ck1`` and sends
its two halves on ``ck2``. A phase flop samples ``ck1`` on every rising edge
of ``ck2``. Because the TX divider toggles ``ck1`` on the rising edge of
``ck2``, the flop reads high exactly at the edges where ``ck1`` falls, and at
the next edge the low half is loaded. That edge is half a word period away
from both updates of the word register. The phase flop is set by reset, so
the first byte after reset is zero and no word is taken at an edge where the
word register changes. ``ck1`` must lag ``ck2``, as it does from the divider.
Bytes are launched on the rising edge of ``ck2``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - ``ck2``
     - in
     - 1
     - ``tx_ck2``, 2 GHz
   * - ``ck1``
     - in
     - 1
     - ``tx_ck1``, 1 GHz, toggled by ``ck2``
   * - ``rst``
     - in
     - 1
     - synchronous reset, active high
   * - ``word``
     - in
     - 16
     - user word, sampled on ``ck1``
   * - ``byte_out``
     - out
     - 8
     - ``tx_d``, low half first

8:16 deserializer
-----------------

``des8to16`` shifts each byte into a 32-bit history on the rising edge of
``rx_ck2``. A phase flop, cleared by reset, marks every second cycle, and on
those cycles ``word`` takes the 16 bits of the history that start ``slip``
bits after the oldest. ``word_valid`` is high for the ``ck2`` cycle after
each update. The sixteen slips and the two phases cover every alignment of
the word to the byte stream.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - ``ck2``
     - in
     - 1
     - ``rx_ck2``, 2 GHz
   * - ``rst``
     - in
     - 1
     - synchronous reset, active high
   * - ``slip``
     - in
     - 4
     - bit offset of the word in the history
   * - ``byte_in``
     - in
     - 8
     - ``rx_d``, bit 0 earliest
   * - ``word``
     - out
     - 16
     - received word, bit 0 earliest
   * - ``word_valid``
     - out
     - 1
     - strobe, one ``ck2`` cycle per word

``byte`` is a keyword of SystemVerilog, so the byte ports are named
``byte_out`` and ``byte_in``. Every reset in the logic is synchronous, so
``rst`` must stay high for at least two ``ck1`` cycles after the dividers
release their clocks.

Co-simulation wrappers
----------------------

``benches/logic/lane_tx.sv`` and ``benches/logic/lane_rx.sv`` are bench-only
tops for d_cosim with Icarus. Each has one input vector and one output vector.
d_cosim maps the first node of a vector in the instance line to the most
significant bit.

.. list-table::
   :header-rows: 1

   * - Wrapper
     - Input vector, first node first
     - Output vector, first node first
     - Log file
   * - ``lane_tx``
     - ``rst ck1 ck2``
     - ``tx_d7`` ... ``tx_d0``
     - ``sent_words.txt``
   * - ``lane_rx``
     - ``rst ck2 rx_d7`` ... ``rx_d0``
     - ``word15`` ... ``word0``
     - ``received_words.txt``

``lane_tx`` runs ``prbs9_gen`` on ``ck1`` into ``ser16to8``. ``lane_rx`` runs
``des8to16`` with the slip tied to zero, because the lane aligns its own
comparison. Each log line is ``<time_ps> <word in 4 hex digits>`` and is
flushed as it is written. A sent word carries the time of the ``ck2`` edge
that launches its low byte, and a received word the time of the ``ck2`` edge
that loads it.

Both wrappers keep the last known level of each input bit, because
``adc_bridge`` passes through x on every edge and a clock going 0, x, 1 would
clock the logic twice. The d_cosim model needs ``delay=1p``, since its
default output delay is 1 ns. ngspice 45 crashes with a second d_cosim
instance in the same run, so the lane deck needs one instance whose top
instantiates both wrappers.

Verification
------------

Every rtl file passes ``yosys -p "read_slang rtl/X.sv; synth -top X"`` with no
warning from the front end, and compiles in Icarus Verilog 13 with
``-g2012 -Wall`` without a warning.

``tests/test_prbs.py`` checks the Python reference in ``stolvo/prbs.py`` and
``tests/test_rtl.py`` runs the Icarus testbenches in ``tests/rtl/``.

.. list-table::
   :header-rows: 1

   * - Check
     - Run
     - Result
   * - PRBS9 period and ones
     - Python reference
     - 511 bits, 256 ones
   * - periodic autocorrelation
     - Python reference
     - 1 at zero shift, exactly -1/511 at the other 510
   * - one flipped bit, and x^9 + x + 1 (period 73)
     - Python reference
     - both fail the -1/511 check
   * - T^4 against equation (3) of the cited paper, T^16 against 16 steps
     - Python reference
     - equal
   * - generator against the serial reference
     - RTL, Icarus, ``prbs9_gen_tb``
     - 96 of 96 words equal
   * - ser16to8 into des8to16 with ``ck1`` 20 ps after ``ck2`` and 180 ps of line delay
     - RTL, Icarus, ``loopback_tb``
     - at every slip s, received word 3 + k equals sent bits 16k + s onward, 55 words each
   * - unknown outputs after reset
     - RTL, Icarus, ``reset_tb``
     - 0 in 40 ``ck2`` cycles, and 1886 x bits when reset is skipped
   * - loopback through d_cosim
     - RTL in ngspice 45 and Icarus, one instance of both wrappers, 40 ns
     - 37 words sent as PRBS9, 33 received words equal to the sent bits at an offset of 8

The comparisons are shown to fail on a wrong seed, on reversed bit order and
on swapped bytes. The d_cosim loopback used ideal pulse sources through
``adc_bridge`` and an 8-bit ``d_buffer`` of 200 ps in place of the line, so
it checks the wrappers and their logs and says nothing of the transistor
lane.

The wrappers are compiled as follows.

.. code-block:: sh

   iverilog -g2012 -s lane_tx -o lane_tx.vvp rtl/prbs9_gen.sv rtl/ser16to8.sv benches/logic/lane_tx.sv
   iverilog -g2012 -s lane_rx -o lane_rx.vvp rtl/des8to16.sv benches/logic/lane_rx.sv
