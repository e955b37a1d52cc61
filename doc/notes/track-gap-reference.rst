Free-running reference of the track bench's gap
===============================================

Case
----

The first gap run at tt, N = 20, ring B 0.05 % slow on a reference from a
3.5 ns free run, drifted 2.85 ps a reference period in the gap instead of
2.0 ps. ε measured on clkout in the gap was -0.071 %, and over 32 periods
the drift was 27 ps more than planned.

Cause
-----

Two effects, both of the simulation. Ring B's vring settles over about
10 ns from the operating point, and its period grew from 199.66 to 199.78 ps
over that free run. In the gap, after 16 ns, it held at 199.78 ps. The
simulated period also follows the largest time step: a 6 ns free run at
band 8 gave 199.70 ps at 2 ps (the step that the time-step control itself
settles at), 199.77 ps at 3 ps, 199.87 ps at 4 ps and 200.00 ps at 5 ps. The
injection bench's free run (2 ps, 0.25 to 1.2 ns) and locked runs (3 ps)
therefore differ by about 0.035 % in ring B's frequency before any
settling, which the gap would multiply into 45 ps over 32 periods.

Fix
---

The track bench runs its own free run at the gap runs' 3 ps step, with the
pulses off and ref running at 250 MHz as in a gap, for 12.6 ns, and takes
the frequency over the last two reference periods (commit 51d1efe). Where
that run's step collapses and it is rerun at 2 ps, the gap runs of the ratio
take 2 ps as well (commit 4ded703), as at N = 14 at tt and ff. ε measured in
the gap then lies within 0.0025 % of ±0.05 % at every ratio at tt and ff,
and at ss within 0.0025 % at N = 14 and 20 and 0.0082 % at N = 24. The
bench prints it beside each case.
