Temperature hold at ff_hot_rc
=============================

Case
----

The ring bench at the crossing ff_hot_rc (ff, 0.665 V, 100 C, R and C at
1.2), run by ``make crossings`` on the circuits of commit 3cfa287
(schematic), gives temp_hold_pct 6.88 and 78.95 %, so the project row
temp_hold (10 to 90 %) misses by 3.1 points. The band chosen for 5.0 GHz
at 0 C is band 9, and at 100 C band 9 needs only 6.88 % of its fine
current span to come down to 5.0 GHz. The other crossings hold, at 15.42
and 83.78 % (ff_hot), 38.62 and 46.69 % (ss_cold) and 47.12 and 49.01 %
(ss_cold_rc).

.. list-table:: Ring A at vctrl 0.50 vdd, ring bench's temperature runs, schematic
   :header-rows: 1

   * - Crossing
     - band chosen at 0 C
     - its frequency at 0 C, GHz
     - at 100 C, GHz
     - drift
   * - ff_hot_rc
     - 9
     - 4.9485
     - 5.2675
     - +6.45 %
   * - ff_hot
     - 7
     - 4.9105
     - 5.2340
     - +6.59 %
   * - ss_cold_rc
     - 8
     - 4.9582
     - 4.9920
     - +0.68 %
   * - ss_cold
     - 10
     - 4.9727
     - 5.0339
     - +1.23 %

Cause
-----

At ff and 0.665 V the ring in the bands near 5 GHz runs about 6.5 %
faster at 100 C than at 0 C at a fixed code, against +3.0 % in band 16 at
the ff corner (0.735 V). The fine range below mid is short: in band 9 at
100 C vctrl at 0 and at 0.25 vdd give 4.9527 and 4.9615 GHz, against
5.2701 GHz at 0.50 vdd, so the lower half of the range reaches about 6 %
below mid, and the first quarter of it lies in vtoi's dead zone. At
ff_hot_rc band 9 sits 1.0 % below 5.0 GHz at 0 C, so at 100 C it must come
down 5.1 % from mid, near the end of that reach. At ff_hot band 7 sits
1.8 % below 5.0 GHz at 0 C, and the same drift leaves it 15.4 %. The miss
is that drift together with where the target falls inside the chosen band.

Fix
---

The PTAT share of bias adds most of the rise at ff. The share grows as the
absolute temperature, so from 0 to 100 C it raises the 19 uA share of
25 C by about 6.4 uA, about 18 % of the whole bias current, which at the
ring's f against I law is about +10 % of frequency. A PTAT share of 16 uA
(Rpt and Rpt2 at 2.8 kOhm times rscale, and the fixed share raised to keep
the 37 uA at 25 C) would take about 1.6 points off the drift at every
corner. That estimate gives about 18 % at ff_hot_rc, moves ss's band near
5 GHz from about +1 % to about -0.5 % (temp_hold there 38.6 and 46.7 % at
present) and makes band 31's drift at ss, already -5.4 %, about 1.6
points worse (ring_drift_bands). It is not made here, because it moves
every ring figure, and it would have to be run at every corner and
crossing.
