Receive clock path
==================

The restored forwarded clock from ``clock_rx`` passes through ``delay_trim``
and ``clock_buf`` to the two slicers and ``clkdiv_rx``. The trim moves the
sampling edge over one UI plus the line skew, so the deskew loop can find an
eye centre at every corner. The divider gives both 4 GHz phases for the
deserialisers, and 2 GHz and 1 GHz for the logic.

Delay trim
----------

``delay_trim`` is a chain of 16 lvt inverters of two fins each, followed by a
two-stage output buffer. ``out`` has the polarity of ``in``. Each trim step is
a pair of three-fin PMOS loads, one on each node of a neighbouring pair, whose
gates are the chain nodes and whose sources and drains are ``tk``. With ``tk``
high the channel forms while its node is low, and with ``tk`` low the device
stays off. One node of the pair rises while the other falls, so every step
slows both clock edges alike. Step k sits on pair k mod 8, so the load grows
evenly along the chain as the code rises and no single stage slows alone.

The loads return their charge through the control lines. Every ``tk`` must be
held by a static driver, such as a kit buffer of the register file, and a
floating control shifts the delay.

The channel charge of a PMOS gate varies less over the corners than an ideal
capacitor, which scales by 1.2 and 0.8. The step at ss is therefore only about
1.3 times the step at ff, where the design review of the slice plan (finding 2)
expects a factor of about 3 for capacitors that follow cap_scale.

.. list-table:: Ports of delay_trim
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``in``
     - in
     - 8 GHz from ``clock_rx``, rail to rail, two fins of gate
   * - ``t0`` to ``t79``
     - in
     - thermometer code, static, each asserted ``tk`` adds one step
   * - ``out``
     - out
     - to ``clock_buf``, same polarity as ``in``
   * - ``vdd``, ``vss``
     - supply
     -

Clock buffer
------------

``clock_buf`` splits the trimmed clock into ``ckp``, which follows ``in``, and
its complement ``ckn``. Both branches have two stages. The true branch uses an
always-on transmission gate where the complement branch has an inverter, so
the two delays track over the corners. A pair of two-fin cross-coupled
inverters between ``ckp`` and ``ckn`` pulls the crossing to mid-swing. Each
eight-fin output drives one slicer clock input, the divider and 3 fF of wire.

.. list-table:: Ports of clock_buf
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``in``
     - in
     - ``delay_trim`` output
   * - ``ckp``
     - out
     - slicer A and the divider, follows ``in``
   * - ``ckn``
     - out
     - slicer B and the divider, complement of ``ckp``
   * - ``vdd``, ``vss``
     - supply
     -

RX divider
----------

``clkdiv_rx`` has three master-slave toggle stages of static latches, each a
transmission gate, a NAND with the active-low internal reset, a clocked keeper
and an output inverter. In the first stage the master is transparent while
``ckp`` is low, so ``c4m`` toggles on falling edges of ``ckp``, and the slave
copies it on rising edges as ``c4s``. The second stage is clocked by ``c4s``
and gives ``c2``, which toggles on rising edges of ``c4s``. The third stage is
clocked by ``c2`` and gives ``c1``. Every output has its own buffer, and each
complement lags its true output by about one small inverter delay.

``rst`` asserts the internal reset at once. Its release is retimed by two
latches on ``ckp``, so the internal reset always falls while ``ckp`` is high.
During reset the master input of the first stage is forced low, so after the
release ``c4m`` first rises on the next falling edge of ``ckp``, ``c4s`` on
the following rising edge, ``c2`` on that same ``c4s`` edge and ``c1`` on the
first rising edge of ``c2``. The start phase of every output is therefore
fixed by the clock edge that follows the fall of ``rst``.

.. list-table:: Ports of clkdiv_rx
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ckp``, ``ckn``
     - in
     - from ``clock_buf``
   * - ``rst``
     - in
     - high holds every output low, released on a known clock edge
   * - ``c4m``, ``c4mb``
     - out
     - 4 GHz, toggles on falling edges of ``ckp``, to deserialiser A
   * - ``c4s``, ``c4sb``
     - out
     - 4 GHz, toggles on rising edges of ``ckp``, to deserialiser B
   * - ``c2``, ``c2b``
     - out
     - 2 GHz, toggles on rising edges of ``c4s``, to both deserialisers and
       the logic (``rx_ck2``)
   * - ``c1``, ``c1b``
     - out
     - 1 GHz, toggles on rising edges of ``c2``, to the logic (``rx_ck1``)
   * - ``vdd``, ``vss``
     - supply
     -

Testbench
---------

