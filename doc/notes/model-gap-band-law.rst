Gap runs far from N fref in a band between the measured ones
============================================================

Case
----

The model bench at ss at commit b1c1efe gave skew_n14 = 40.8 ps. Its lock
run at N = 14 (band 2, vctrl 0.301 V) met ring B at lags of +30.2 and
+37.6 ps behind smp, where the third pulse, 12 ps later, should have met it
about 12 ps earlier than the second, and the two steps (-37.1 and -41.0 ps)
gave a share of 0.527. Ring B ran 3.451 GHz between pulses, 1.39 % under
14 fref.

Cause
-----

The vctrl of a band other than the fine band came from fa_mid_K and kv_K.
Band 2 lies between the measured bands 0 and 8, and the law across bands
put it at 3.586 GHz at 0.50 vdd, so the straight line through fa_mid_02 with
kv_02 missed by 1.4 %. Ring B then locked about 0.13 cycle from its lock
phase, where a pulse's step no longer follows the lag on a straight line.

Fix
---

A free run of ring B (1.5 ns) at the predicted vctrl now measures the band's
frequency, and one step of kv_K gives the vctrl for the lock and gap runs.
The same N = 14 runs at ss (decks of this bench, run beside it) moved vctrl
from 0.3012 to 0.3194 V, the pulses met ring B at -28.8 and -42.6 ps with
steps of +2.3 and +16.2 ps, a share of 1.006, and the skew came to 27.0 ps.
The free run took 4.4 s.
The lock run also fails now on a share from its two pulses outside 0.7 to
1.2, so the run at b1c1efe would have stopped there.
