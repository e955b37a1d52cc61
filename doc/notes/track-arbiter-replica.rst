Track arbiter replica timing
============================

The track arbiter (analog/track_arbiter.sp) races outp's first rise after
each pulse against the rise of cp, the output of a quarter replica of ring
B's stages that follows outp's fall before the pulse by half a ring period.
Three faults of its replica were met on the way to the cell of commit
e209def, all at N = 20 on the schematic with benches/blocks/track_arbiter.py.

Start of a run
--------------

Case. With the cell of commit 6ea900f and a bench that left vrep free at the
start, ring B's free-running period grew from 195.5 to 196.7 ps over the
free run at tt, band 9, and the locked runs met ring B some 2 % off its
reference. Ring B then locked with outp held low through its rising edge,
and outp's low time did not follow the sign of the error at any corner.

Cause. At the operating point the replica's stages stand still with ring
B's starting state, so vrep sits at 0.63 V. Its fall to about 0.37 V when
ring B starts pulls pbias down by 5 mV through the copy's stacks, and pbias,
on some 15,000 fins of gate, takes nanoseconds to recover.

Fix. The bench starts vrep at 0.37 V in its free runs and at the free run's
mean in its locked runs (commit 6ea900f). In the top the same kick comes at
power-up, long before the controller reads late.

Switching loads on vrep
-----------------------

Case. With the load that stage c drives drawn as inverters on vrep, vrep sat
13 to 14 mV below ring B's vring, and the replica's rise came 7.0, 4.8 and
8.0 ps after outp's free-running at tt, ss and ff (commit 6ea900f).

Cause. The inverters' own outputs switch and draw their charge from vrep,
which ring B's corresponding loads take from the stages that drive them.
With a fixed current into vrep at ring B's frequency, vrep falls with every
extra charge and the delay grows about 1.9 times as fast.

Fix. The loads are plain gates with their channels on vrep and vss. vrep
then sat within 1.1 mV of ring B's vring, and the replica came 3.3, 2.8 and
3.6 ps late (a working copy after 6ea900f with the full quarter of stage a's
input as gate load, not committed).

The race at zero error
----------------------

Case. With that replica the arbiter read slow at both +0.05 and -0.05 % at
every corner. Across the pulse the replica came 5.1, 3.3 and 5.9 ps later
than free-running at tt, ss and ff, while outp's low time across the pulse,
the mean of the fast and slow cases, came 3.5, 1.5 and 4.1 ps longer than
half of ring B's free-running period.

Cause. Both come from the pulse itself. It holds outn at ring B's vring while
that droops by some 60 mV, so stage a of the replica is driven by a lower
swing, and ring B's restart from the forced state makes its first rise
after the pulse later than the free-running line that the lock phase is
counted on. Neither is the frequency error, and the proposal took both as
zero.

Fix. The gate load on cp and cn that stands for a quarter of stage a's input
is cut from 4 devices of 16 fins to 4 of 5, which brings the replica's rise
1.9, 1.2 and 2.0 ps ahead of outp's free-running and centres the race at
N = 20 within 0.8 ps at all three corners (commit e209def). The offset
is fitted at N = 20 and holds only as far as the two effects scale with the
ring period; the other ratios test it (doc/notes/track-sign-corners.rst).
