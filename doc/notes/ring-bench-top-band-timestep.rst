Time step collapse at the top band at ff
========================================

With the 3.5 LSB fine span and the PTAT bias, the ring bench at ff stopped at
56 ns with ``Timestep too small`` on node ``iref`` in both rings, at band 31
where vctrl steps from vss to 0.50 vdd and the ring runs near 9 GHz. With the
4 ps maximum step the ring had 27 steps a cycle there. The same deck ran past
the failing point with a 3 ps step, and a scratch run of band 31 at 0 C with
20 % more reference current failed in the same way at 4 ps and ran at 2 ps.

The bench now steps at 3 ps at most (36 steps a cycle at 9 GHz), and a whole
run takes 545 to 690 CPU seconds a corner, against about 600 planned.
