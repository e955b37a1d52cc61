Time step collapse on a coarse code step
========================================

The loop bench first chose the band from one transient of ring A that stepped
the coarse code through every band, its bits driven by bench inverters with
15 ps edges. At tt it stopped 10 ps into the step from band 3 to band 4 with
``Timestep too small`` on the iref node, and tighter reltol, a larger iref
capacitor and ``minbreak`` all stopped at the same time point.

Each band and vctrl setting is now its own short run from its operating point,
at most two at a time. The band search measures bands 8, 16 and 24 at vctrl of
0.50 vdd and then only the bands next to the target, so it costs five to seven
runs of 4 ns rather than one sweep of 51 ns.
