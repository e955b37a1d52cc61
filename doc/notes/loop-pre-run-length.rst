Pre-run too short for the divider at ff
=======================================

Case
----

In the clean-clone CI run at commit 21fc19e the loop bench stopped at ff with
"start run: no rising divider edge before 5 ns". In the pre-run ring A's
buffered clock rose 21 times in 5.2 ns, and neither div nor divb rose at all.

Cause
-----

The pre-run had been shortened from 8 ns to 5.2 ns to save CPU time. The
dividers start from the state of a divider run alone, stopped just after an
output edge at ff, so their first output edge needs nearly 20 clock periods,
and ring A needs about a nanosecond from the stored start before it runs at
speed.

Fix
---

The pre-run is 8 ns again and the late reference edge that measures the
bench inverter's delay comes at 6 ns. At ff the first divider edge then
comes at 5.63 ns. The later runs place their reference edges from that
edge, so tt and ss give the same decks as before.
The pre-run now ends 0.3 ns after that edge, at 6.3 ns, once the edge has
reached the ref pin, which leaves both measured times as they were.
