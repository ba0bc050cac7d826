Deserialiser bench input without the receive pad
================================================

What failed
-----------

At the crossed corner ff_passives_high (ff, 0.735 V, 0 C, resistors and
capacitors at 1.2) the deser bench printed ``slicer_errors_2mv = 7``. Slicer A
took a 0 for a 1 on 7 of its 34 decisions, with its input 2.2 mV below the
reference at the sampling edge. Slicer B and every ±200 mV decision were
right, and ``order_ok`` stayed 1.

Cause
-----

The bench fed both slicers from its 50 ohm source onto a node of 3 fF of wire
alone, while in the slice the slicers sit on ``rx_pad`` with 120 fF of pad and
ESD. The charge that the slicers inject while they evaluate or reset then
reaches their input through the source resistance alone, and its effect grows
with that resistance. In diagnostic runs at ff, 0.735 V and 0 C, with the
bench's resistors and capacitors set apart:

* resistors 0.8, capacitors 1.2: no error;
* resistors 1.2, capacitors 0.8: 11 errors;
* the same with only the reference resistor back at 1.6 kohm: 11 errors;
* the same with only the source resistor back at 40 ohm: no error;
* the same with 120 fF of pad on the input: no error.

No block of the bench holds a resistor, so the errors came from the bench's
input node and not from a block.

Fix
---

The bench input now carries the pad, ``120f*cap_scale``, as ``rx_pad`` does in
the slice. The sampler bench, whose input already carried the pad, decided
every ±2 mV step right at the same corner. With the pad the bench made no
wrong decision at ff_passives_high (run ``ff_passives_high/deser``). At the
locked ss and ff corners (runs ``locked/ss/deser`` and ``locked/ff/deser``)
every decision stayed right and the order held, and the worst slacks moved by
-0.6 to +2.4 ps.
