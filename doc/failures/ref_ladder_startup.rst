Slow reference start-up
=======================

The first ladder carried 40 uA through 64 segments of 156 ohm, selected its
taps through pass devices of one and two fins, and held each reference on
100 fF. From power-on, with every node starting at ground, the references
came within 1 mV of their final values only after 15 ns at tt and 22 ns at ss,
against the 5 ns of start-up that the lane allows.

The references charge through the selected path of the tree, about 26 kohm at
ss, in series with the tap resistance to ground, which grows to 12 kohm at the
top of the ladder. With 120 fF at ss this gives a time constant near 4 ns.
Wider pass devices alone did not help, because their junctions load the taps
and tree nodes as much as they lower the series resistance.

Three changes together brought the settling time to about 6 ns at ss. The
mirror now puts three times iref (60 uA) into segments of 104 ohm, which keeps
the 6.25 mV step and lowers the tap resistance. The pass devices grow from two
fins at the taps to six at the output. The decoupling capacitor drops to
40 fF, which is possible because the slicer now cancels most of its kickback
(see the note on the kickback cancellation).
