Lane measurements
=================

The lane testbench runs one ngspice transient of the transistor lane, writes the
waveforms it needs with ``wrdata`` and computes its figures with the functions
of ``stolvo.measure``. Each function computes one quantity in SI units (seconds,
volts, amperes, joules, UI) and raises a ``MeasurementError`` when its input is
missing, garbled, too short or ambiguous. A figure is therefore never reported
from data that cannot support it, and no function returns zero in place of a
result.

The testbench converts to the units of the specification's rows when it prints
them (mV for eye height, pJ/bit for energy).

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Function
   * - ``eye_height_mv``
     - mV
     - ``eye_at_instants``, ``height_v`` times 1000
   * - ``eye_width_ui``
     - UI
     - ``eye_at_instants``, ``width_ui``
   * - ``energy_pj_per_bit``
     - pJ/bit
     - ``energy_per_bit_j`` times 1e12
   * - ``bits_compared``
     - bits
     - ``compare_bits``
   * - ``bit_errors``
     - bits
     - ``compare_bits``

Waveform files
--------------

``read_wrdata`` reads a file written after ``set wr_singlescale`` and
``set wr_vecnames``. The first line holds the vector names, the first of which
must be ``time``, and every further line holds one number per column. Names are
matched without regard to case because ngspice keeps vectors in lower case. A
file written without ``wr_singlescale`` repeats the ``time`` column and is
rejected, as is a file without names. The file is also rejected when a requested
vector is absent, a row is short or holds a token that is not a number, a value
is NaN or infinite, or time does not strictly increase.

Crossings and samples
---------------------

A crossing is placed by linear interpolation between the two samples around it.
A sample exactly at the level counts as above it, so rising and falling
crossings alternate. Asking for an edge other than ``rise`` or ``fall``, or
for a level that is never crossed with that edge, raises an error.

``sample_at`` interpolates linearly and raises when an instant lies before the
first sample or after the last.

Eye height and width
--------------------

The eye is taken at the slicer input at the lane's own sampling instants, with
the bit that was sent at each instant. At least 16 ones and 16 zeros are needed.

- Eye height is the lowest voltage among the ones less the highest voltage
  among the zeros, both at the sampling instants. A closed eye gives a negative
  height, which is reported as it is.
- For an offset tau, the opening is the lowest one less the highest zero, both
  taken at the instants plus tau. Tau is scanned from -1 UI to +1 UI in steps of
  0.25 ps by default, with tau = 0 on the grid.
- Eye width is the length, in UI, of the contiguous range of tau around zero
  in which the opening is positive. Each end of the range is interpolated
  linearly between the last open and the first closed scan point.
- The centre offset is the middle of that range. A positive centre offset
  means the eye centre lies later than the sampling instants.
- When the opening at tau = 0 is zero or negative, the width is 0 and the
  centre is undefined (``None``).

The waveform must extend one UI beyond the first and last instants, or the scan
raises an error. An eye that is still open at either end of the scan also
raises an error, because its edges cannot be located (this happens when
``ui_s`` does not match the bit spacing).

The result also gives the lowest one and the highest zero with the index of the
bit that set each, so that a poor eye can be traced to its pattern.

Energy per bit
--------------

Energy is summed over the supply domains of the slice. For each domain, the
power is the supply voltage times the supply current, integrated over the
window from ``t_start_s`` to ``t_stop_s`` by the trapezoidal rule, with the
window ends interpolated. Each domain's integral is multiplied by its weight.

.. list-table::
   :header-rows: 1

   * - Domain
     - Supply
     - Weight
   * - ``tx``
     - ``vdd_tx``
     - 1
   * - ``rx``
     - ``vdd_rx``
     - 1
   * - ``clk``
     - ``vdd_clk``
     - 1/16

The ``clk`` weight counts one sixteenth of the forwarded-clock path, because
that path serves sixteen data bits.

Energy per bit is the weighted sum divided by the number of bits in the window,
which is the bit rate times the window length. The window should start after
the start-up and span a whole number of words.

