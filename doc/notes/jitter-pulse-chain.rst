Jitter bench after the tapered pulse driver
===========================================

Case
----

In the clean-clone run at commit 8969e24 the jitter bench stopped at ss
with "the results hold no v(xpg.t1)", so the jitter rows gave no value.

Cause
-----

The bench holds the pulse generator's chain from the timing node to inj,
node by node, for its .noise runs at the pulse end. The tapered driver of
commit b187af0 removed the two 1-fin delay inverters t1 and t2 and put two
taper stages pa and pb between the nand and the driver, and the bench's
chain still named the old nodes.

Fix
---

The chain is now s, sb, ss, the nand's pn, pa, pb and inj (commit 1f6a50b).
The rerun at ss gave 1.212 ps, with the pulse generator's share at 0.42 ps
against 0.46 ps on the old driver, whose slower inj edges made more of its
own noise into timing noise.
