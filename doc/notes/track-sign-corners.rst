Track sign across corners and ratios
====================================

Case
----

The track flop read ring B 0.05 % fast as slow at ff at N = 20, and it had
never been run at N = 14 or 24. The track bench (benches/track.py) now
locks ring B 0.05 % fast and 0.05 % slow at N = 14, 20 and 24 with its own
pulse generator and track flop, and counts the wrong signs as track_errors.

Cause
-----

Ring B's edge moves against the pulse by only 2 ps at 0.05 %, so the flop
must decide within about 2 ps of ring B's fall at the lock phase. That fall
sits W + d - T/2 after the start of the pulse (W the width, d ring B's
restart delay, T its period), while smp is timed from the start of the pulse.
W comes from a starved ramp whose swing follows vdd, and ring B's period
follows vring, so W + d - T/2 moves with the corner: on the single-pulse
decks of commit b187af0 ring B's lock-phase fall at N = 20 lies 19 ps
before the mid point of inj at tt, 27 ps at ss and 9 ps at ff. It also
moves with the ratio, by about 9 ps from N = 14 to 24 at tt and 5 ps at ff.
A sample clock with a fixed lead on inj can meet one corner only.

Attempts
--------

1. The 8-fin and then 5-fin pull-up of the sample clock inverter (commits
   c4ed415 to bcc1322) put the decision between the falls at tt and ss at
   N = 20, and left ff reading slow on both sides.
2. With the tapered driver and the shorter pulse, a sample clock three
   light inverters after the taper came 20 to 44 ps after the lock-phase
   fall at every corner (single-pulse decks, N = 20), so every sample would
   read fast.
3. The sample clock from the nand through one light inverter (commit
   b187af0) meets ring B's fall within 1 ps at ff at N = 20 on the
   single-pulse decks, and comes 5 to 14 ps after it at tt and 8 to 26 ps
   at ss. The track bench gives the counts in doc/injection.rst.

Status
------

Open, and listed as track_errors after the three attempts above. A fixed
lead cannot follow W + d - T/2 over the corners. Either the width must follow
ring B's period at every corner and ratio to about 1 ps, which needs a swing
on the timing node that follows vring rather than vdd, or the flop must read
the sign of the pulse's own correction, which does not depend on where the
sample falls. Neither is built.

The second form is the one proposed for the next attempt. With no frequency
error the pulse leaves ring B's waveform as it was, so outp's low time across
the pulse is the free-running half period. A fast ring B is held and its low
time grows by N eps T, and a slow one is pulled in and its low time shrinks
by as much. A chain of three ring-stage replicas, on a copy of ring B's
current source with the same code and trim_b, would delay outp's fall across
the pulse by half a period, and an arbiter would compare that edge with
outp's rise after the pulse. W, d and the pulse strength would then drop out
of the decision, and only the replica's match to ring B's half period would
remain, estimated at 0.3 to 0.5 ps for quarter-size stages from the rings' measured
spread against the 2 ps that 0.05 % gives at N = 20. The replica's stages
must not share ring B's vring, because they would take its current. This is
a design proposal from the figures above; nothing of it was simulated.
