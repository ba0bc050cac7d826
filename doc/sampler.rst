Slicer and reference ladder
===========================

Each data bit is sampled by two slicers on the shared receive node, slicer A
clocked by ``ckp`` and slicer B by ``ckn``. Each slicer compares the node with
its own reference, ``ref_a`` or ``ref_b``, taken from one resistor ladder.

Slicer
------

The slicer is a StrongARM latch with a PMOS input pair, because the eye centre
at its input is near 0.2 V. An inverter inside the block makes ``ckb`` from
``ck``. While ``ck`` is low the PMOS tail is off and four NMOS switches hold
the input drains and the two outputs of the latch (``set`` and ``reset``) at
ground. On the rising edge of ``ck`` the tail turns on, the input pair charges
its drains, and the cross-coupled PMOS and NMOS pairs regenerate until one of
``set`` and ``reset`` is at ``vdd`` and the other is back at ground.

``set`` rises when ``inp`` is above ``ref``. The outputs are driven without a
set-reset latch: ``reset`` pulls ``q`` down directly and ``set`` pulls it up
through a small inverter skewed to trip early, and ``qb`` is driven the other
way. A weak cross-coupled keeper holds ``q`` and ``qb`` through the reset
phase, so the decision stays on ``q`` until the next rising edge of ``ck``.

Two capacitors of 0.1 fF from ``ckb`` to ``ref`` and to ``inp`` return most of
the charge that the input gates take when the tail and drains rise. Without
them the reference, which has only 40 fF of decoupling, would be up to 1.7 mV
away from its level at the next sampling edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``ck``
     - in
     - 8 GHz clock, samples on its rising edge
   * - ``inp``
     - in
     - receive node
   * - ``ref``
     - in
     - reference from the ladder
   * - ``q``
     - out
     - high when ``inp`` was above ``ref`` at the last rising edge
   * - ``qb``
     - out
     - complement of ``q``
   * - ``vdd``, ``vss``
     - supply
     -

The StrongARM uses slvt devices for speed at 0.665 V. The input pair has 6 fins
each, which gives a threshold sigma of 10 mV per device and 14 mV for the pair
before training, while the gate stays well under the 1 fF target. The tail has
14 fins.

Reference ladder
----------------

The ladder is a resistor divider of ``vdd``. ``Rtop`` (3730 ohm) runs from
``vdd`` to tap 63, and 63 resistors of 126 ohm run from tap 63 down to
``vss``, the last one between tap 1 and ``vss``. Code 0 selects ``vss``
itself. Tap k therefore sits at k x 126 / 11668 of ``vdd``, and tap 63 at
0.680 of ``vdd``. Every resistor follows ``res_scale``, so the taps keep their
fractions of the supply at every corner and only the current changes. The
table gives the ideal values, which the sampler testbench matches within
0.03 mV at tap 1 and 0.2 mV at tap 63 (Results).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``vdd`` (V)
     - Step (mV)
     - Tap 63 (mV)
     - Current (uA)
   * - tt
     - 0.700
     - 7.56
     - 476
     - 60.0
   * - ss, ss_cold
     - 0.665
     - 7.18
     - 452
     - 47.5
   * - ff
     - 0.735
     - 7.94
     - 500
     - 78.7

The earlier ladder was fed by a 1:3 mirror of a 20 uA reference current, so
its span followed ``res_scale`` and the mirror's mismatch (19 percent of
current, one sigma). At ff it topped out at 350 mV, below the 406 mV top of
the worst-case eye, and with mismatch the top code lay anywhere from 288 to
553 mV at tt. A slicer's clean run of reference codes could then be cut by
the end of the ladder, and the reference search centred such a run away from
the eye centre (Failures, Reference runs cut by the end of the ladder).
``Rtop`` is chosen so that tap 63 lies 94 mV above the top of the ff eye, more
than the largest slicer offset (about 60 mV at tt). The resistors are ideal
elements and carry no mismatch.

Each reference is selected by a binary tree of transmission gates, six levels
deep, with bit 0 at the taps and bit 5 at the output. The complements of the
select bits are made by inverters inside the block. The pass devices grow from
two fins at the taps to six at the output, and each output has a decoupling
capacitor of 40 fF.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``a0`` to ``a5``
     - in
     - code of ``ref_a``, ``a0`` the LSB
   * - ``b0`` to ``b5``
     - in
     - code of ``ref_b``, ``b0`` the LSB
   * - ``ref_a``, ``ref_b``
     - out
     - selected taps, each with its decoupling capacitor
   * - ``vdd``, ``vss``
     - supply
     - ``vdd`` also feeds the divider

Testbench
---------

``benches/sampler.sp`` is a plain deck without models. A header that includes
the corner's model file, sets the temperature and defines ``vdd``,
``res_scale``, ``cap_scale``, ``wire_scale`` and ``vt_sigma_fin`` is placed
ahead of it, for example at tt::

    * sampler bench at tt
    .include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
    .temp 25
    .param vdd=0.7 res_scale=1.0 cap_scale=1.0 wire_scale=1 vt_sigma_fin=0.025
    .include benches/sampler.sp

The deck includes the two subcircuits itself and prints its figures as
``name = number`` lines. A figure that cannot be measured is printed as
``nan``.

The ladder is set to code 32 for both references. Slicer A is clocked by
``ckp`` and slicer B by ``ckn``, both through bench inverters that give edges
of about 11 ps at tt and 16 ps at ss (20 to 80 percent), with 3 fF of clock
wire. The receive node is driven through 50 ohm and carries the 120 fF pad and
3 fF of wire. Each
output drives an inverter of two fins and 1 fF. The input level changes on the
falling edge of ``ckp`` and steps through 200 mV, 2 mV and 20 mV on either side
of the operating-point value of ``ref_a``, so every checked decision flips
``q``. The clock runs for 2 ns before the first checked decision.

