Sample clock of the track flop
==============================

Case
----

The first sample clock was one inverter from the pulse generator's reference
buffer, so that it would lead inj by the nand and the driver. In the first
single-pulse runs at tt it rose 22.7 ps before inj (29.5 ps at ss and
19.8 ps at ff), while ring B's outp at the lock phase falls about 6 ps after
inj rises. The flop would have sampled about 27 ps early, and the tracking
loop would have settled with ring B about 0.7 % fast (27 ps over the 4 ns
reference period), a spur near -17 dBc at N = 20.

Cause
-----

With both of ring B's first two stages forced, the lock phase is set by the
end of the pulse (injection-lock-phase.rst), and ring B's fall at lock lands
a few ps after the switches start to act rather than before them. The heavy
switch gate also slows inj, so inj crosses vdd/2 well after the nand fires.

Fix
---

smp now comes from the nand through three light inverters. At tt it rises
4.7 ps before inj at N = 20, and ring B's fall at the lock phase is 1.7 ps
after smp at N = 20 and 24 and 4.4 ps at N = 14 (injection bench, tt). The
flop decides about 1.5 ps after smp on the vernier decks.

Second cause
------------

Once the switches begin to conduct they pull ring B's outp low whatever its
phase, so the flop must decide before them. At the pulse width of the
first cut, W + d was above half the period at tt and ff, and ring B's fall
at the lock phase came after the switches had taken outp, so a slow ring B
read low as well.

Second fix
----------

The shorter pulse (injection-pulse-width.rst) puts ring B's fall at the
lock phase 4.2 ps before inj crosses vdd/2 at tt and 8.2 ps at ss, about
where the switches begin to conduct, and smp now comes from the nand through
one 8/4-fin inverter beside the driver, so that it leads inj by the
driver's extra delay into the switch gates. The fall at the lock phase is
then 4.4 ps after smp at tt and 3.2 ps at ss at N = 20 (injection bench,
commit c4ed415), against the 1.5 ps that the flop takes to decide.

Status
------

Open. The flop still decides 2 to 3 ps before ring B's fall at the lock
phase at tt and ss, which is about the 2 ps that a 0.05 % error moves it.
At ff the fall lands 3.2 ps after inj rather than before it, and 10.1 ps
after smp, so the flop samples about 9 ps early, because the pulse end plus
ring B's restart is still above half the period there. A sample clock taken
from the timing node itself, ahead of the pulse end by a share of the
starved delay, would follow the lock phase over the corners, and is not
built. On the track bench at tt (commit 6c39f6e), ring B locked 0.05 % fast
and 0.05 % slow both read late high, the opposite of the earlier all-low
result, as the flop now decides before the fall. The results are in
doc/injection.rst.
