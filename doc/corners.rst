Crossed corners
===============

The locked corners pair slow transistors with high resistors and capacitors at
the low supply, and fast transistors with low passives at the high supply and
0 C. The specification's ranges (0.7 V ±5%, 0 to 105 C, passives ±20%) also
allow the pairings below, which no locked corner covers. We ran every block
bench at each of them. Slow and cold is the locked ss_cold corner already.

.. list-table::
   :header-rows: 1

   * - Crossed corner
     - Process
     - Supply, V
     - Temperature, C
     - res_scale
     - cap_scale
   * - ff_hot_low
     - ff
     - 0.665
     - 105
     - 0.8
     - 0.8
   * - ff_hot_high
     - ff
     - 0.735
     - 105
     - 0.8
     - 0.8
   * - ss_passives_low
     - ss
     - 0.665
     - 105
     - 0.8
     - 0.8
   * - ff_passives_high
     - ff
     - 0.735
     - 0
     - 1.2
     - 1.2
   * - tt_res_high
     - tt
     - 0.70
     - 25
     - 1.2
     - 0.8
   * - tt_cap_high
     - tt
     - 0.70
     - 25
     - 0.8
     - 1.2

Every corner keeps ``wire_scale`` at 1 and ``vt_sigma_fin`` at 0.025 V.

We spread resistors against capacitors at the typical corner. The loss of the
line is the figure that such a spread moves most, and at tt it comes to 2.79 dB
(resistors high) and 2.23 dB (capacitors high), inside the 2.23 dB (ff) to
2.79 dB (ss) of the locked corners. The time constants of the clock receiver's
bias and of the reference decoupling move by 4% only. We kept tt and did not
run a spread at the slow or fast corner, where the passive crossings above
already set both passives against the transistors.

Running them
------------

The crossed corners live in a configuration of their own,
``benches/crossed.toml``, which includes the locked limits, so the same benches
can also run at the locked corners. CI runs only ``signoff/stolvo.toml`` and
does not read it. ``make crossed`` runs each block deck at each crossed corner,
two at a time, and then the ``blocks`` command bench one corner at a time. For
``blocks`` the tool also runs the doubled-load row of the locked limits, so each
corner runs at wire_scale 1 and 2 together, with up to four ngspice runs at
once. Each run has its own folder,
``build/crossed/CORNER/BENCH``, with its printout in
``build/crossed/CORNER/BENCH.log``, and below the run is named CORNER/BENCH.
``make crossed-BENCH-CORNER`` runs one of them, and ``make
locked-BENCH-CORNER`` runs a bench at a locked corner into ``build/locked/``.

The sign-off tool holds each printed figure to the locked rows that name it,
so the channel bench prints ``channel_loss`` as missed at every crossed corner.
That row holds at tt only, and the make target therefore ends with an error
even when every block meets its own checks.

What each bench must show
-------------------------

The block decks are judged by the checks of their own documents, and the
``blocks`` bench by the locked rows that it prints.

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - Checks
   * - channel
     - line model
     - printed only, since ``channel_loss`` holds at tt
   * - driver
     - predriver, driver_nn, clock_rx
     - no measurement failure, the level one UI after a lone rise at least
       320 mV (the voltage budget of the slow corner), the clock duty cycle at
       5 ns equal to its final value within 0.1%
   * - sampler
     - slicer, ref_ladder
     - ``slicer_ok`` = 1, ``ck_to_q_20mv_ps`` at most 40, every figure
       measured
   * - deser
     - deser1to4, with clock_buf, clkdiv_rx and the slicers
     - ``order_ok`` = 1, ``slicer_errors`` = 0 and positive setup and hold
       slack, for ±2 mV and ±200 mV
   * - txchain
     - clkdiv_tx, ser8to4, mux4to1
     - ``order_ok`` = 1, ``stream_slack_ps`` at least 40, positive capture
       slacks
   * - rxclock
     - delay_trim, clock_buf, clkdiv_rx
     - ``failures`` and ``clock_failures`` = 0, monotonic, largest step at most
       3 ps, range at least 64 ps (one UI plus the line skew), slicer clocks
       62.5 ps apart within 2 ps
   * - blocks
     - every block, model and training
     - ``training_time`` at most 10 us, and ``model_eye_1e15`` at least
       0.15 UI where the transistors are slow

