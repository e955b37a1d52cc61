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
with it the sample clock, by about two gate delays. The pulsegen block bench
and its gating deck were not rerun with the new load; the gating deck's
stand-in gate now carries the 768 fins.
