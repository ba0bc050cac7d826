Kickback cancellation that shifted the threshold
================================================

With the decoupling capacitor of each reference reduced for faster start-up,
the kickback of the slicer left the reference up to 3.5 mV below its level at
the next sampling edge, which is more than the 2 mV of reference ripple in the
voltage budget. A capacitor from ``ckb`` to ``ref`` was added to return the
charge that the input gate takes when the tail and drains rise.

With 0.2 fF the reference was back within 0.2 mV of its level at every
sampling edge, but at ss the slicer read every -2 mV input as a one. The
falling ``ckb`` reaches ``ref`` a few picoseconds before the tail rises, so
the reference dips during the integration phase and the ref device conducts
more, which acts as a positive offset of more than 2 mV.

The capacitor was halved to 0.1 fF and the decoupling capacitor set to 40 fF.
At ss the reference then stays within 0.6 mV of its operating-point value at
every sampling edge, and both 2 mV decisions are correct at every corner.