Results by block
----------------

Every figure below comes from the schematic, and none from the model, except
those of the ``blocks`` bench, which runs the model on edges taken from
schematic runs. Each cell gives the figure that lies nearest to its check: the
level one UI after a lone rise and the clock duty cycle (driver), the delay
from clock to output for a 20 mV input (sampler), the wrong decisions and the
least setup slack (deser), the least stream slack (txchain), and the trim range
and largest step (rxclock). Every deser run in this table used the deck whose
input lacked the receive pad (Failures).

.. list-table::
   :header-rows: 1

   * - Blocks (bench)
     - ff_hot_low
     - ff_hot_high
     - ss_passives_low
     - ff_passives_high
     - tt_res_high
     - tt_cap_high
   * - line model (channel)
     - 2.23 dB, printed
     - 2.23 dB, printed
     - 2.23 dB, printed
     - 2.79 dB, printed
     - 2.79 dB, printed
     - 2.23 dB, printed
   * - predriver, driver_nn, clock_rx (driver)
     - 437 mV, duty 49.7 %, met
     - 505 mV, duty 49.8 %, met
     - 398 mV, duty 49.9 %, met
     - 431 mV, duty 50.7 %, met
     - 421 mV, duty 49.9 %, met
     - 402 mV, duty 49.9 %, met
   * - slicer, ref_ladder (sampler)
     - 24.1 ps, met, input_cap_ff nan (bench fault)
     - 22.2 ps, met, input_cap_ff nan (bench fault)
     - 34.3 ps, met, input_cap_ff nan (bench fault)
     - 22.4 ps, met
     - 25.4 ps, met
     - 28.3 ps, met
   * - deser1to4 (deser)
     - 0 errors, slack 52.9 ps, met
     - 0 errors, slack 53.2 ps, met
     - 0 errors, slack 48.9 ps, met
     - 7 errors at ±2 mV, missed (bench fault)
     - 0 errors, slack 52.7 ps, met
     - 0 errors, slack 51.6 ps, met
   * - clkdiv_tx, ser8to4, mux4to1 (txchain)
     - 88.1 ps, met
     - 86.0 ps, met
     - 81.9 ps, met
     - 86.5 ps, met
     - 88.9 ps, met
     - 89.5 ps, met
   * - delay_trim, clock_buf, clkdiv_rx (rxclock)
     - range 84.2 ps, step 1.28 ps, met
     - range 83.0 ps, step 1.26 ps, met
     - range 103.7 ps, step 1.55 ps, met
     - range 74.4 ps, step 1.17 ps, met
     - range 80.4 ps, step 1.23 ps, met
     - range 86.4 ps, step 1.33 ps, met
   * - model and training (blocks)
     - 4.90 us, 0.651 UI, met
     - not run
     - not run
     - not run
     - not run
     - not run

Channel
~~~~~~~

Insertion loss at 8 GHz (runs CORNER/channel): 2.23 dB at ff_hot_low,
ff_hot_high and ss_passives_low, 2.79 dB at ff_passives_high and tt_res_high,
and 2.23 dB at tt_cap_high. The line model has no transistor, so the loss
follows the passives alone.

Driver and clock receiver
~~~~~~~~~~~~~~~~~~~~~~~~~

Runs CORNER/driver.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_hot_high
     - ss_passives_low
     - ff_passives_high
     - tt_res_high
     - tt_cap_high
   * - one UI after a lone rise, mV
     - 437
     - 505
     - 398
     - 431
     - 421
     - 402
   * - settled high, mV
     - 509
     - 575
     - 483
     - 535
     - 504
     - 493
   * - far-end rise 20 to 80 %, ps
     - 46
     - 28
     - 63
     - 75
     - 59
     - 68
   * - far-end fall 20 to 80 %, ps
     - 13
     - 13
     - 16
     - 24
     - 17
     - 20
   * - 0.2 V crossing after a 2 ns run less after nine ones, ps
     - 0.11
     - 0.07
     - 0.21
     - 0.39
     - 0.20
     - 0.27
   * - driver energy, pJ/bit
     - 0.031
     - 0.039
     - 0.027
     - 0.044
     - 0.030
     - 0.040
   * - clock_rx duty cycle, %
     - 49.7
     - 49.8
     - 49.9
     - 50.7
     - 49.9
     - 49.9
   * - clock_rx duty cycle from 5 ns, %
     - 49.7
     - 49.8
     - 49.9
     - 50.7
     - 49.9
     - 49.9
   * - clock_rx delay, rising, ps
     - 20.8
     - 18.1
     - 31.9
     - 20.8
     - 22.5
     - 26.6
   * - clock far-end swing, mV
     - 443
     - 519
     - 367
     - 376
     - 390
     - 371

