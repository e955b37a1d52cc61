Closed loop on transistors too long for a corner run
===================================================

Case
----

The ``loop`` bench first ran the whole top on transistors from the predicted
lock voltage for five of the loop's slowest time constants and ten reference
cycles, 681 ns at tt. The top holds 561 device instances (two rings of 85, the
divider 112, pulsegen 73, cp 49, preset 40, pfd 32, two buffers of 23, track
17, vtoi 12, bias 10). With the 2 ps maximum step that the inj edges need, the
run at tt advanced about 4.6 ns a CPU minute (120 ns after 25.8 CPU minutes),
so the whole run needs about 148 CPU minutes a corner. That is over the
30 minutes a corner for which the specification allows one run, and over the
whole time that CI has.

Cause
-----

Every BSIM-CMG evaluation through OSDI costs about 9 us, and two 5 GHz rings
with their buffers, the divider and the pulse generator switch on every step,
so the cost grows with the device count and the settling time together.

Fix
---

The bench now runs the two-run form. The settling run keeps bias, vtoi,
preset, pfd, cp and the filter on transistors and replaces ring A and its
divider with ``analog/behavioural/replica_model.sp``, a phase-domain model
whose frequency against vctrl is the quadratic fit of the same bench's ring A
runs at that corner. It starts at the predicted lock voltage with the 100 ps
reference step and lasts the full settling time. The second run is ten
reference cycles of the whole top on transistors, started from the settled
vctrl and vc1 with the reference a further 10 ps ahead of the settled detector
offset, and shows ring B's count, the sign of the pump's correction, the spur
and the power. ``make loop-full CORNER=tt`` still runs the whole deck, outside
CI.
