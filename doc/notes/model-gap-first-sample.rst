Gap run's first sample too close to the pulse at N = 14
=======================================================

Case
----

The first model bench at tt with the gap runs (commit e894f47) stopped with
"ring B gap_n14: 2 falls of outp between 0.939 and 1.532 ns, fewer than
three". The gap runs at N = 20 and 24 had read their samples.

Cause
-----

Each sample's lag comes from a line through the free-running falls before it,
from 1.5 ring periods after the pulse. The first sample came 1 ns after the
pulse. At N = 14 ring B's period is 287 ps, so only two falls lay between
the end of the restart and the sample.

Fix
---

The first sample comes 1 ns or 6.5 ring periods after the pulse, whichever
is later, which leaves at least four falls before it. The lock and gap runs
at N = 14 at tt then gave a flop offset of +1.93 ps, with the reading
turning between +1.14 and +2.73 ps of lag (build runs of the same decks
beside the bench).
