Leakage of the released preset into vctrl
=========================================

With single rail switches, the released ladder floated up to 0.63 V at ss
and 0.68 V at ff and 100 C, because the 264 fins of pMOS rail switch leak
more than the nMOS ones. The off pass gates then carried 43 nA into each of
vctrl and vc1 at ss and 32 nA at ff and 100 C (operating point of the
released preset with vctrl and vc1 held at 0.50 vdd). Against a 35 uA pump
that is a static phase error near 10 ps.

Clamping the tap to vss moved the leak to 49 nA out of each node, since the
nMOS pass gates then leak at zero gate voltage. Each rail switch is now a
stacked pair whose middle node is pulled to the far rail when the switch is
off, so neither rail reaches the ladder. The ladder floats between the off
pass gates, and the leak into vctrl or vc1 is under 0.1 nA at tt, ss, ff and
at ff with 100 C. The clamped pairs draw 2 uA at ss from the supply instead.
