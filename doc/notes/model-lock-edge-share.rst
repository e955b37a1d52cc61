Model lock edge held by the share
=================================

Case
----

In the first model bench run with the measured pulse at ss, the transistor
run held ring B locked on clkout at 2.266 % fast at N = 20 in band 10, but
the model's own lock range at the same band and ratio came out 2.212 % fast.

Cause
-----

The model's pulse took back the small-offset share s = 0.885 of ring B's
phase and was only limited by each side's largest correction. A locked
ring B then sits at the phase N eps / s, which passes half a cycle before
N eps reaches the correction at 2.266 %, so the model slipped at
s / (2N) = 2.212 %. The transistors' transfer rises with the offset, from
0.92 of a 0.05 cycle offset to 1.03 of a 0.46 cycle one on the fast side at
ss, which the single share did not hold.

Fix
---

The pulse's step now rises from s abs(theta) at small offsets to the whole
offset at the side's largest correction C, as s abs(theta) + (1 - s)
theta^2 / C, and never passes C. A locked ring B then reaches the edge at
the phase C, inside half a cycle, so the model's edge is the confirmed one
whatever the share. tests/test_system.py runs the model's lock range at
shares of 0.95 and 0.7 with both sides in either order.
