Switched stacks with their gates on pbias
=========================================

Case
----

The first version of the fourth ring_source kept every stack of eight on
pbias and switched each coarse leg with a pMOS of 32 fins an LSB between
the top of its stack and vring, driven by a local inverter. A leg that is
off then carries no current, and its stack rises to vdd. The sweep of ring A
of the ring bench at ss (run outside signoff, on the same deck) failed the
0.3 % settling check in eight windows. The worst were band 1 at mid fine
current, 0.59 % after the step from band 2, band 7 by 0.43 % and band 3 by
0.37 %.

Cause
-----

A leg that turns on takes its eight devices from zero drain voltage, where
the whole channel is inverted, to saturation, and the gates give up part of
their channel charge to pbias. The gate area on the line is about 12,000
fins a ring, and the bias diode of two units restores it with a time
constant of a few nanoseconds. The kick is a ninth or so of that of a
switched gate, but it still moves every leg of both rings for longer than
the 0.8 ns that the bench waits.

Fix
---

The coarse legs now steer their current. A second pMOS of 12 fins an LSB,
with its gate on the coarse bit, takes the current of a leg that is off to
vss. Its gate-source voltage holds the top of the stack at about 0.34 V,
near vring, so the stack carries the same current in both states and
nothing charges or discharges on pbias when a bit changes. The same sweep
then settled within 0.08 % of every band step at ss. Each ring draws its
whole coarse current at every code, about 1 mA more at 5 GHz.
