Hold margin of the routed controller
====================================

Case
----

The first routed controller, with HOLD_SLACK_MARGIN at 10 ps, met hold by
7.2 ps only. The worst path was the removal check of ring A's divider-domain
reset synchroniser into the watchdog's lost flop at the fast library, in the
flow's session with both corners loaded. Timed with the fast libraries alone
the same database gave 9.1 ps, and with the slow ones 44.5 ps.

Cause
-----

With both corners in one session the flow gives the fast corner the slow
corner's clock latencies, so its repair stops at a margin that the single
corner timing does not share, and a 10 ps target leaves little in hand
after the 20 ps uncertainty and the 5 % derate.

Fix
---

HOLD_SLACK_MARGIN is 30 ps in ``flow/config.mk``. ``make flow`` at commit
628275f then gave 26.3 ps in the flow's session and 28.6 / 84.0 ps at the
fast and slow libraries alone, with the setup slack unchanged at 1.331 ns,
and the clean-clone run at 05798b2 gave the same.
