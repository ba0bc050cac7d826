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

The 20 uA that the bench forces into ``iref`` flows into a diode-connected
NMOS, is mirrored into a diode-connected PMOS and leaves a PMOS three times as
wide as 60 uA into the top of the ladder. The ladder has 64 segments of 104 ohm
from ``vss``, so tap k sits (k+1) steps of 6.25 mV above ground at tt and code
63 is near 0.4 V. The step scales with ``res_scale`` and with the mirror
current, so it grows to about 7 mV at ss and falls to 5.5 mV at ff.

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
   * - ``iref``
     - in
     - 20 uA into the block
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
     -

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
- ``ref_settle_ns`` is the time at which ``ref_a`` last enters 1 mV of its
  final value when every node starts from ground, with the clocks stopped.

Results
-------

The figures below come from the schematic, from runs of the sampler testbench
at each corner with code 32.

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
     - 33.2
     - 53.3
     - 44.6
     - 24.4
   * - ck to q, 20 mV (ps)
     - ``ck_to_q_20mv_ps``
     - 26.8
     - 39.6
     - 35.9
     - 19.7
   * - ck to q, 200 mV (ps)
     - ``ck_to_q_200mv_ps``
     - 23.5
     - 34.8
     - 32.6
     - 16.8
   * - reference ripple, peak to peak (mV)
     - ``kickback_ref_mv``
     - 3.6
     - 2.6
     - 2.6
     - 5.3
   * - reference error at sampling edges (mV)
     - ``ref_error_at_sample_mv``
     - 0.20
     - 0.17
     - 0.17
     - 0.24
   * - reference shift with the clock running (mV)
     - ``ref_shift_mv``
     - -0.99
     - -0.59
     - -0.38
     - -1.86
   * - input capacitance (fF)
     - ``input_cap_ff``
     - 0.33
     - 0.38
     - 0.36
     - 0.26
   * - energy per decision (fJ)
     - ``energy_per_decision_fj``
     - 3.86
     - 3.74
     - 3.29
     - 4.41
   * - tap of code 0 (mV)
     - ``tap0_mv``
     - 6.29
     - 7.04
     - 6.89
     - 5.48
   * - tap of code 32 (mV)
     - ``tap32_mv``
     - 207.6
     - 231.8
     - 227.3
     - 180.7
   * - tap of code 63 (mV)
     - ``tap63_mv``
     - 402.6
     - 450.0
     - 440.9
     - 350.4
   * - ladder current (uA)
     - ``ladder_current_ua``
     - 60.4
     - 56.3
     - 55.1
     - 65.7
   * - mirror headroom, vdd less tap 63 (mV)
     - ``mirror_headroom_mv``
     - 297
     - 215
     - 224
     - 385
   * - reference settling from ground to 1 mV (ns)
     - ``ref_settle_ns``
     - 4.0
     - 6.1
     - 6.0
     - 2.1

The delay for a 20 mV input at ss is 39.6 ps, just inside the 40 ps allowed.
A 2 mV input takes up to 53 ps at ss. The slicer stays sensitive to its input
until it has regenerated, so in this bench each level is held until the
falling edge of ``ck``. In the trained eye the input is tens of millivolts from
the reference at the sampling edge and the decision is made well before the
next bit arrives.

Once the clocks run, the reference settles 0.4 to 1.9 mV below its
operating-point value. The shift is the same for every decision and the
reference search absorbs it. The part that changes from one decision to the
next stays below 0.25 mV at every corner.

Each bit is decided once, by one of the two slicers, so the slicers use about
3.9 fJ per bit at tt, not counting the clock buffers that drive ``ck``. The
ladder with its mirror draws 80 uA, or 3.5 fJ per bit at 16 Gb/s.

Open points
-----------

- Mismatch is not simulated here. On the offset testbench the input-referred
  offset of the whole slicer has a sigma of 22 to 23 mV at tt and ss (schematic,
  64 slicers), against the 14 mV of the input pair alone.
- From ground the references settle in about 6 ns at the slow corners, a
  little longer than the 5 ns of lane start-up. A lane transient that starts
  from its operating point has the references settled from the first step.
- The measurements are made in the control language of the deck and have no
  tests of their own.
