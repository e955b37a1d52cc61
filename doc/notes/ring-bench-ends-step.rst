Step from the top band to the bottom one in the ring bench
==========================================================

Case
----

A ring bench that swept the bands up at no fine current and then again at
full fine current in the same transient failed at ss with doubled wires:
ring A's period moved 0.67 % across the window of band 0 at full fine
current, 2 ns after the step from band 31 at no fine current.

Cause
-----

The step takes the whole coarse current away and adds the whole fine current
at once, and vring has to fall from about 0.45 V to 0.33 V. The period was 4 %
short 0.7 ns after the step and still 1.1 % short after 2.1 ns.

Fix
---

Each fine setting that is swept alone runs in a transient of its own and
starts from the ring's start-up, as ring A's full sweep already starts from
band 0 at mid fine current, a step after which the period is within 0.03 %
of its later value in 1 ns.
