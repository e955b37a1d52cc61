Up and down currents of plain mirrors
=====================================

The first pump took its up legs from pbias and its down legs from nbias,
both as the 20 uA unit stacks. A DC sweep of the single units at ss showed the
down unit at 17.2 uA with its drain at 0.25 vdd and the up unit at 14.5 uA
with its drain at 0.75 vdd, against 20.2 uA for the other side, so the up and
down currents differed by up to 28 % over the vctrl range. The stacks have
too little output resistance at 0.17 V of headroom to hold them together.

The down legs now hang on a gate ng that a replica loop sets. A replica up
leg on pbias and a replica down leg on ng meet at a node that an nMOS
amplifier holds at vctrl, so the down legs copy the up legs at the same drain
voltage. The replica carries on-switches scaled to the steering pair, the up
steering switches are twice the down ones, and the trim switches have four
fins a source fin. The cp bench then gives at most 2.7 % between up and down
over 0.25 to 0.75 vdd for trims 0, 3 and 7 at tt, ss and ff.

A replica of one fin a device gave 60 % between up and down on the worst of
16 seeds at tt. The replica is now the 20 uA unit, which brings that to 28 %.
The remainder comes from the unit stacks of the legs themselves.
