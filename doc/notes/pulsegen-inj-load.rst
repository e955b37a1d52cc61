Pulse edges into the four injection switches
============================================

Case
----

With both of ring B's first two stages forced, inj drives four switches of
128 and 256 fins, 768 fins of gate against the single 64-fin switch of the
first cut. In the single-pulse runs the 10 to 90 % edges at inj were 29 ps at
tt, 36 ps at ss and 26 ps at ff, against 8 to 13 ps with the old load and
the 15 ps aimed at.

Cause
-----

The 24 and 16-fin driver was sized for the single switch.

Status
------

Open. The pulses still reach full swing and take back the whole phase error
at every corner (doc/injection.rst), so the driver was left as it is for
now. A tapered driver would sharpen the edges and move the pulse start, and
with it the sample clock, by about two gate delays.

The pulsegen block bench (``make bench BLOCK=pulsegen``) was rerun at commit
2d5a2a2 with the four switches. Its edges at the injection gate are 29.6 to
33.9 ps at tt and 34.9 to 41.0 ps at ss. In its gating deck at ss the pulses
peak at 0.582 V, 0.875 of vdd, under the 768-fin stand-in gate, so each is
counted as a runt against the deck's 0.9 vdd, while on ring B's own switches
they reach 0.635 to 0.660 V. At ff the deck of band 0 stops in its operating
point and gives no figure. The driver and the deck stay as they are, and the
item is listed as pulsegen_edges.
