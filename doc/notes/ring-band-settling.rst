Slow band steps in ring_source
==============================

The ring bench at ss failed at band 16 with no fine current: the period moved
by 1.6 % across the measuring window after the step from band 15, where every
coarse bit toggles. The pull-ups turned the old legs off within a few
picoseconds, but the 2-fin pass devices took about 0.7 ns to bring the gate
of the 32-unit leg down from vdd to pbias, so the ring current dipped by 17 %
and recovered slowly.

The pass devices are now 8 fins. At ss the step from band 23 to 24 then
settles to 0.1 % of the final period within 0.5 ns (it took 1.3 ns before),
and the bench waits 0.8 ns after each band step and checks that the period
moves by less than 0.3 % across its window.
