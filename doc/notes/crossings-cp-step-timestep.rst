cp step bench at ss and 0 C
===========================

Case
----

The cp_step block bench (``benches/blocks/pump.py cp_step ss_cold``) at the
crossing ss_cold (ss, 0.665 V, 0 C, R and C at 1.2), on the circuits of
commit 3cfa287, stopped with a time step too small at 1.00016 us, 0.16 ns
after vctrl steps from 0.25 to 0.75 vdd, with ngspice naming nbias. It
stopped the same way at ss_cold_rc, which runs the same deck, since the
deck holds no R or C. The deck ran at every corner before.

Cause
-----

The step source drives vctrl by 0.33 V in 0.1 ns. At 0 C on the slow
models the pump's dump follower and its bias mirror move fast enough there
that the default reltol of 1e-3 lets the step collapse, and the log shows
the matrix going singular at the internal drain node of a pump device
first. The same deck at reltol 1e-4 runs to its stop time, so the
collapse is numerical and not a failure of the pump.

Fix
---

The bench now runs a cp_step deck that stopped with a time step too small
once more with ``.option reltol=1e-4`` in its corner header, and prints
that it did. A deck that runs at the default tolerance is unchanged, so
the corners' figures do not move. At ss_cold the rerun gives settling
times of 15.4, 3.5 and 5.2 ns after the steps to 0.25, 0.75 and 0.50 vdd.
