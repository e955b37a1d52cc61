CPU time of the track bench's gap
=================================

Case
----

The track bench with the gap (commit e4dad67) took 1636, 1476 and 1713 CPU
seconds at tt, ss and ff (circuits of commit 2b03663, signoff sim track),
80.4 CPU minutes in all, against 13.0 over the three corners (about 4.3 a
corner) in the clean-clone run at f8b7578. It misses that budget six times
over. Earlier runs of the same work took 1788, 1246 and 1685 s, and 1180 s
at ss with the sample clock of commit 204120b, so one run's figure moves by
about 15 % with the host's load.

Cause
-----

The last stage's gap is 32 reference periods at N = 14 and 20 and 16 at
N = 24, so the six runs carry about 720 ns of ring B against about 140 ns
for the six pulses of each locked run before. Each run of 35 periods took
230 to 260 CPU seconds and each run of 19 periods about 130 s, at 4.9 to
5.4 ms a time point and one point every 3 ps. At N = 14 at tt and ff the
free run's step collapsed at 3 ps, so both gap runs there ran at 2 ps and
cost about half as much again. The free runs of 12.6 ns add about 25 s
each.

The time step cannot grow much. On a 6 ns free run of ring B at tt, band 8,
a largest step of 3 ps took 10.8 s and gave a period of 199.77 ps, 4 ps took
8.7 s and gave 199.87 ps, 5 ps took 7.4 s and gave 200.00 ps, and 6 ps with
trtol = 20 took 6.8 s with ±0.15 ps of numerical jitter from period to
period. Without a limit the time-step control settles near 2 ps (3010
points, 16.5 s, 199.70 ps). Gap runs at a largest step of 8 and 12 ps took
longer than the one at 3 ps and were stopped. The free run and the gap runs
must share one step (doc/notes/track-gap-reference.rst), so a larger step
saves at most about a third at 5 ps, and ring B's pulses were not checked
there.

Status
------

Open. The gap's length is the last stage's and cannot shrink on this bench
without changing what it checks. The CPU minutes need a decision on the
suite's budget, such as keeping N = 14 and 24 out of CI or taking the
minutes from another bench.

Later change
------------

Once the sample clock came from ref, the skew plus the flop's offset stayed
within 12.1 ps, and the search's last stage moved to a gap of 16 periods at
every ratio (doc/controller.rst). The bench then took 1068, 900 and 1088 CPU
seconds at tt, ss and ff (51.0 CPU minutes, three corners run side by side
with other work), with track_errors 0 at each.
