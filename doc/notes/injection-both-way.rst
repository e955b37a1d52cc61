Injection forcing only one side of ring B's first stage
=======================================================

Case
----

With one nMOS from outp of ring B's first stage to vss, single pulses at tt
advanced a slow ring B by 0.016 period at most, while they retarded a fast
one by up to half a period. In the closed loop ring B ran about 0.4 % slow
with pulses on and slipped a cycle every 13 reference periods
(loop-ring-b-slow.rst).

Cause
-----

The stage's latch held outn low, and the outn half of the ring restored
outp's timing as soon as the pulse let go. Forcing both halves of stage 1
alone then advanced a slow ring, but a fast ring whose stage 1 had already
fallen was only held, so the correction depended on how much of its early
edge the pulse covered.

Fix
---

The pulse now drives an nMOS from outp to vss and one from outn up to vring
on stage 1, and the same pair on stage 2, which is instanced with both its
pairs swapped so that the same two switch types pull n2 down and p2 up. Every
switch in ring A, and those of ring B's stage 3, have their gates at vss. The
pull-down is 128 fins and the pull-up 256 fins, because the pull-up has only
vdd - vring of gate drive. Single pulses at 24 offsets now take back 0.89 to
1.04 of the offset on both sides at tt, ss and ff (doc/injection.rst).
