Stacked current sources too slow to settle
==========================================

Case
----

The mismatch study (``benches/mismatch_shares.py``, tt, 16 seeds) put 41 % of
the spread between the rings on the offset legs and 44 % on the coarse legs.
A stack of k devices of k/2 times the fins carries the current of the stack
of two at the same gate voltage (within 2 % at tt, ss and ff, 0 and 100 C,
DC) with 2/k of its threshold spread, so three stacked sources were tried.

- Offset as a stack of eight devices of 260 fins and coarse legs as stacks of
  four, still switched at their gates: sigma fell from 0.755 % to 0.387 % at
  tt (offset 0.486 to 0.080 %, coarse 0.503 to 0.251 %). The ring bench at ss
  then failed at ring A band 1 with no fine current, the period moving by
  0.42 % across the window after the step from band 0 (the bench allows
  0.3 %).
- Coarse legs as stacks of eight with their gates held on pbias and a pMOS
  switch at the top, 20 fins an LSB: sigma 0.361 % at tt (coarse 0.151 %),
  but the switch drop moved the band nearest 5 GHz from 11 to 13. With
  switches of 64 fins an LSB the coarse step came back to 42.2 uA at tt and
  37.4 uA at ss (DC), and the ring bench at ss failed at band 0: the period
  grew 4.7 % over the first 3.6 ns and was still moving at 3 ns.

Cause
-----

The stacks put up to 12,000 fins of gate on pbias in each ring, about 1 pF,
against a pbias diode of 0.3 mS. The line then settles with a time constant
of about 3 ns after every change of vring, which the drains of the stacks
couple into it, and after every band step. Gate-switched stacks also dump
their gate charge onto pbias as they turn on.

Fix
---

Not found in this revision. ring_source keeps its stacks of two, and the
rings' sigma stays at 0.755 % at tt. Stacked legs need a stiffer pbias line
in ring_source or bias (a diode of several units, or a local follower) before
they fit the band step.