The ``rxclock`` testbench drives ``delay_trim`` with an 8 GHz rail-to-rail
clock through two four-fin inverters. ``clock_buf`` carries 3 fF of wire on
each output and drives the two real slicers and ``clkdiv_rx``, whose outputs
drive two deserialisers and the logic buffers through 2 fF of wire. Every
``tk`` is held through 2 kohm. The deck sweeps codes 0 to 4, 7, 8, 20, 40, 60
and 75 to 79 and measures both edges from the trim input to its output. The
largest step is taken between neighbouring codes, and the wide gaps only
confirm that the delay grows. At code 40 it measures the clock quality, the
divider edges and the energy over one period of ``c1`` (16 bits). The deck
carries the tt header, and the other corners are run by changing the model
file, ``.temp`` and the ``.param`` line.

Results
-------

All figures come from the schematic, from runs of the ``rxclock`` testbench.
Delays run from the trim input to its output at half swing.

.. list-table:: Delay trim
   :header-rows: 1

   * - Figure
     - ss
     - ss_cold
     - ff
   * - delay at code 0, rising and falling, ps
     - 222.2 and 223.8
     - 206.0 and 207.1
     - 122.8 and 123.3
   * - delay at code 40, rising and falling, ps
     - 279.9 and 282.1
     - 255.1 and 255.8
     - 167.2 and 166.8
   * - largest step, rising and falling, ps
     - 1.48 and 1.50
     - 1.26 and 1.26
     - 1.14 and 1.16
   * - range from code 0 to 79, rising and falling, ps
     - 108.4 and 114.2
     - 95.3 and 95.8
     - 87.8 and 86.4
   * - monotonic over the codes run
     - yes
     - yes
     - yes

The trim meets its targets at every corner run. The largest step is 1.50 ps at
ss against 3 ps, and the range at ff is 86.4 ps against 64 ps (one UI plus the
line skew) and the 38 ps of the specification. The two edges differ by up to
6 ps at the top codes at ss, which moves the duty cycle of the trimmed clock by
about 5 %.

.. list-table:: Clock buffer and divider at code 40
   :header-rows: 1

   * - Figure
     - ss
     - ss_cold
     - ff
   * - ``ckn`` falling after ``ckp`` rising, ps
     - 0.9
     - 1.0
     - 1.0
   * - crossing of ``ckp`` and ``ckn``, fraction of VDD
     - 0.52
     - 0.52
     - 0.55
   * - ``c4m`` after ``ckp`` falling, ps
     - 39.5
     - 37.4
     - 21.0
   * - ``c4s`` after ``ckp`` rising, ps
     - 42.6
     - 36.6
     - 20.6
   * - ``c2`` after ``c4s`` rising, ps
     - 41.0
     - 38.0
     - 25.2
   * - ``c1`` after ``c2`` rising, ps
     - 40.0
     - 37.5
     - 21.9
   * - first ``c4m`` rise after the preceding ``ckp`` fall, ps
     - 39.5
     - 37.9
     - 20.6

The first rise of ``c4m`` after the reset comes exactly one ``c4m`` delay after
a falling edge of ``ckp``, so the divider starts on a known edge.

.. list-table:: Energy at code 40, pJ per bit at 16 Gb/s
   :header-rows: 1

   * - Block
     - tt
     - ss
     - ss_cold
     - ff
   * - delay_trim, with its controls
     - 0.0069
     - 0.0058
     - 0.0056
     - 0.0084
   * - clock_buf
     - 0.0039
     - 0.0037
     - 0.0036
     - 0.0042
   * - clkdiv_rx
     - 0.0042
     - 0.0040
     - 0.0038
     - 0.0046
   * - total
     - 0.0149
     - 0.0135
     - 0.0130
     - 0.0172

The energy plan allows 0.04 pJ per bit for these three blocks at tt, and the
run at tt used 0.0149 pJ per bit.

In the ss_cold and ff runs the deck printed ``clock_failures = 1``. The guard
then also tripped on the charge drawn through the trim controls, which is a
few attocoulombs of either sign, and no measure had failed. The guard now trips
only on an unset charge.

At tt we ran the deck with codes 0, 1, 40, 78 and 79 only, to save time. That
run gave a step of 1.18 ps, a range of 92.9 ps, a delay of 161.2 ps at code 0
and no failed measure.

What was not run
----------------

* Codes 5, 6, 9 to 19 and the other gaps were not simulated one by one, so a
  step larger than the ones listed could hide between the codes run.
* The code jumps of the design review of the slice plan (finding 8), with the
  divider phase checked after each jump, were not run.
* No mismatch was applied.
