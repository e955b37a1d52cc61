Slow side of the lock range on clkout
=====================================

Case
----

Counted on clkout (injection-clkout-count.rst), the single-pulse bound on
the slow side at N = 20 was 1.93 % at tt (band 8), 2.12 % at ss (band 10)
and 1.90 % at ff (band 6) with the pulse generator of commit 56b9cc0,
against the 2.0 % of the specification. At ff the bench's locked run at
1.85 % slow counted 160 with a 15.7 ps high pulse on clkout, and one at
1.66 % held with 24.8 ps.

Cause
-----

A slow ring B rises just before the pulse, and the switches pull outp down
again soon after. The high time of that last edge is about T - W - d + s - δT,
where T is the ring period, W the pulse width, d the restart delay after the
pulse, s the delay to the switches' action and δ the offset in cycles.
The buffer passes the edge only while that time exceeds its own minimum,
so the slow side ends near 1 - (W + d)/T. With its 26 to 37 ps edges, inj
also turned the switches on before its mid point and off after it, which
added to the forced time. The pulse was 0.42 of the period at tt and 0.44
at ff.

Attempts
--------

Each attempt ran the injection bench's single-pulse deck (benches/injection.py
at commit cf008ed, schematic) on the changed cells outside signoff, with
offsets of 0.36 to 0.46 cycle at 0.01 to 0.02 steps near the edge.

.. list-table:: Attempts at N = 20, clkout transfer bounds fast / slow (%)
   :header-rows: 1

   * - change
     - pulse / period
     - tt
     - ss
     - ff
   * - none (commit 56b9cc0)
     - 0.417 / 0.419 / 0.437
     - 2.55 / 1.93
     - 2.27 / 2.12
     - 2.29 / 1.90
   * - 1. tapered driver (8/6, 24/16, 64/40 fins)
     - ff 0.400
     - not run
     - not run
     - 2.30 / 2.06
   * - 2. driver, the two 1-fin delay inverters removed, sample clock three inverters after the taper
     - 0.306 / 0.285 / 0.341
     - 2.27 / 2.28
     - 2.24 / 2.26
     - 2.30 / 2.31
   * - 3. as 2, sample clock from the nand
     - 0.308 / 0.288 / 0.343
     - 2.26 / 2.28
     - 2.23 / 2.26
     - 2.30 / 2.31

Fast bounds of 2.27 to 2.30 % in the fine decks are the largest offset
that they held, not an edge. The third is the design (commit b187af0), and
its figures from the injection bench itself are in doc/injection.rst.

Fix
---

The pulse generator drives the four switches through a taper of 8/6, 24/16
and 64/40 fins, which gives 11 to 14 ps edges, and the pulse end follows
the timing node through two inverters instead of four. The pulse is now
0.29 to 0.34 of the period at N = 20, and both sides of the lock range sit
near 2.25 % at every corner. The shorter pulse no longer sets the whole
state at ss for small slow offsets, where a pulse takes back only 0.67 to
0.78 of the offset, against at least 0.87 on the fast side.
