Time step collapse at an injection edge
=======================================

The first full closed loop at tt, run through signoff with a 4 ps maximum step,
stopped at 78.8 ns of its 681 ns with ``Timestep too small`` on node
``iref``. The time was 25 ps after the 20th reference edge, where the pulse
generator raises inj. Up to there the loop had followed the 81 ns check run of
the same deck, from a detector error of -109 ps to +7.7 ps. A second run with
the trapezoidal rule damped (``xmu=0.4``) stopped the same way at 10.8 ns, at
the third inj edge.

The iref node moved by less than 1 uV around that edge, and pbias by 6 mV, so
the circuit itself was quiet. The deck of the second run, restarted from its
initial conditions, ran through the same edge to 12 ns with a 2 ps maximum
step. It also did so with 4 ps and a 500 fF iref capacitor, which would
change the bench's iref source. The closed-loop decks now take a 2 ps maximum
step, which costs about twice the CPU time of 4 ps.
