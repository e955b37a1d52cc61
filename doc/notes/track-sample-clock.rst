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

Status
------

Open. On the track bench, ring B locked 0.05 % slow still reads late low at
tt, ss and ff, so the real sampling instant falls after ring B's edge at the
lock phase by more than the 2 ps that 0.05 % moves it. The fall also moves
with the pulse width, 12.5 ps after smp at ff against 1.7 ps at tt at
N = 20. The sample must be timed from the same edge that ends the pulse, or
the pulse end held at half the period within about 2 ps (doc/injection.rst).
