Time step collapse at a reference edge in the injection bench
=============================================================

Case
----

The single-pulse deck of ring B stopped with ``Timestep too small`` at the
corner of the reference PWL source, at 2.12 ns of 21 ns at tt, and the same
deck with KLU stopped at 10.9 ns. The node named was a bench source
(``ven#branch``), which does not move.

Cause
-----

The collapse comes at a breakpoint of the reference source, as in the loop
bench (loop-inj-edge-timestep.rst), and moves with the step and the solver.
One free-running seed deck at a 5 ps step also stopped 91 ps after its
operating point, on the iref node, and stopped again at 4 ps.

Fix
---

The bench decks take ``minbreak=1e-15`` and ``rshunt=1e9``, put every PWL
corner on a 0.1 ps grid, and use the default solver. The failed deck then
ran through the same edge at 2 ps and at 1.6 ps, and the seed deck ran at
2 ps. A deck that still collapses is rerun once in its own folder at 0.8 of
its step or 2 ps, whichever is shorter, and a second collapse fails the
bench.
