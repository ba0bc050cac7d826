Driver and forwarded-clock receiver
===================================

The transmit end of each line is an inverter predriver and an N-over-N output
stage. The receive end of the forwarded clock is an AC-coupled, self-biased
inverter followed by restoring inverters. The data line and the clock line use
the same predriver and driver, so both launch with matched edges.

Predriver
---------

``predriver`` splits the serial stream into two tapered inverter chains. The up
chain has four stages (2, 5, 12 and 28 fins, with 40 fins in the last PMOS)
and drives the follower gate, so ``up`` follows ``in``. The down chain has three stages (3, 10 and 36 fins) and
drives the pull-down gate, so ``dn`` is the complement. Every device is lvt
with equal NMOS and PMOS fin counts except that last PMOS. The first stages put 5 fins of each type
on the last of the four two-fin inverters that follow the mux in the TX top
and hold the data back against the forwarded clock (failure note on the energy
per bit after the spacing fix). The clock lane's predriver has no such delay.

With a 28-fin last PMOS, the 20 to 80 % edges at the driver gates at ss were
8 ps (``up`` rising), 6 ps (``up`` falling), 9 ps (``dn`` falling) and 13 ps
(``dn`` rising). The PMOS was widened to 40 fins with the follower, for a
sooner rise after a run of zeros (failure note on the eye width at ss over two
PRBS9 periods), and the gate edges were not measured again. ``dn``
falls about 4 ps before ``up`` rises, but on the falling data edge ``dn``
starts to rise about 5 ps before ``up`` falls, so both output devices conduct
briefly. That current is included in the driver energy below.

N-over-N driver
---------------

``driver_nn`` follows the output stage of "N over N cascode push pull
modulator driver in 130nm CMOS enabling 20Gb/s optical interconnection with
Mach-Zehnder modulator" (Liu, Thomson, Li, Wilson and Reed), section "Circuit
description", in which an NMOS source follower replaces the PMOS pull-up. At
0.7 V the cascode pair of that design is not needed, so each branch is a
single device.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Reason
   * - pull-up follower
     - nmos_lvt, 400 fins
     - an early enough rise of a lone 1 after a run of zeros for slicer A's eye
       width at ss over two PRBS9 periods, 346 mV at the far end one UI after
       a lone rise at ss_cold
   * - pull-down
     - nmos_lvt, 400 fins
     - widened with the follower, whose faster rise left the falling edge
       setting the eye width at ss; about 16 ohm when on at ss_cold
   * - Rs
     - 25 ohm times res_scale
     - with the pull-down, about the 50 ohm line impedance
   * - bleed
     - 10 kohm times res_scale, pad to vss
     - holds a long run of ones near 0.5 V at the pad

The pad swings from ground to about VDD less a threshold. The follower is lvt
rather than slvt. In a sweep with an RC stand-in for the line and no bleed, a
160-fin slvt follower reached about the same level one UI after a rise (352
against 334 mV at ss_cold) but settled about 40 mV higher after 2 ns, which
costs energy and adds ISI. The level one UI after a rise is set by the
follower width, and the level after a long run of ones by the bleed.

The receiver is unterminated, so without the bleed the follower keeps charging
the line by subthreshold current for as long as the data stays high. The bleed
draws about 40 uA at the settled level and holds it (see the long run below).

Forwarded-clock receiver
------------------------

``clock_rx`` couples the line through a capacitor onto the input of an
inverter whose feedback resistor biases it at its own switching point, and
restoring inverters bring the signal to rail to rail. Its sizes, their reasons
and its own bench are in the note on the RX clock path. This bench loads it
with a stand-in for one trim input only, so its clock_rx figures describe the
driver's clock line and not the slice's clock path.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Load assumed in the testbench
   * - predriver
     - ``in up dn vdd vss``
     - driven by a 3-fin inverter, loaded by driver_nn
   * - driver_nn
     - ``up dn pad vdd vss``
     - 120 fF of pad and ESD, 5 fF of wire, the 2 mm line, and at the far end
       120 fF, 3 fF of wire and two 6-fin slicer input devices
   * - clock_rx
     - ``in out vdd vss``
     - a 4-fin inverter and 3 fF, standing in for the delay_trim input

Testbench
---------