Slicer and reference ladder
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs CORNER/sampler, with ff_hot_low kept as ``ff_hot_low/sampler_guard``. The
runs at ff_hot_low, ff_hot_high and ss_passives_low used the deck before its
input-step guard was fixed, so they printed no input capacitance (Failures).
All of these sampler figures were taken with the earlier, current-fed ladder,
before it became a divider of ``vdd``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_hot_high
     - ss_passives_low
     - ff_passives_high
     - tt_res_high
     - tt_cap_high
   * - slicer_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ck to q, 2 mV, ps
     - 30.7
     - 28.5
     - 45.6
     - 27.6
     - 31.6
     - 34.8
   * - ck to q, 20 mV, ps
     - 24.1
     - 22.2
     - 34.3
     - 22.4
     - 25.4
     - 28.3
   * - ck to q, 200 mV, ps
     - 20.3
     - 18.4
     - 29.1
     - 19.8
     - 22.6
     - 24.5
   * - reference ripple, mV
     - 4.8
     - 5.4
     - 3.9
     - 3.4
     - 4.0
     - 3.3
   * - reference error at sampling edges, mV
     - 0.23
     - 0.23
     - 0.22
     - 0.18
     - 0.24
     - 0.18
   * - reference shift, mV
     - -1.83
     - -2.14
     - -1.42
     - -0.83
     - -1.19
     - -0.87
   * - input capacitance, fF
     - nan
     - nan
     - nan
     - 0.31
     - 0.28
     - 0.37
   * - energy per decision, fJ
     - 3.88
     - 4.96
     - 3.37
     - 4.78
     - 3.58
     - 4.14
   * - tap of code 32, mV
     - 177.5
     - 187.5
     - 169.2
     - 246.9
     - 238.6
     - 173.0
   * - tap of code 63, mV
     - 344.9
     - 364.2
     - 328.5
     - 478.9
     - 462.8
     - 335.5
   * - mirror headroom, mV
     - 320
     - 371
     - 337
     - 256
     - 237
     - 364
   * - reference settling, ns
     - 2.5
     - 2.3
     - 3.2
     - 5.0
     - 3.9
     - 3.9

Deserialiser
~~~~~~~~~~~~

Runs CORNER/deser, all with the input that lacked the pad, which is the deck
that found the fault at ff_passives_high. The runs at ff_hot_low and
ff_passives_high were kept as CORNER/deser_light_input. The same
ff_passives_high corner with the pad on the input (run
``ff_passives_high/deser``) made no wrong decision, with setup slack of 54.7
and 61.7 ps and hold slack of 65.4 and 59.6 ps at ±2 mV and ±200 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_hot_high
     - ss_passives_low
     - ff_passives_high
     - tt_res_high
     - tt_cap_high
   * - order_ok, ±2 mV
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - slicer_errors of 68, ±2 mV
     - 0
     - 0
     - 0
     - 7
     - 0
     - 0
   * - setup_slack_ps, ±2 mV
     - 52.9
     - 53.2
     - 48.9
     - 48.5
     - 52.7
     - 51.6
   * - hold_slack_ps, ±2 mV
     - 65.9
     - 65.9
     - 69.6
     - 64.9
     - 66.0
     - 66.9
   * - order_ok, ±200 mV
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - slicer_errors of 68, ±200 mV
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - setup_slack_ps, ±200 mV
     - 62.1
     - 62.0
     - 61.9
     - 61.8
     - 61.6
     - 61.0
   * - hold_slack_ps, ±200 mV
     - 58.3
     - 59.4
     - 56.5
     - 59.6
     - 58.6
     - 58.5

TX chain
~~~~~~~~

