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
   * - ``eye_decisions_a``, ``eye_decisions_b``
     - decisions
     - ``slicer_eye``, ``ones`` plus ``zeros``, the decisions behind each slicer's eye
   * - ``eye_height_a_mv``, ``eye_height_b_mv``
     - mV
     - ``slicer_eye``, ``height_v`` times 1000, each slicer on its own instants
   * - ``eye_width_a_ui``, ``eye_width_b_ui``
     - UI
     - ``slicer_eye``, ``width_ui`` at the slicer's own reference
   * - ``margin_one_a_mv`` and the like
     - mV
     - ``slicer_eye``, ``one_margin_v`` and ``zero_margin_v`` times 1000
   * - ``eye_height_mv``, ``eye_width_ui``
     - mV, UI
     - the worse slicer of ``worse_slicer``, for each figure
   * - ``height_vs_model_pct``, ``width_vs_model_pct``
     - %
     - ``agreement_pct`` of the model's eye on the same bits and instants
   * - ``bits_compared``, ``bit_errors``
     - bits
     - ``compare_words``
   * - ``tx_bit_errors``, ``rx_bit_errors``
     - bits
     - ``best_decoding_phase``, ``decode_levels`` and ``split_errors`` on every compared bit
   * - ``run_ones_covered``, ``run_zeros_covered``
     - bits
     - ``prbs.runs_covered`` on the sent bits of the compared words
   * - ``energy_pj_per_bit``
     - pJ/bit
     - ``energy_per_bit_j`` times 1e12
   * - ``energy_tx_pj_per_bit`` and the other domains
     - pJ/bit
     - ``domain_energy_j`` over the compared bits
   * - ``time_points``, ``rejected_time_points``, ``newton_iterations``
     - count
     - ``transient_statistics`` of the lane deck's log
   * - ``cpu_s_deck``, ``cpu_s_block_runs``, ``cpu_s_per_bit``
     - s
     - CPU time of the ngspice runs, ``cpu_seconds_per_bit`` for the deck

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

Each slicer's eye is taken at the slicer input at that slicer's own clock
instants (``ckp`` rising for A, ``ckn`` rising for B), with the bit that was sent
at each instant, and against that slicer's own reference (its mean from the
slicer's first counted instant to its last). The lane counts every instant at
which the slicer decides a bit from the first PRBS9 bit at the pad to the end of
the run, less the last UI, which the width scan needs. That is every decision
the slicer makes on data, inside and outside the compared words, and the lane
prints the count as ``eye_decisions_a`` and ``eye_decisions_b``. At least 16
ones and 16 zeros are needed.

- Eye height is the lowest one less the highest zero at the instants. A closed
  eye gives a negative height, which is reported as it is.
- For an offset tau from the instants, scanned from -1 UI to +1 UI in steps of
  0.25 ps, the opening is the smaller of the lowest one less the reference and the
  reference less the highest zero. Eye width is the length in UI of the
  contiguous range of tau around zero in which the opening is positive, each end
  interpolated between scan points. A threshold that moves with tau would widen
  the eye, so the reference stays fixed.
- The margins are the lowest one less the reference and the reference less the
  highest zero at tau = 0.
- ``worse_slicer`` names the slicer with the lower height and the one with the
  narrower width, and the lane prints each of those figures.

The waveform must extend one UI beyond the first and last instants, or the scan
raises an error, and an eye still open at an end of the scan raises an error too.

Agreement with the model
------------------------

``agreement_pct`` is the difference of the model's figure from the schematic's,
in percent of the schematic's. The model's eye is measured with ``slicer_eye`` on
the model's voltage for the very bits, neighbour patterns, instants and
references of the lane run. A schematic figure at or below zero cannot be
compared and raises an error.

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
   * - ``clk_tx``
     - ``vdd_clk_tx``
     - 1/16
   * - ``clk_rx``
     - ``vdd_clk_rx``
     - 1/16

The clock weights count one sixteenth of the forwarded-clock path, because
that path serves sixteen data bits.

Energy per bit is the weighted sum divided by the number of bits in the window,
which is the bit rate times the window length. The lane's window runs from the
boundary of the first compared bit at the pad to the boundary after the last,
so it spans the compared words exactly.

The current is taken as positive when it flows from the supply into the
circuit. ngspice reports the current of a voltage source as negative when the
source delivers power, so the testbench passes the negated source current
(``-i(vdd_tx)``). A domain whose weighted energy over the window is negative
raises an error, which catches a sign swap in any single domain. A window that
reaches outside the simulated time, or that holds less than one bit, also
raises an error.

Bit comparison
--------------

Received words are compared with sent words end to end, at the slip that training
found. ``compare_words`` tries every whole-word shift of the sent words from 0 to
the number of sent words less the received ones, and keeps the shift with the
fewest bit errors, which must be the only one with that count. A bit shift that is
not a whole word is never aligned away, so it shows as errors. Received words that
are all 0 or all 1 fail before any search.

TX and RX errors
----------------

The far pad is decoded on every compared bit, so the split counts the same bits
as ``bits_compared``, and the lane fails when the two counts differ. It is
decoded at its best phase. ``best_decoding_phase`` tries phases
across one UI from each bit's boundary (the TX boundary plus the delay to the
middle crossing of the rise response), takes at each the smallest distance of a
level from the mid-swing threshold on its correct side, and returns the middle of
the longest run of phases whose margin is at least half the best one.
``decode_levels`` reads the bits there. ``split_errors`` counts a TX error where
the pad bit differs from the sent bit and an RX error where the received bit
differs from the pad bit.

Simulation cost
---------------

``cpu_seconds_per_bit`` divides the CPU time of the lane deck by the number of
bits it simulated. Both must be positive, and the bit count must be an integer.

The lane deck ends its ``.control`` block with ``rusage traniter accept
rejected``, and ``transient_statistics`` reads the lines ``Transient iterations``
(the Newton iterations of the transient), ``Accepted timepoints`` and
``Rejected timepoints`` from its log. Each line must appear exactly once with a
whole number, and at least one time point must be accepted, or it raises
``LogError`` and the lane fails.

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
   * - ``LogError``
     - an ngspice log lacks a statistic, or holds it garbled or twice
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

``tests/test_measure.py`` and ``tests/test_slicer_measure.py`` check every
function against a signal with a known answer. The slicer eye is tried on linear
20 ps ramps centred on the boundaries, whose width at a 0.13 V reference is
0.744 UI while a reference at mid-swing sees the whole UI, with the reference
mirrored (margins swapped) and the ramp doubled (0.488 UI). The worse slicer is
picked with unequal values in both orders. The word comparison is tried with a
whole-word shift and one flipped bit, a 5-bit shift that must show as errors, a
tie, and constant and short streams. Other cases are an RC step crossing, constant
currents whose energy is known, bytes read behind a falling edge against a change
that comes too late, and the garbled wrdata inputs in ``tests/cases/``. The
statistics of a log are read from a known log, and a missing, garbled, repeated
or zero line must fail.

``tests/test_lane.py`` checks the eye over every decision on a pad waveform
whose one weak bit lies near the end of the run, on slicer A and then on slicer
B. The weak slicer's height must be that bit's level, the decision counts must
be every counted instant, and the worse slicer must be reported in both orders.
It also checks the plan of the compared words against corner data whose
timing is known, the choice of the received word on each rise, and the start
of each sent word on the line. ``tests/test_pipeline.py`` checks the order of a
word's bits on the line, the samples of each received word at three slips and
the first word out of reset.
