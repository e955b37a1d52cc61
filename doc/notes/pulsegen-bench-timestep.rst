Time step failures on the injection benches
===========================================

The first track deck stopped at ff with a time step too small on the output
of the bench inverter that drives inj, a node with no capacitance, and the
first gating deck stopped at 7 ns at tt with a maximum step of 2 ps and an
ideal vring source on a ring_stage load. Both ran after the inverter node got
its 0.15 fF wire load, the stage load was replaced by the injection device
with its node held through 2 kOhm, and the maximum step was set to 1 ps.
