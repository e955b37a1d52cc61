Reference edges off the PWL grid read as a phase walk
=====================================================

Case
----

In the first injection bench run at ff that tested the phase walk, locked
runs whose clkout count was exact and whose later edges were steady to
0.01 ps failed the 0.1 ps a period limit with walks of 0.105 to 0.127 ps.
The delay from the reference edge to clkout's first rising edge alternated
between two values, for example 31.34 and 31.46 ps at N = 24.

Cause
-----

The bench writes its PWL corners on a 0.1 ps grid. The reference period
of a locked run, N (1 + ε) over ring B's frequency, is not a whole number
of grid steps, so each edge was rounded by a different amount, up to
0.1 ps apart from one period to the next. That is a real jitter of the
stimulus, and it is the whole allowance of the walk test.

Fix
---

The reference period and the first edge of every locked and spur run are
rounded to the grid before the edges are laid out (on_grid in
benches/injection.py), so every period of the PWL is the same to the
grid. The error that this changes is under 0.003 %. The track bench uses
the same rounding.
