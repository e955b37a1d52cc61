Reset pulse of the pfd with wire loads
======================================

The reset chain was first sized without the 0.15 fF wire loads, with three
inverters between the reset nand and the nor that adds hold, and gave 30 to
46 ps over the corners. With the wire loads the same chain gave 44 ps at ff
and 75 ps at ss (pfd deck with 1 fF loads, 5 ps phase steps), past the
50 ps limit.

Two of the inverters were removed, and the flop and reset devices were
widened to three fins so that the wire loads weigh less. Driving the pump's
steering gates, the reset pulse is now 28 to 47 ps over tt, ss and ff.
