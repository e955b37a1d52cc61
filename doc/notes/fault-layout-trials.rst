Layout fault trials
===================

Case
----

The planted layout fault must turn a passing flow row into a failing one
with a clean figure. Two slips were tried before the one that is kept.

- HOLD_SLACK_MARGIN written as -30 ps in place of 30 ps. The flow then
  repairs only hold paths worse than -30 ps, and the routed controller
  still met hold by 1.9 ps at the fast library, so nothing failed.
- The reference period written in ns (4 in place of 4000) in the ps SDC.
  The flow's timing repair after global routing was still iterating after
  about nine minutes, longer than the whole clean flow takes, with the worst slack near -1.1 ns, and the run was
  stopped.

Cause
-----

The controller has no hold path that fails without repair, so a weakened
hold repair leaves nothing to catch. A period of 4 ps asks the repair for
the impossible on every path, and it does not give up in the time that
the clean flow takes.

Fix
---

The kept fault gives the divider clocks the ring's 7 GHz period (143 ps)
in ``flow/constraint.sdc``, as if the counters ran on the undivided ring.
The flow finishes in its usual time and setup_slack reads -0.422 ns
(``tests/faults/layout_divider_period.patch``, doc/faults.rst).
