Reference spur at ff on clkout's spectrum
=========================================

Case
----

With the transistor run started at the whole top's own lock point and the
spur read from clkout's spectrum over four steady reference periods, the
ref_spur row reads -35.72 dBc at tt, -36.51 dBc at ss and -33.76 dBc at ff
(loop bench, bench code of commit e2054fb), so ff misses -35 dBc by
1.24 dB. The count is 160 and the window steady at every corner.

Cause
-----

Ring B runs 0.088 % slow between pulses at ff with trim_b at +1, the code
that the model's tracking loop settles on. That offset alone gives
-35.3 dBc. The pulse adds a deterministic disturbance at every corner, a
period of about 193.4 ps across the pulse and 203.4 to 204.3 ps after it,
which alone gives about -42 dBc. At ff the transistor run with trim_b +2
(ring B 0.031 % slow) gave -39.19 dBc and with +3 (0.024 % fast)
-40.95 dBc, so the tracked code is one code short of the spur.

Fix
---

Not built. The tracking loop must settle ring B within about 0.06 % of its
best point, which lies slightly fast, or the pulse must disturb a ring B at
its lock phase less (pulse width against the stage-2 transition, switch
strength). Both are changes to the injection path and its track flop, whose
circuits the loop bench does not change. The bench keeps trim_b at the
tracked code, and the row is listed in signoff/pending.
