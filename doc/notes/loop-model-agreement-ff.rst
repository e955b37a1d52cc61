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

Runs of the model's own step testbench on the ff parameter file show that a
higher loop gain there lowers the overshoot (kv x 1.5 gives 13.0 ps) and that
halving R raises it to 32.1 ps but slows the response, so the gap grows to
47 %. The settling run is both faster and less damped than the model, which
points at the proportional path: a pump pulse drives vctrl by Icp R, about
0.4 V at ff, far past vtoi's linear range, which the model's linear law and
single pfine pole do not clip. This is not tested yet.

Status
------

Open. model_agreement is missed at ff at commit 3227379.
