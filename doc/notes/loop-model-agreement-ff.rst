Model and settling run part at ff
=================================

Case
----

At ff the loop bench's settling run (band 9, pump trim 3, 2 ps step) and the
real-number model, started the same way with a 99.6 ps reference step, part
by 23.1 % of the step at the tenth reference edge, against the 20 % limit.
The settling run's detector error overshoots to 32.4 ps and the model's to
15.8 ps. At tt and ss the gap was 6.0 % and 3.5 %.

Cause
-----

Not found yet. The fine runs of band 9 at ff rise by S rather than by a
parabola, so the model's kv (the quadratic's slope at 0.50 vdd, 2.09 GHz/V)
is 7 % under the slope of the middle steps (2.25 GHz/V), but that accounts
for a small part of the overshoot. The pump unit is measured into a fixed
0.50 vdd, and the vtoi output at ff falls to a plateau near 100 MHz rather
than with one pole, and neither has been compared with the settling run's own
pump charge and pfine yet.

Status
------

Open. model_agreement is missed at ff on this branch.
