Settling run lost on the balanced pump's start
==============================================

Case
----

The first loop bench at tt on the pump with the balance loop (commit
75bfe50, band 11, pump trim 3) did not settle. After the 98.8 ps reference
step the divider ran further ahead every cycle, to 1888 ps after about 95
reference cycles, while vctrl rose from 0.356 V to 0.370 V. It came back only
after about 400 ns, and the error over the last ten cycles was still 195 ps
(step_error_pct 1913 %). The transistor run of the whole top read a detector
error spread of 96 ps over its ten cycles.

Cause
-----

Each transistor deck starts from node voltages that an operating point and
a short pre-run leave. In that operating point the detector's flops are
unresolved, with up and dn both near 0.39 V, and the pump's dump node sat at
0.277 V against 0.356 V on vctrl, with the down legs' gate ng at 2 mV. The
balance loop's 2.5 uA tail makes it slow, so the down legs stayed cut off
through the pre-run and far into the settling run. Each dn pulse then
carried almost no charge, while the up legs still gave the charge of the
detector's reset overlap, so the pump raised vctrl while the divider was
early.

Fix
---

The settling run's pre-run and the top's start run set up and dn low, upb
and dnb high and the dump node at the lock voltage in the operating point.
In the same pre-run deck at tt the dump node then starts at vctrl, ng at
0.166 V, and up and dn stay low until the first divider edge.

Status
------

Open. The settling run at tt with this start (commit 292d8da, made by a
script outside signoff with the same functions) still ran the wrong way
first: the divider went on ahead to 386 ps over about 40 cycles while vc1
rose by 1.7 mV, then came back and overshot to +43 ps, and held within
10.2 ps over its last ten cycles. So a dn pulse of 100 ps or more still
leaves a net up charge on the filter with this pump in the loop, which the
pump bench's offsets of up to 35 ps into a held vctrl do not reach. The
pump's charge against offset at 50 to 400 ps, with vctrl on the filter, is
the next check.
