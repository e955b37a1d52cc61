Pulse generator driver for the four switches
============================================

Case
----

The comment on the pulse generator's driver promised edges under 15 ps
into the injection gate. With the four switches on inj, 768 fins of gate,
the 24 and 16-fin driver gave 29.6 to 41.0 ps in the pulsegen block bench
at tt and ss and 29 to 32 ps in the injection bench's single-pulse decks at
tt (pulsegen-inj-load.rst).

Cause
-----

The driver was sized for the single 64-fin switch of the first cut.

Fix
---

The nand now drives inj through a taper of 8/6, 24/16 and 64/40 fins
(commit b187af0). The single-pulse decks of the injection bench at that
commit give rising edges of 11.9 to 15.7 ps and falling edges of 12.2 to
12.9 ps at tt, and 10.3 to 13.3 ps and 10.6 to 11.1 ps at ff (10 to 90 %,
read at the decks' 2.5 and 2 ps steps), with the pulse reaching vdd. ss
was not measured. Besides the width, a slow inj edge
lets the generator's own noise and the switches' threshold move the instant
at which the forced state takes over, which is timing jitter on ring B. The
pulsegen block bench, whose gating deck carries a 768-fin stand-in gate,
has not been rerun with the taper.
