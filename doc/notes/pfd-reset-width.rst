Reset pulse of the pfd with wire loads
======================================

The reset chain was first sized without the 0.15 fF wire loads, with three
inverters between the reset nand and the nor that adds hold, and gave 30 to
46 ps over the corners. With the wire loads the same chain gave 44 ps at ff
and 75 ps at ss (pfd deck with 1 fF loads, 5 ps phase steps), past the
50 ps limit.

Two of the inverters were removed, and the flop and reset devices were
widened to three fins so that the wire loads weigh less. Driving the pump's
steering gates, that gave 28 to 48 ps at vctrl of 0.50 vdd, but 49.5 ps at ss
with vctrl at 0.25 vdd, where the down switches load dn most. The reset
gates now have four fins and the reset driver five, and the pulse is 27 to
47 ps over tt, ss and ff and over vctrl of 0.25 to 0.75 vdd.
