Jitter bench: ring B's drift passed into the kicks' steps
=========================================================

The jitter bench takes ring B's impulse sensitivity from charge kicks in one
free-running transient, each step read from clkout's edges before and after
its kick. The first fit took the edges as t0 + n T + a n^2 plus the steps.
At commit 3c288f9, with 24 kicks at outp, the check against kicks of twice
the charge, taken point by point, reported a 33 % departure and failed the
bench. In a development run with 40 kicks at outp and the same fit, whose
phases walk once round the cycle, the first and the last kicks gave two
different curves where they meet near 0.8 cycle, -1.67 ps/fC from the first
kicks against -1.10 ps/fC from the last, and the fit left residuals of
7.8 fs rms.

Cause: ring B's period still drifts over the run, by about 0.01 ps a period
at first, as its bias lines settle after the start. A line and a square term
cannot follow that settling, so the fit passed the difference into the
steps of the early kicks.

Fix: talring.jitter.kick_steps fits the drift as a Legendre polynomial of
order 8 in the edge count, which the steps, being sharp, cannot trade
against. On the same edges an order of 6 already left 0.9 fs rms. On a
synthetic ring that settles by 2 ps with a 5 ns time constant the steps
come back within 1 % (a unit test), against over 5 % with a line. In the
bench at commit d3a3d57 the first and last kicks near 0.8 cycle agree
(-1.15 and -1.13 ps/fC). The linearity check now compares the ISF's rms and
dc terms, which the estimate uses, rather than single points at phases that
the two runs do not share, and kicks of twice the charge move them by 2.0 %.
