Settling run stalls at a detector edge
======================================

Case
----

In the clean-clone CI run at commit f7d3785 the settling run at ff stopped
at 11.1 ns with ``Timestep too small`` on node ``iref`` at its 5 ps maximum
step, after singular matrix warnings on the internal drain node of the pump's
dump capacitor (``xcp.ndc``). The bench then made the whole run again at 2 ps,
which took 595 of the bench's 2079 CPU seconds. The same deck stopped at
11.06 ns with a 4 ps step, and with a 10 or 20 ps step it stopped at the
first divider or reference edge, near 1.0 or 1.15 ns, at tt as well as at ff.
Raising ``itl4``, damping the trapezoidal rule (``xmu=0.2``), Gear's rule,
a larger ``gmin``, tighter ``vntol`` and ``abstol``, or the default sparse
solver in place of KLU gave the same stall at the same edge.

Cause
-----

The run is quiet between the detector's edges, and with the default
truncation error limits nearly every step grows to the maximum right up to
an edge (97.5 % of the steps of the 5 ps run at tt were at 5 ps). From a
step that long, Newton's method cannot find the detector's switching point
at any shorter step, and ngspice gives up. Where the step at the edge stays
short enough the run goes through, which is why 2 ps always did and 5 ps did
everywhere but ff.

Fix
---

The run itself now takes ``.option trtol=1 chgtol=1e-16``, tighter limits
on the truncation error, which cut the step ahead of each detector edge. With
them the decks of the CI run went through at 10 and 20 ps at tt and at ff
(each option alone still stopped). At 20 ps the step sequence moved by up to
2.1 ps from the 5 ps run at tt, mostly the model oscillator's own phase
error over long steps, so the run takes 10 ps, and the bench no longer makes
a stalled run again at a shorter step. The pre-run keeps its 2 ps step and
the default limits. The comparison with the runs at the old steps is in the
note on CI's CPU time.