Runs CORNER/txchain, two runs of eight bytes each (early and late launch).

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_hot_high
     - ss_passives_low
     - ff_passives_high
     - tt_res_high
     - tt_cap_high
   * - order_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - bits_checked
     - 128
     - 128
     - 128
     - 128
     - 128
     - 128
   * - stream 0 slack, ps
     - 95.2
     - 97.8
     - 85.3
     - 97.8
     - 94.2
     - 91.4
   * - stream 1 slack, ps
     - 88.1
     - 86.0
     - 96.2
     - 86.5
     - 88.9
     - 91.9
   * - stream 2 slack, ps
     - 93.6
     - 96.7
     - 81.9
     - 96.7
     - 92.5
     - 89.5
   * - stream 3 slack, ps
     - 90.8
     - 88.2
     - 100.7
     - 88.9
     - 91.9
     - 95.1
   * - stream_slack_ps
     - 88.1
     - 86.0
     - 81.9
     - 86.5
     - 88.9
     - 89.5
   * - capture setup slack, ps
     - 110.7
     - 111.2
     - 105.9
     - 111.5
     - 109.7
     - 108.1
   * - capture hold slack, ps
     - 163.3
     - 159.9
     - 172.5
     - 161.0
     - 165.1
     - 167.2

Model and training
~~~~~~~~~~~~~~~~~~

Run ``ff_hot_low/blocks``, at wire_scale 1 and, because the tool also runs
the doubled-load row of this bench, at wire_scale 2. The levels, the trim
delays and the drift come from schematic runs, and the eye estimates and the
training from the model. The bench took 713 CPU s at wire_scale 1 and 728 CPU s
at wire_scale 2.

.. list-table::
   :header-rows: 1

   * - Figure
     - wire_scale 1
     - wire_scale 2
   * - ``training_us`` (model and logic)
     - 4.902
     - 5.153
   * - ``training_locked``, ``training_failed``
     - 1, 0
     - 1, 0
   * - trained trim code, references A and B, slip
     - 18, 32, 32, 5
     - 55, 32, 32, 6
   * - ``model_eye_ui_1e15`` (model), UI
     - 0.651
     - 0.660
   * - model eye height A and B, mV
     - 370.6 and 372.5
     - 354.5 and 357.6
   * - level one UI after a lone rise (schematic), mV
     - 436.2
     - 435.2
   * - clock path delay at the trained code (schematic), ps
     - 187.2
     - 248.2
   * - slicer clock spacing (schematic), ps
     - 62.94
     - 63.28
   * - clock path drift per 10 mV of vdd_rx (schematic), ps
     - -1.41
     - -3.05

Training locked well inside its 10 us with the trim code clear of both ends,
and the estimated eye at 1e-15 is four times the 0.15 UI that the specification
asks for at the slow corner.

Receive clock path
~~~~~~~~~~~~~~~~~~

Runs CORNER/rxclock, codes 0 to 4, 7, 8, 20, 40, 60 and 76 to 80. The range
is from code 0 to code 80 and includes clock_buf.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_hot_high
     - ss_passives_low
     - ff_passives_high
     - tt_res_high
     - tt_cap_high
   * - failures
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - clock_failures
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - monotonic
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - largest step, ps
     - 1.28
     - 1.26
     - 1.55
     - 1.17
     - 1.23
     - 1.33
   * - range, rising, ps
     - 84.2
     - 83.0
     - 104.1
     - 74.4
     - 80.5
     - 86.4
   * - range, falling, ps
     - 84.3
     - 83.2
     - 103.7
     - 74.4
     - 80.4
     - 86.4
   * - slicer clock spacing, least, ps
     - 62.65
     - 62.83
     - 62.31
     - 62.82
     - 62.63
     - 62.73
   * - slicer clock spacing, most, ps
     - 62.99
     - 63.22
     - 62.60
     - 63.00
     - 62.84
     - 62.94
   * - ckp to ckn skew at code 40, ps
     - 1.08
     - 1.05
     - 1.21
     - 0.88
     - 1.07
     - 0.90
   * - c4m after ckp falling, ps
     - 25.2
     - 22.6
     - 35.0
     - 23.5
     - 26.3
     - 29.7
   * - first c4m after ckp falling, ps
     - 24.8
     - 22.3
     - 37.3
     - 23.1
     - 25.9
     - 29.5
   * - clock path energy, pJ/bit
     - 0.0398
     - 0.0512
     - 0.0323
     - 0.0501
     - 0.0376
     - 0.0405

