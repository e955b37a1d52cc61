Time step collapse at an injection edge
=======================================

The first full closed loop at tt, run through signoff with a 4 ps maximum step
and pure trapezoidal steps, stopped at 78.8 ns of its 681 ns with
``Timestep too small`` on node ``iref``. The time was 25 ps after the 20th
reference edge, where the pulse generator raises inj. Up to there the loop
had followed the 81 ns check run of the same deck, from a detector error of
-109 ps to +7.7 ps.

The top decks now set ``.option xmu=0.4``, which damps the trapezoidal rule
lightly. The ring bench met the same failure on a coarse code edge and ran
past it with damped steps, with a 2 ps step or with more load on iref. A 2 ps
step would double the 100 CPU minutes of the run, so the damping was chosen.
The full run with it is recorded in the loop document.