``benches/driver.sp`` drives the data lane (predriver, driver_nn, pads,
``line2mm`` of ``benches/channel_lines.sp`` and the far-end pad) and the clock
lane (an 8 GHz clock through its own predriver and driver copy, a second
``line2mm`` and clock_rx). Data and clock come from PWL and pulse sources
through a pair of bench inverters (2 and 3 fins), so the predriver sees real
edges and a real source impedance. Each driver and predriver has its own
supply, so the energy is measured by domain.

The data pattern is 1 ns of zeros, a rising step held for ``ones_run`` (2 ns),
2 ns of zeros, and then the first 128 bits of PRBS9 (x^9 + x^5 + 1, seed all
ones), which begin with its run of nine ones. The deck does not include the
models or the corner. It is included after the corner's header, which
includes the model file and sets ``.temp``, ``vdd``, ``res_scale``,
``cap_scale``, ``wire_scale`` and ``vt_sigma_fin``, for example at ss_cold:

.. code-block:: text

   * driver bench at ss_cold
   .include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
   .temp 0
   .param vdd=0.665 res_scale=1.2 cap_scale=1.2 wire_scale=1 vt_sigma_fin=0.025
   .include benches/driver.sp

ngspice reads the bench's own includes relative to ``benches/``. The run needs
the usual ``.spiceinit`` (one thread and the BSIM-CMG OSDI model). It uses one
transient with a maximum step of 1 ps and takes about 20 CPU seconds.

Both lines are ``line2mm``, in which the coupling to the neighbours is tied to
ground, so no aggressor switches in this bench.

Every time found by a ``meas`` is checked to lie after the edge it belongs to.
If any check fails, the deck prints ``measurement_failures`` and exits with
status 1 instead of printing figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``high_settled_mv``
     - far-end level at the end of the 2 ns run of ones
   * - ``high_1ui_mv``
     - far-end level one UI after the far end crosses half of the settled
       level on the lone rising edge
   * - ``low_mv``
     - far-end level at the end of the 2 ns of zeros
   * - ``rise_ps``, ``fall_ps``
     - far-end 20 to 80 % times between the low and settled high levels
   * - ``driver_pj_per_bit``, ``predriver_pj_per_bit``
     - energy drawn from the driver and predriver supplies over the 128 PRBS9
       bits, divided by 128
   * - ``nine_cross_ps``, ``run_cross_ps``
     - time from the start of the 0 at the source to the far end falling
       through 0.2 V, after the nine ones of PRBS9 and after ``ones_run``
   * - ``clock_duty_pct``
     - high time of clock_rx ``out`` at VDD/2 over eight periods ending 0.2 ns
       before the end of the run, and ``clock_duty_5ns_pct`` over the eight
       periods from 5 ns
   * - ``clock_delay_ps``, ``clock_delay_fall_ps``
     - from the clock far-end pad crossing the middle of its swing to ``out``
       crossing VDD/2, rising and falling
   * - ``clock_lane_pj_per_ui``, ``clock_rx_pj_per_ui``
     - energy of the clock lane's predriver and driver, and of clock_rx, per
       62.5 ps

Results
-------

These figures come from the schematic, in runs of ``benches/driver.sp`` at
each corner with the line of ``benches/channel_lines.sp`` (``make
locked-driver-CORNER``, runs ``build/locked/CORNER/driver`` on the cells of
commit e9d82cb).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - settled high, mV
     - 505
     - 502
     - 451
     - 531
   * - one UI after a lone rise, mV
     - 422
     - 369
     - 346
     - 488
   * - low, mV
     - 0
     - 0
     - 0
     - 0
   * - far-end rise 20 to 80 %, ps
     - 58
     - 123
     - 95
     - 19
   * - far-end fall 20 to 80 %, ps
     - 18
     - 29
     - 27
     - 11
   * - 0.2 V crossing after the nine ones, ps
     - 66.4
     - 85.2
     - 78.5
     - 54.2
   * - driver energy, pJ/bit
     - 0.037
     - 0.033
     - 0.032
     - 0.040
   * - predriver energy, pJ/bit
     - 0.006
     - 0.005
     - 0.005
     - 0.007
   * - clock far-end swing, mV
     - 358
     - 264
     - 258
     - 465
   * - clock lane predriver and driver, pJ per UI
     - 0.079
     - 0.060
     - 0.058
     - 0.099

