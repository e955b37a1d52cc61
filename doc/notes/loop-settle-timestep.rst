Settling run stalls above a 2 ps step
=====================================

Case
----

With vtoi and the preset added to the settling run, its CPU time at tt was
3.1 seconds a nanosecond at the 2 ps maximum step, so the 655 ns run would
have taken 34 CPU minutes on its own. With a 10 or 20 ps step it stopped
20 to 40 ps after the start with ``Timestep too small`` on node ``iref``,
whatever the trapezoidal or Gear rule, ``trtol``, ``chgtol``, ``abstol`` or
``rshunt``. With 5 ps it ran to 47 ns and stopped the same way.

Cause
-----

The operating point leaves the detector's TSPC nodes at a metastable point
(its reset node at 0.20 V, dnb at 0.03 V), and they resolve within the first
300 ps. iref itself moved by under 10 nV over that time, so the node named in
the message is not the cause. A step of 10 ps across that resolution does not
converge at any smaller step.

Fix
---

The settling pre-run, which already runs at 2 ps to find the first divider
edge, now also gives the node voltages of every transistor block at 0.7 ns,
before that edge, and the run starts from them as ``.ic`` with a 5 ps step.
It then ran 60 ns at tt in 60 CPU seconds, a third of the 2 ps cost. The two
ring current sources that loaded pfine were replaced by ring A's own
capacitance on pfine inside the model, measured on its current source, which
takes 86 devices out of the run. Without them the operating point of the
pre-run failed every stepping method, with singular matrix warnings on the
pump's internal nodes and the released preset's tap, until the node shunt was
raised from 1e-10 S to 1e-9 S (0.4 nA at vctrl, under 0.1 ps of detector
offset). At ff the 5 ps run still stalled at 1.14 ns from that state, so the
bench makes a stalled run again at 2 ps and says so. ngspice exits non-zero
on the stall, so the bench finds it in the run's log.
