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

At ff and 0.665 V ring A in the bands near 5 GHz runs about 6.5 % faster
at 100 C than at 0 C at a fixed code, against +3.0 % in band 16 at the ff
corner (0.735 V). The lower half of the fine range is short against that:
in band 9 at 100 C vctrl at 0 and at 0.50 vdd give 4.9527 and 5.2701 GHz,
so it reaches 6.0 % below mid. At ff_hot_rc band 9 sits 1.0 % below
5.0 GHz at 0 C, so at 100 C it must come down 5.1 % from mid, near the
end of that reach. At ff_hot band 7 sits 1.8 % below 5.0 GHz at 0 C, and
the same drift leaves it 15.4 %. The miss is that drift together with
where the target falls inside the band chosen cold.

The PTAT share of bias is not what sets the drift here. Its resistor
follows rscale, so the share is about a fifth larger at ff_hot (R at 0.8)
than at ff_hot_rc (R at 1.2), yet the drift of the band in use differs by
0.14 points between them. The drift is the ring's own at ff and low
supply, the behaviour that the lighter latch brought
(doc/notes/ring-latch-temperature.rst, ring_drift_bands).

Fix
---

No small, local fix was found. A PTAT share retuned through Rpt would
move the drift by far less than the first estimate (about 1.6 points for
a share of 16 uA), on the evidence above, and a wider fine span moves the
mid of each band with it, so the share needed hot stays as small. The
fix belongs with ring_drift_bands, a stage or latch whose own temperature
coefficient at ff and 0.665 V is smaller, and it must then be run at
ff_hot_rc and at ss_cold_rc, where band 16's drift is +4.38 and -2.68 %.
The case stays listed until then.
