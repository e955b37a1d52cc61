Ring bench sweep lagging the top bands
======================================

Case
----

With the band settle cut to 0.3 ns in every band, the ring bench at ss with
doubled wires read fmax_ghz 7.308 GHz against 7.328 with the former 0.7 ns
settle and 3.5 periods, and 8.660 against 8.674 GHz at tt. The gap grew with
the band, from nothing at band 0 to 0.26 % at band 31, at no and at full fine
current alike, while the drift across each window stayed below 0.09 %.

Cause
-----

A band step has a slow part. Ring A stepped once from band 10 to 11 or from
28 to 29 at no fine current and held for 8 ns (a deck of the bench run
outside signoff, ss, doubled wires) runs with a
period 0.07 to 0.10 % long 1 ns after the step, and the period returns with
a time constant of about 2.5 ns. In a sweep each step adds its slow part
before the last has gone, so the ring lags its settled frequency, and by more
the shorter each band is held. The top bands have the shortest windows, and
were held for under 0.9 ns. A window of three periods is too short to show
this in the drift.

Fix
---

The bench holds each band for 1 ns at least and waits longer than 0.3 ns
where the window is shorter than 0.7 ns. fmax_ghz then reads 7.318 GHz at ss
with doubled wires and 8.669 at tt, within 0.14 % of the former readings,
for 11 and 19 more CPU seconds. The former settle read the same bands low
too, by less. A shift of this size leaves every row far from its limit.
