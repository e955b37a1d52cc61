Track flop at the model's lock band
===================================

Case
----

The model bench's locked runs of ring B with its pulse generator and track
flop, at the fine band and lock vctrl that the model's controller uses at
N = 20 (band 8 at tt, 10 at ss and 6 at ff), read late at every offset from
-1.0 to +0.1 % and read ring B fast only from +0.3 % (model bench at commit
7fde752, schematic, all three corners). The track bench, in band 12 at tt,
16 at ss and 9 at ff, reads the sign at 0.05 % at tt and ss.

Cause
-----

In these runs ring B's outp at small offsets falls while inj is already
rising, so the switches pull it low after the flop has decided on a high
outp, as the track note describes for ff. At +1.0 % outp falls about 20 ps
before inj at ff and late reads 0; at +0.3 % it falls as inj starts; at
+0.1 and +0.05 % it falls inside inj's rise. The decision sits some 0.01 to
0.05 cycle ahead of ring B's phase at lock, in these bands at every corner.
The offsets of the model bench are ring B's error between pulses, with the
pulses' shift of -0.04 to -0.09 %, against 0.05 % of free-running error on
the track bench, so part of the gap between the benches is that shift, but
the reading at +0.1 % holds beyond it.

Effect
------

The model's tracking loop balances where the table changes sign, between
+0.1 and +0.3 %, so its cold starts end with trim_b at +5 to +7 at N = 20
and ring B 0.13 to 0.28 % fast. The logic bench's final ring B check, which
allows 0.1 %, then fails in every case that tracks (signoff/pending,
talring:spec:logic_bench).

Fix
---

Not built here. The sample must come before the switches act on outp at
every corner and band, by the pulse's timing or the sample clock, as the
track_sign row asks. Once the pulse generator and track flop change,
``make params`` renews the table and the model follows.
