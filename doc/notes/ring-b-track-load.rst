Ring B slower than ring A by the track flop's load
==================================================

Case
----

In the model bench at tt, ring B free-running with its pulse generator and
track flop, at the lock band and vctrl, ran 0.088 % below ring A at the same
band and vctrl, with no mismatch. The two rings are the same subcircuit and
both drive a buffer.

Cause
-----

The track flop samples ring B's outp, so ring B's first stage carries the
flop's input that ring A's never does. Its share of the stage load is small,
but 0.088 % is 2.5 steps of the measured 0.035 % trim, and untrimmed it alone
would give about -35 dBc of spur at N = 20, the whole limit.

Status
------

The parameter file carries it as ``ringb_ratio``, so the model's tracking
loop and the trim_b preset of the loop bench's transistor run include it. The
trim covers it. A matching dummy load on ring A's outp would remove it at
every corner and band instead, and is left to the ring and track designs.
