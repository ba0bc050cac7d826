Interposer channel
==================

The channel is our own model of a 2 mm line on a silicon interposer. It is a
ladder of 20 pi sections of 0.1 mm, each with a series dc resistance, a
skin-effect chain and an inductance, and at either end half of the shunt
capacitance and of a dielectric branch. No standard's channel is used and no
compliance is claimed. The pads (120 fF of pad and ESD at each end) are not
part of the ladder and are added by the slice tops.

``benches/channel_lines.sp`` holds two subcircuits:

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
     - Use
   * - ``line2mm``
     - ``in out``
     - shielded line, the coupling to both neighbours tied to ground
       (forwarded clock)
   * - ``bundle2mm``
     - ``a_in v_in b_in a_out v_out b_out``
     - victim ``v`` between neighbours ``a`` and ``b``, with the outer side of
       each neighbour tied to ground so every line sees the same capacitance

Every resistor and capacitor of the ladder follows ``res_scale`` and
``cap_scale``. Inductors are not scaled. The ladder nodes are the line
itself, so they carry no extra wire load.

Line parameters
---------------

The line is taken as a copper strip over an oxide of relative permittivity
near 4. Its lossless impedance and delay set L and C, and its dc resistance
is the fitted value.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Per mm
     - Source
   * - dc resistance
     - 9.44 ohm
     - fitted
   * - resistance at 8 GHz
     - 16.4 ohm
     - skin law below
   * - external inductance
     - 0.335 nH
     - 50 ohm and 6.7 ps/mm lossless
   * - total capacitance
     - 0.134 pF
     - 50 ohm and 6.7 ps/mm lossless
   * - coupling to each neighbour
     - 0.02 pF
     - included in the total
   * - dielectric branch
     - loss tangent 0.02 at its 10 GHz peak
     - allowance for the oxide and the silicon beneath

The conductor resistance follows R(f) = Rdc sqrt(1 + f / 4 GHz). A strip
about 1.8 um wide and 1 um thick has this dc resistance, and its current
crowds towards the return once the skin depth falls below the thickness,
which happens near 4 GHz. In the ladder the rise is made by four parallel
R-L pairs in series, with corners at 0.5, 2.5, 12.5 and 62.5 GHz. Their
resistances come from a non-negative least-squares fit and follow the law
within 5% from 0.1 to 50 GHz. The pairs also carry the internal inductance
that goes with the skin effect, so the line is slower and its impedance
higher at low frequencies.

The dielectric branch is a series R-C to ground in parallel with the direct
capacitance. Its conductance rises with the square of frequency up to
10 GHz and then levels off. It holds 4% of the total capacitance.

Fit
---

``python3 -m stolvo.channel`` solves for the dc resistance that gives 2.5 dB
insertion loss at 8 GHz between 50 ohm ports with nominal passives, using the
ABCD matrix of the same ladder. It prints the section values, which are
written into ``benches/channel_lines.sp`` to four significant digits. An ac
run of the deck agrees with the ABCD model within 0.3% in S21 at 1, 8 and
20 GHz (``tests/test_channel.py``).

We first fitted L and C as well, so that the ladder also had an impedance of
magnitude 50 ohm and 6.7 ps/mm of phase delay at 8 GHz. That fit needs an
external inductance of 0.03 nH/mm, and the front of a pulse then crosses the
2 mm in about 4 ps, faster than light. We therefore keep L and C at their
lossless values and accept an impedance above 50 ohm at 8 GHz.

Results
-------

Insertion loss at 8 GHz between 50 ohm ports, from ``signoff sim
signoff/stolvo.toml channel --corner CORNER`` on the channel model. The
specification's limit of 2.45 to 2.55 dB applies at tt only.

.. list-table::
   :header-rows: 1

   * - Corner
     - res_scale, cap_scale
     - Loss at 8 GHz
   * - tt
     - 1.0
     - 2.50 dB
   * - ss, ss_cold
     - 1.2
     - 2.79 dB
   * - ff
     - 0.8
     - 2.23 dB

Image impedance and phase delay of the whole line at nominal passives, from
the ABCD model of the ladder (``stolvo.channel.image_parameters``):

.. list-table::
   :header-rows: 1

   * - Frequency
     - Loss
     - Z0
     - Phase delay
   * - 1 GHz
     - 1.67 dB
     - 98 - 64j ohm
     - 26.3 ps
   * - 4 GHz
     - 2.09 dB
     - 72 - 27j ohm
     - 19.1 ps
   * - 8 GHz
     - 2.50 dB
     - 66 - 18j ohm
     - 17.3 ps
   * - 16 GHz
     - 3.17 dB
     - 61 - 13j ohm
     - 15.9 ps

The dc loss is 1.50 dB. The following figures come from the tt ac runs of
``tests/test_channel.py`` on the channel model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - 50% delay of a step, source to load
     - 14.8 ps
   * - peak of a 62.5 ps, 1 V source pulse at the 50 ohm load
     - 0.411 V
   * - ``bundle2mm`` victim loss at 8 GHz, all ends at 50 ohm
     - 2.56 dB
   * - near-end crosstalk to a neighbour at 8 GHz
     - -26.5 dB
   * - far-end crosstalk to a neighbour at 8 GHz
     - -26.1 dB

Note that at 8 GHz the line looks like 66 - 18j ohm rather than 50 ohm,
because its resistance is close to its reactance there. Against this
impedance a 50 ohm source reflects 0.20 of the returning wave at 8 GHz, and a
60 ohm source 0.15.

.. figure:: plots/channel_loss.png

   Magnitude of S21 of ``line2mm`` between 50 ohm ports at tt, ss and ff, from ac runs
   of the channel model made by ``python3 -m stolvo.plot_channel``.

Pulse check
-----------

``tests/test_channel.py`` runs ``line2mm`` twice at tt between the same
50 ohm ports, an ac sweep to 200 GHz in 50 MHz steps and a transient with a
62.5 ps pulse with 2 ps edges. The pulse response made by an inverse FFT of
S21 times the pulse spectrum (``stolvo.channel.pulse_response``) is compared
with the transient over 400 ps. Timing is taken from the cross-correlation,
because the top of the received pulse is nearly flat and the time of its
maximum moves by a few ps with little change in shape.

.. list-table::
   :header-rows: 1

   * - Case
     - Peak ratio
     - Delay
     - RMS error
     - Result
   * - transient against FFT
     - 0.987
     - 0.02 ps
     - 0.5%
     - agrees
   * - S21 halved
     - 1.97
     - 0.02 ps
     - 37%
     - fails, as it must
   * - pulse from the falling edge
     - 0.000
     - 337 ps
     - 74%
     - fails, as it must
   * - pulse reversed in time
     - 0.987
     - 305 ps
     - 52%
     - fails, as it must

Pulses agree when the peaks match within 3%, the delay within 2 ps and the
RMS error is within 3% of the peak.
