Ring runs of the model bench too short for band 0
=================================================

Case
----

On the analog with the PTAT share in the ring currents and the 3.5 LSB fine
span, the model bench stopped at its first ring run: "ring band 0 at vctrl
0.00 vdd: no oscillation (only 2 rising crossings of 0 between 3e-09 s and
4e-09 s)". Band 0 at mid fine is now about 2.98 GHz at tt, and lower at
vctrl 0 and at ss.

Cause
-----

Every ring run measured a fixed 1 ns after its 3 ns start, which holds
fewer than three rising edges below about 3 GHz.

Fix
---

Each ring run now lasts until it has measured ``RING_PERIODS`` (six) periods
at a floor of 2.0 GHz x ((8 + K) / 8)^0.6 for band K, which lies below the
band at every corner: 3.0 ns at band 0, 1.8 ns at band 10 and 1.16 ns at
band 31. The window is kept in whole picoseconds and the frequency is taken
up to the run's last point, since a first cut with the unrounded stop time
asked for a window a fraction of a picosecond past the data.
