pulsegen bench start at ss and 0 C
==================================

Case
----

The pulsegen block bench (``benches/blocks/run_block.py pulsegen
ss_cold``) at the crossings ss_cold and ss_cold_rc (ss, 0.665 V, 0 C, R
and C at 1.2 and at 0.8), on the circuits of commit 3cfa287, stopped in
the operating point of its band 0 deck at both. Dynamic gmin, true gmin and source stepping failed, then the
transient operating point, with the matrix singular at ring stage 1 and
outp. The band 31 deck ran. The same bench stopped the same way at ff at
commit 2d5a2a2 (pulsegen_edges).

Cause
-----

The deck starts the ring with ``.ic v(outp)=0 v(outn)={vdd}``, which holds
outn at the full supply for the operating point while ring_source feeds the
stages from vring, under 0.4 V in band 0 at ss and 0 C (0.39 V at 5 GHz).
The stage at outn is then held far from any state that it reaches, and the
solver fails there. The ring and
injection benches start their rings at outp 0 V and outn 0.3 V instead.
The same band 0 deck with only that line changed to ``v(outn)=0.3``, run by
hand outside the bench, found its operating point and ran to its stop
time. With the 20 uA reference moved to the form of the buffer deck (the
source to ground with 1 MOhm across it) and the old start, it still
failed.

Fix
---

``benches/blocks/pulsegen.sp`` now starts the ring at outn 0.3 V, as the
ring and injection benches do (commit 2930f15). The bench then ran whole
at ss_cold and ss_cold_rc, and at tt, ss and ff. Its figures are in
doc/injection.rst; the widths and edges miss the first cut's criteria at
the ss corner and crossings as listed under pulsegen_edges.