The figures are the following.

- ``slicer_ok`` is 1 when every checked decision of slicer A is right.
- ``ck_to_q_*`` is the worst time from ``ck`` to ``q`` crossing half supply.
- ``kickback_ref_mv`` is the peak-to-peak ripple of ``ref_a`` over the checked
  decisions. Most of it occurs while the slicer evaluates.
- ``ref_error_at_sample_mv`` is the largest deviation of ``ref_a`` at a
  sampling edge from its mean over the sampling edges, which is the part that
  reaches a decision. ``ref_shift_mv`` is that mean less the operating-point
  value, a static shift that the reference search absorbs.
- ``input_cap_ff`` is the charge drawn by one slicer input over one clock period
  that contains a 400 mV step, divided by the step, taken as the larger of the
  two slicers.
- ``energy_per_decision_fj`` is the energy drawn from the supply of slicer A
  over seven decisions, divided by seven.
- ``tap1_mv``, ``tap32_mv`` and ``tap63_mv`` are ladder nodes at the
  operating point. ``ladder_current_ua`` is the current through ``Rtop`` and
  ``tap63_fraction_of_vdd`` is tap 63 divided by ``vdd``.
- ``ref_settle_ns`` is the time at which ``ref_a`` last enters 1 mV of its
  final value when every node starts from ground, with the clocks stopped.

Results
-------

The figures below come from the schematic, from runs of the sampler testbench
with code 32 at commit ``bffdfbd`` (``make locked-sampler-tt``, and likewise
``-ss``, ``-ss_cold`` and ``-ff``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Name
     - tt
     - ss
     - ss_cold
     - ff
   * - all decisions right
     - ``slicer_ok``
     - 1
     - 1
     - 1
     - 1
   * - ck to q, 2 mV (ps)
     - ``ck_to_q_2mv_ps``
     - 33.6
     - 53.4
     - 44.7
     - 24.7
   * - ck to q, 20 mV (ps)
     - ``ck_to_q_20mv_ps``
     - 27.1
     - 39.6
     - 35.9
     - 19.9
   * - ck to q, 200 mV (ps)
     - ``ck_to_q_200mv_ps``
     - 24.2
     - 34.8
     - 32.7
     - 17.6
   * - reference ripple, peak to peak (mV)
     - ``kickback_ref_mv``
     - 3.4
     - 2.6
     - 2.6
     - 4.6
   * - reference error at sampling edges (mV)
     - ``ref_error_at_sample_mv``
     - 0.20
     - 0.17
     - 0.17
     - 0.24
   * - reference shift with the clock running (mV)
     - ``ref_shift_mv``
     - -0.86
     - -0.60
     - -0.38
     - -1.43
   * - input capacitance (fF)
     - ``input_cap_ff``
     - 0.30
     - 0.38
     - 0.36
     - 0.24
   * - energy per decision (fJ)
     - ``energy_per_decision_fj``
     - 3.80
     - 3.74
     - 3.29
     - 4.27
   * - tap of code 1 (mV)
     - ``tap1_mv``
     - 7.56
     - 7.15
     - 7.18
     - 7.94
   * - tap of code 32 (mV)
     - ``tap32_mv``
     - 241.8
     - 229.4
     - 229.8
     - 254.0
   * - tap of code 63 (mV)
     - ``tap63_mv``
     - 476.2
     - 452.2
     - 452.4
     - 500.0
   * - ladder current through ``Rtop`` (uA)
     - ``ladder_current_ua``
     - 60.0
     - 47.5
     - 47.5
     - 78.7
   * - tap 63 as a fraction of ``vdd``
     - ``tap63_fraction_of_vdd``
     - 0.6803
     - 0.6800
     - 0.6803
     - 0.6803
   * - reference settling from ground to 1 mV (ns)
     - ``ref_settle_ns``
     - 3.8
     - 5.6
     - 5.4
     - 2.5

The delay for a 20 mV input at ss is 39.6 ps, just inside the 40 ps allowed.
A 2 mV input takes up to 53 ps at ss. The slicer stays sensitive to its input
until it has regenerated, so in this bench each level is held until the
falling edge of ``ck``. In the trained eye the input is tens of millivolts from
the reference at the sampling edge and the decision is made well before the
next bit arrives.

Once the clocks run, the reference settles 0.4 to 1.4 mV below its
operating-point value. The shift is the same for every decision and the
reference search absorbs it. The part that changes from one decision to the
next stays below 0.25 mV at every corner.

Each bit is decided once, by one of the two slicers, so the slicers use about
3.8 fJ per bit at tt, not counting the clock buffers that drive ``ck``. The
ladder draws about 60 uA from ``vdd`` at tt, or 2.6 fJ per bit at 16 Gb/s
(3.6 fJ at ff, where it draws 79 uA at 0.735 V).

Open points
-----------

- Mismatch is not simulated here. On the offset testbench the input-referred
  offset of the whole slicer has a sigma of 22 to 23 mV at tt and ss (schematic,
  64 slicers), against the 14 mV of the input pair alone.
- From ground the references settle in 5.4 to 5.6 ns at the slow corners, a
  little longer than the 5 ns of lane start-up. A lane transient that starts
  from its operating point has the references settled from the first step.
- The measurements are made in the control language of the deck and have no
  tests of their own.