The level one UI after a lone rise is 369 mV at ss and 346 mV at ss_cold,
against the 320 and 280 mV of the voltage budget in "Stolvo slice
architecture" (section Budgets). The driver takes 0.037 pJ/bit at tt against
0.04 in the energy budget, and the predriver 0.006 against 0.03. With the
former 320-fin follower and pull-down and 28-fin last up stage the same bench
gave 357 and 336 mV one UI after a lone rise at ss and ss_cold, a rise of
136 ps and a fall of 32 ps at ss, and 0.035 pJ/bit for the driver at tt.

The 20 to 80 % rise is long because the settled level is reached only by the
slow subthreshold tail of the follower. The fast part of the rise is what sets
the level one UI later. The far-end clock swing is below the data swing at
ss and ss_cold because the follower does not finish its rise in one 8 GHz half
period.

Long run of ones
----------------

The receiver has no termination, so a long run of ones lets the follower
charge the line far above the level it reaches in a few UI. We ran the
testbench at ss (105 C) with ``ones_run`` set to 200 ns, so the lone rising
edge is followed by 200 ns of ones and then the zeros, and compared the far
end's 0.2 V crossing after that run with the one after the nine ones at the
start of PRBS9. Both are timed from the start of the 0 at the source. The
crossing comes 85 to 95 ps after that, before the next bit reaches the far end
(about 125 ps), so a single 0 gives the same crossing as the longer run of
zeros in the bench.

.. list-table::
   :header-rows: 1

   * - Driver
     - far end after 200 ns of ones, mV
     - 0.2 V crossing after nine ones, ps
     - after 200 ns of ones, ps
     - later by, ps
   * - without bleed
     - 635
     - 86.3
     - 94.9
     - 8.6
   * - with the 10 kohm bleed
     - 496
     - 85.4
     - 86.9
     - 1.5

These figures come from the schematic, in runs of ``benches/driver.sp`` at ss
with ``ones_run`` at 200 ns, with and without ``Rbleed``. Each run took 5.5 to
6 CPU minutes. They used the former 320-fin follower and were not repeated with
the 400-fin one.

The bleed costs 0.00045 pJ/bit at tt (0.03442 without it and 0.03487 with it,
on the 128 PRBS9 bits of the 2 ns runs) and 0.0003 pJ/bit at ss. It lowers
the level one UI after a lone rise by 5.6 mV at tt and 8.5 mV at ss.

Planted fault
-------------

The fault ``tests/faults/series_resistor_without_device.patch`` sets Rs to
50 ohm, the line impedance alone, as if the conducting pull-down added no
resistance of its own. The line then sees about 70 ohm on a falling edge, and
the far-end fall at ss takes 65 ps (20 to 80 %) against 32 ps. The level one
UI after a lone rise hardly moves (341 against 357 mV at ss, 314 against
336 mV at ss_cold), so the driver's level figures would pass it, but the ISI
of the slower edges closes most of the worst-case eye. The sign-off
configuration lists it as a fault of ``model_eye_1e15``, so the blocks bench
is rerun with it at ss and ss_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Without the fault
     - With the fault
   * - ss_cold, model_eye_ui_1e15
     - 0.447 UI (slicer A at trim 35, ref 22)
     - 0.104 UI (slicer B at trim 35, ref 23)
   * - ss_cold, worst-case height of the worse slicer
     - 156.6 mV
     - 50.9 mV
   * - ss
     - 0.419 UI (trim 23, ref 22)
     - no figure, the bench stops in the clock path run

The figures come from the model, with edges from the schematic, in runs of the
blocks bench at each corner with ``wire_scale`` at 1, on a copy of the project
with and without the patch. The level and edge figures above come from the
schematic, in runs of ``benches/driver.sp`` with the patched ``driver_nn``.

The forwarded clock passes a copy of the same driver, so the fault slows the
clock line as well. At ss the clock path run can then no longer count the ck8
marker through the trim chain at code 80, and the bench stops before the
model is built. The row fails at ss by that stop, not by a figure. With the
edge and coupled responses of the faulted driver and the clock and trim data
of a clean run at ss, the model gives 0.000 UI at the codes that training
found (trim 26, references 22 and 22), so the eye closes at ss as well.

With the fault the blocks bench takes 740 CPU seconds at ss_cold and 130 at
ss, where it stops early.
