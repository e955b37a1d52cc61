Sample clock moved by the enable
================================

Case
----

On the gating deck at tt (commit e5e1f71, circuits of commit 204120b), every
smp edge whose pulse skip held off rose 0.73 to 0.75 ps earlier than the
same edge in the run with skip held low, where the pulse fired. The limit is
0.5 ps, because the gap's reading must sample ring B where a locked sample
would.

Cause
-----

smp's nand took rd, which also drives the 12-fin top device of the pulse
nand's stack. The load of that device on rd follows the stack's lower
nodes, which en sets, so rd and smp move with en. Taking smp off rd removed
the shift (below), which supports that cause. The stack's node voltages
were not inspected.

Fix
---

smp's nand now takes ref (commit 2b03663), and a 2/4-fin gate load on rd
replaces the nand that smp had there. The largest shift on the gating deck
is 0.186 ps at tt, 0.168 ps at ss and 0.093 ps at ff, at the edge where skip
falls 20 ps before ref. smp also rises 12.1 ps earlier at tt, which the skew
needed (track-gap-skew.rst).