The current is taken as positive when it flows from the supply into the
circuit. ngspice reports the current of a voltage source as negative when the
source delivers power, so the testbench passes the negated source current
(``-i(vdd_tx)``). A domain whose weighted energy over the window is negative
raises an error, which catches a sign swap in any single domain. A window that
reaches outside the simulated time, or that holds less than one bit, also
raises an error.

Bit comparison
--------------

Received words are unpacked with bit 0 of each word first in time, which is the
serial order of the slice. The received stream is then compared with the sent
PRBS9 stream.

1. The first 32 received bits form the alignment window. If they are all 0 or
   all 1, as from a divider held in reset or a stuck slicer, the comparison
   fails before any search.
2. The alignment is the offset ``o`` of the sent stream at which the sent bits
   ``o`` to ``o + 31`` equal the alignment window exactly. Exactly one offset
   must fit. None fitting raises ``AlignmentError`` and more than one raises
   ``AmbiguousAlignment``. A sent stream longer than one PRBS9 period plus 32
   bits repeats the window and is therefore ambiguous by construction.
3. The sent stream must cover every received bit at that offset.
4. The bits after the alignment window are compared with the sent bits at the
   same offset.

.. list-table::
   :header-rows: 1

   * - Result
     - Definition
   * - ``offset``
     - index of the sent bit that matches the first received bit
   * - ``bits_compared``
     - received bits after the alignment window, all of which are compared
   * - ``bit_errors``
     - mismatches among the compared bits
   * - ``first_error_index``
     - index of the first mismatch, counted from the first received bit, or
       ``None`` when there is none
   * - ``aligned_run``
     - received bits that match in sequence from the first received bit, the
       alignment window included, up to the first mismatch

The specification's PRBS rows use ``bits_compared`` and ``bit_errors``. A count
of zero errors means little without the number of bits compared, so the two
must be printed together.

Aligning slicer decisions
-------------------------

``align_samples_to_bits`` finds the offset ``m`` at which ``decisions[n]``
matches ``sent_bits[n + m]`` for the most ``n``, over ``m`` from 0 to
``search - 1``. The best offset must match at least a quarter of the decisions
more than the second best, or the alignment is ambiguous. At least 16 decisions
are needed, and constant decisions fail before the search. It serves to pair
the slicer-input samples with the bits sent before the eye is measured, and it
tolerates a few wrong decisions where ``compare_bits`` does not.

Simulation cost
---------------

``cpu_seconds_per_bit`` divides the CPU time of the lane run by the number of
bits it simulated. Both must be positive, and the bit count must be an integer.

Errors
------

.. list-table::
   :header-rows: 1

   * - Exception
     - Raised when
   * - ``WaveformFileError``
     - the wrdata file is missing or garbled, or lacks a requested vector
   * - ``InvalidInputError``
     - an argument has the wrong shape, a non-finite value, a bit other than 0
       or 1, or an unknown option
   * - ``OutsideWaveformError``
     - an instant, a scan point or the energy window lies outside the
       simulated time
   * - ``NoCrossingError``
     - the waveform never crosses the level with the requested edge
   * - ``TooFewBitsError``
     - too few bits, or too few ones or zeros, for the figure
   * - ``EyeScanError``
     - the eye is still open at an end of the scan
   * - ``NegativeEnergyError``
     - a domain or the total returns energy over the window
   * - ``AlignmentError``
     - no offset of the sent stream fits
   * - ``AmbiguousAlignment``
     - more than one offset fits, or the best is not clearly ahead
   * - ``ConstantStream``
     - the received bits or decisions are all 0 or all 1

Every exception derives from ``MeasurementError``. ``AmbiguousAlignment`` and
``ConstantStream`` derive from ``AlignmentError``.

Tests
-----

``tests/test_measure.py`` checks every function against a signal with a known
answer. The cases include an RC step crossing at 5 ps plus 10 ps times ln 2, a
piecewise-linear eye of 0.2 V height and 0.808 UI width whose worst one and
worst zero appear in both orders, constant currents whose energy is known, a
PRBS9 stream with one flipped bit, streams from a divider held in reset, and a
periodic stream. The wrdata inputs in ``tests/cases/`` include a truncated row,
a non-numeric token, a NaN, time that runs backwards and files written without
names or without a single time column.
