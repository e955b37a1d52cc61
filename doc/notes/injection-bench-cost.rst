Injection bench run time
========================

Case
----

The injection bench took 34 CPU minutes at tt and 36 at ff, three times its
budget of 12 a corner. Six locked runs of one run-in period and eight reference
periods took about 170 s each at a 2 ps step, the 64 seeded pairs about 8 s
each, and the trimmed worst seed, a whole pair locked over eight periods,
about 360 s.

Cause
-----

Nearly every time point of the pulsed decks sits at the step limit, so their
cost follows the simulated time and the step, not the activity. The counts
over eight periods and the 1.4 ns seed decks were longer than their results
need: a locked ring takes back about 0.95 of its error at each pulse, and a
seeded pair started with its outputs apart holds its period to 0.02 % from
its second cycle.

Fix
---

Every deck starts its rings apart with ``.ic``. The locked runs count four
reference periods at N = 20, both sides, and two at N = 14 and 24, where
only the side with the smaller transfer bound runs locked, all at a 3 ps
step with the rerun at 2 ps. The stretch ratios take six offsets a side in
the single-pulse deck, against twelve at N = 20, at a 2.5 ps step. The
seeded pairs run 0.8 ns and are measured from 0.19 ns, without the pulse
generator, which is held off in them anyway. The spur run keeps the
generator, placed last in its subcircuit so that the other devices draw the
same offsets, and the bench fails unless ring A in the spur run is within
0.05 % of its seed run. The trimmed spur counts four periods. A corner now
takes about 13 CPU minutes (doc/injection.rst).

The locked runs count eight periods again, on both sides at every ratio,
and every ratio takes 24 offsets, which costs about 12 CPU minutes a corner
(doc/notes/ci-cpu-time.rst).
