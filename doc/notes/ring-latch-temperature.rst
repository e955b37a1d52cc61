Temperature drift at ff with the lighter latch
==============================================

Case
----

With the stacked, steered sources and the latch at a quarter of its former
strength, the ring bench at ff (``signoff sim -j 1 signoff/talring.toml ring
--corner ff``, at commit 764db10) chose band 7 at 0 C and band 5 at 100 C in
its run with doubled wires. Band 7 runs at 5.016 GHz at 100 C with no fine
current, above the 5.0 GHz target, so temp_hold_pct read -2.2 % (84.9 % the
other way). The temp_hold row is judged on the nominal run, which chose
bands 6 and 5 and read 17.0 and 75.8 %, inside 10 to 90 %, but with less
room than the 18.3 % of the former stage.

Cause
-----

The PTAT share of bias was set for the former stage, whose drift at a fixed
code and 0.50 vdd was +0.9 % at ff and -1.7 % at ss in band 16. With the
lighter latch the ring gets faster as it warms at ff, +2.9 % in band 16 and
+7 % in band 4 from 0 to 100 C (the run with doubled wires), while at ss
band 10 rises only 1.3 %. The likely cause is that the latch current, which
fights each transition and slowed the warm ring, is now a quarter of what it
was. The spread of the drift between ss and ff is now about
4 % against 2.7 % before.

Fix
---

Not made in this revision, as the nominal run meets the row. A smaller PTAT share would pull ff
back at the cost of ss, where a band chosen at one end already needs 39 and
47 % of the span at the other. A latch between a quarter and the full
strength would restore part of the former drift and give back part of the
matching. Neither was run.
