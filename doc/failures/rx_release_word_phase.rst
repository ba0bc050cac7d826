RX divider release and the trained slip
=======================================

What failed
-----------

The first trained lane at tt compared 128 bits with 57 errors, all at the trained
slip. The TX bits decoded at the pad had no error, every ``rx_d`` byte held the
slicer decisions that the model's framing gave it, and the slicer decisions
matched the model's decisions for the same samples bit for bit. The received words
matched the sent words exactly 2 bits away from a whole word.

Cause
-----

The RX divider counts 16 samples a word after its release. The model released it
during training at sample 76172, which is 12 modulo 16, and the lane at the first
edge after 1.5 ns, sample 14. The word that the divider frames therefore started 2
samples, so 2 bits, later in the lane than in the model, and the slip that
training found no longer lined the words up.

Fix
---

The training harness returns the byte phase of its last divider release. The lane
releases its divider at the first edge after 1.5 ns whose first sample has the same
phase modulo 16, so the divider starts the lane's words where the model's started,
and the trained slip holds.
