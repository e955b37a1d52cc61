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

Third cause
-----------

On the track bench at tt (band 12) and ss (band 16), ring B's outp at the
lock phase crossed mid-swing 0.2 ps before the rise of smp with ring B
0.05 % fast and 3.7 ps after it with ring B 0.05 % slow at tt, and 0.3 and
4.4 ps after it at ss, and the flop read late high on both sides at both
corners. The flop decides within about half a picosecond of smp crossing
vdd/2, not 1.5 ps after it, so it decided before both falls. In a trial
with the smp pull-up cut to 4 fins, smp rose 3.5 ps later at tt and 4.9 ps
later at ss, and both sides read low.

Third fix
---------

The smp inverter's pull-up is now 5 fins, which puts the decision between
the two falls at tt and ss. The track bench reads late at the last three
of six locked reference periods. The first pulse meets ring B at any
phase, and each pulse takes back 0.85 to 0.95 of the offset, so the second
pulse still carries about 2 ps of the first one's offset, which is the
whole signal of a 0.05 % error, and it read wrong at tt.

Status
------

Met at tt and ss, open at ff. On the track bench at commit bcc1322, ring B
0.05 % fast read late 0, 0, 0 and 0.05 % slow read 1, 1, 1 at tt (band 12)
and ss (band 16), and at ff (band 9) both read 1, 1, 1. With the 8-fin
pull-up at ff,
ring B's outp crossed mid-swing 4.5 ps after smp with ring B 0.05 % fast
and 6.4 ps after it slow, only 1.9 ps apart against 3.9 to 4.1 ps at tt
and ss, since the fall at the lock phase lands within 3 ps of inj's mid
point there and the switches already pull outp. The decision would have to
come about 5.5 ps after smp at ff and about 1.5 to 2.5 ps after it at tt
and ss, and a fixed inverter delay is shorter, not longer, at ff. A pulse
whose end plus ring B's restart sits as far below half the period at ff
as at tt, so that the lock-phase fall lands before the switches act at
every corner, is the fix, and is not built. A sample clock taken from the
timing node cannot come earlier than the start of the starved ramp, which
is where the decision already is.
