Superposed residuals in the link model
======================================

What failed
-----------

The first edge model gave a closed peak-distortion eye at ss and ss_cold (at ss the
lowest 1 was 143 mV and the highest 0 265 mV at the best phase), so the estimate at
1e-15 was zero while the lane's transistor eye at ss was 197 mV high. Once that was
mended, the model's eye on the ss lane's own bits came out 23.5% wider than the
transistor eye at the trained reference, against the 20% of the agreement row.

Cause
-----

Both came from adding responses that the driver does not add.

- A neighbour's edge on a victim held high leaves a slow residual, because the
  settled follower holds the line weakly (15 mV is left 10 UI after the edge at ss).
  Superposed, that residual ran on through the victim's later falls and into its
  zeros, and the worst case stacked the residuals of rising neighbours while their
  falls came on a low victim, which recovers quickly. The highest 0 rose by about
  180 mV.
- A fall that comes one UI after a rise starts while the follower is still
  climbing. Superposed, the rest of the rise kept pushing the line up through the
  fall, so a lone 1 fell late (202 mV against 148 mV on the transistors, 12 ps after
  the fall's onset at ss) and the line then went 80 mV below ground.

Fix
---

The victim's fall now ends both. A held-high residual is scaled by the share of the
fall still to come, and a rise is cut at the fall's onset, after which the line
follows the fall response from the level the rise had reached. The worst-case eye
at ss is 154 mV high and 0.51 UI wide at the trained codes of the stored ss block
run. In the CI run of commit 1af078a the estimate at 1e-15 was 0.321 UI at ss and
0.369 UI at ss_cold, and the model agreed with the ss lane within 3.6% in height
and 9.4% in width. The rules and their tests are in the Link model notes, under Edge
superposition.