Failures
--------

No block stopped working at any crossed corner, and every block met its checks
except as listed here. All three faults were in the benches, and each is fixed
on the bench with a note under ``doc/failures/``.

* The deser bench at ff_passives_high (ff, 0.735 V, 0 C, passives 1.2) gave 7
  wrong decisions of slicer A among 68 with a ±2 mV input. The bench fed the
  slicers onto 3 fF through 60 ohm, without the 120 fF of the receive pad, so
  the slicers' own injected charge reached their input through the source
  resistance alone. The errors follow ``res_scale`` of that source, not a
  block (no block of the bench holds a resistor), and vanish with the pad on
  the input. This is the crossing that found a fault, and the failing case is
  that run with ``slicer_errors_2mv = 7`` (Deserialiser bench input without the
  receive pad).
* The sampler bench printed ``input_cap_ff = nan`` wherever the reference at
  code 32 is below 200 mV (ff_hot_low, ff_hot_high, ss_passives_low, and the
  locked ff corner too), because the guard against a failed measure also
  rejected a real level below ground (Sampler input capacitance lost below a
  200 mV reference).
* The rxclock deck carried its own ``.temp 25``, which overrode the corner's
  temperature in every run through the sign-off tool (rxclock deck overrode the
  corner's temperature). The crossed runs are the first through the tool and
  were made with the fixed deck.

Points to watch, none of them a missed check:

* The clock_rx duty cycle at ff_passives_high is 50.7 %, against 49.7 to
  50.0 % at the locked corners. The 0.8 ps of extra high time moves the slicer
  clock spacing by about as much.
* The driver takes 0.044 pJ/bit at ff_passives_high and 0.040 pJ/bit at
  tt_cap_high, against 0.04 in the energy budget, which holds at tt with
  nominal passives.

Reruns after the divider ladder and the wider clock buffer
----------------------------------------------------------

The reference ladder became a divider of vdd_rx and clock_buf became slvt at
three times its width after the runs above, so the two benches that hold those
cells were run again at every crossing (``make crossed-sampler-CORNER`` and
``make crossed-rxclock-CORNER`` at commit 48871ea, schematic).
Neither failed anywhere.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_hot_high
     - ss_passives_low
     - ff_passives_high
     - tt_res_high
     - tt_cap_high
   * - sampler: every decision right (``slicer_ok``)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - sampler: tap 63, mV
     - 452.1
     - 499.8
     - 452.3
     - 500.0
     - 476.2
     - 476.2
   * - rxclock: failures, monotonic
     - 0, 1
     - 0, 1
     - 0, 1
     - 0, 1
     - 0, 1
     - 0, 1
   * - rxclock: range and largest step, ps
     - 84.2, 1.27
     - 83.0, 1.26
     - 103.7, 1.55
     - 74.4, 1.16
     - 80.4, 1.23
     - 86.4, 1.32
   * - rxclock: slicer clock spacing over the codes, ps
     - 62.70 to 62.93
     - 62.88 to 63.17
     - 61.97 to 62.39
     - 63.00 to 63.18
     - 62.68 to 62.90
     - 62.83 to 63.04

The taps hold 0.68 of the supply at every crossing, whatever the passives. The
trim range and steps are those of the earlier runs, because the testbench takes
them before clock_buf, and the slicer clocks stay within 0.7 ps of one UI.

What was not run
----------------

* The ``blocks`` bench ran at ff_hot_low only (run ``ff_hot_low/blocks``). It
  was not run at ff_hot_high, ss_passives_low or ff_passives_high, so the
  model, the trim search and the training have not seen those corners.
* The lane bench was not run at any crossed corner.
* No run applied mismatch, and every run kept ``wire_scale`` at 1.
* With the pad on its input, the deser bench ran only at ff_passives_high and
  at the locked ss and ff corners. With the fixed guard, the sampler bench ran
  at tt_res_high, tt_cap_high and the locked ff corner.
* The rxclock deck was not rerun at tt after its fix, because at tt the tool's
  header holds exactly the lines that the deck dropped.
