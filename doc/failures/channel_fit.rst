Channel fit faster than light
=============================

The first fit of the channel ladder solved for the skin resistance, the
external inductance and the capacitance together, so that at 8 GHz the line
had 2.5 dB of loss, an impedance of magnitude 50 ohm and 6.7 ps/mm of phase
delay. It converged, but to an external inductance of 0.03 nH/mm. The skin
pairs carried almost all of the inductance at 8 GHz, and above a few tens of
GHz, where they are resistive, the ladder propagated at 2.1 ps/mm. The
leading edge of a pulse reached the load about 4 ps after launch, faster than
light.

The cause is that a loss of 2.5 dB in 2 mm needs a resistance close to the
line's reactance at 8 GHz. A causal skin resistance brings an equal internal
reactance with it, so an impedance and delay of 50 ohm and 6.7 ps/mm cannot
both hold at 8 GHz with a physical external inductance.

The fit now keeps L and C at the lossless 50 ohm and 6.7 ps/mm and solves
for the dc resistance alone, with the skin onset fixed at 4 GHz. The line
then looks like 66 - 18j ohm at 8 GHz, as recorded in the channel note.
