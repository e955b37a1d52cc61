Lock range of a full reset set by the pulse end
===============================================

Case
----

With both of ring B's first two stages forced, single pulses take back the
whole phase error on both sides, so the lock range should approach 1/(2N),
2.5 % at N = 20. The first analysis folded each pulse's phase step into half
a cycle either way and read 0.46 cycle on the slow side at tt, N = 20. When
the steps were counted edge by edge instead, a ring 0.465 cycle behind the
lock phase came out retarded by 0.546 cycle, not advanced by 0.465: the
pulse had swallowed a rising edge. The largest true advance at tt was 0.425
cycle at N = 20, 0.390 at N = 14 and 0.415 at N = 24.

Cause
-----

The ring restarts from the forced state when the pulse ends, so its phase
after a pulse, and with it the lock phase, is set by the end of the pulse. A
slow ring loses an edge when its rising edge has not come by the time the
switches act, and a fast ring gains one when its next edge comes before them.
Those two points lie about 1 - (W + d)/T and (W + d)/T of a cycle from the
lock phase, where W is the pulse width and d the time from its end to ring
B's next rising edge. W + d is above half the period at tt and ff, which
shortens the slow side, and below it at ss, which shortens the fast side.

Fix
---

The phase transfer counts edges, so a swallowed or added edge shows as a step
the wrong way and never as a correction, and the locked runs at each side
check the count of 8N. The lock range of the injection bench is the smaller
side that passes. Centring W + d on half the period at every band and corner
would balance the two sides, and is open.
