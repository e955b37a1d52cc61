Pin access in the controller's routing
======================================

Case
----

The flow bench took 454 CPU seconds at commit 204120b (signoff sim, tt),
and its layout fault reruns it, so each second counts twice in a sign-off
run. The stages' own logs put 288 s in detailed routing and 55 s in global
routing. Of these, pin access took 44 CPU seconds in each stage, which runs
it again, before a single net was routed.

Cause
-----

Pin access works on groups of abutted cells, and the placement left most
cells abutted: the 2707 instances fell into 1484 groups. A group's access
patterns are searched together, so the time grows with the size of the
groups rather than with the count of cells.

Fix
---

``flow/config.mk`` pads every cell by one site on each side in global and
detailed placement (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and
CELL_PAD_IN_SITES_DETAIL_PLACEMENT). The cells then fall into 2464 smaller
groups, and pin access takes 12 to 13 CPU seconds in each stage. The die,
the utilisation and the density are as before. The first pass of detailed
routing starts from 358 violations against 403 and ends clean after the
same four passes.

Evidence
--------

``signoff sim signoff/talring.toml flow --corner tt`` at commit 204120b and
with the padding, and the same command in a copy of each tree with
``tests/faults/layout_divider_period.patch`` applied. The CPU seconds of the
stages are the sums of the user and system times in their logs.

.. list-table:: Flow bench and layout fault, before / after
   :header-rows: 1

   * - Figure
     - Flow bench
     - Layout fault
   * - setup_slack_ns
     - 1.3308 / 1.3304
     - -0.4222 / -0.4191
   * - hold_slack_ns
     - 0.0263 / 0.0253
     - 0.0053 / 0.0088
   * - violations
     - 0 / 0
     - 0 / 0
   * - pin access, global and detailed routing (CPU s)
     - 44 and 44 / 13 and 12
     - 56 and 47 / 13 and 13
   * - stages (CPU s)
     - 431.8 / 373.7
     - 523.5 / 384.2
   * - cpu_s
     - 454.3 / 397.6
     - 550.2 / 409.5
   * - cpu_s, both runs side by side
     - 590.9 / 459.7
     -

The setup slack moved by 0.4 ps and the worst hold slack by 1.0 ps, which
the hold repair's 30 ps margin sets rather than the placement. The fault
still misses setup_slack by 419 ps. The bench's routing made the same four
passes with and without the padding, so its saving is the pin access, about
60 CPU seconds a run in the first pair of runs. With the fault, detailed
routing also ended clean after three passes against five. That pair did not
share the machine's load, which moved the pin access of the unpadded flow
from 44 to 56 CPU seconds. A second pair of bench runs side by side gave
590.9 against 459.7 CPU seconds (22 %) with the same figures, and pin access
took 63 and 59 CPU seconds unpadded against 13 and 13 padded, so the saving
grows on a busy machine. A trial of the padded flow outside signoff gave the
bench's figures to the last digit, and the unpadded flow gave the same
figures on one thread as on two, in 447.8 CPU seconds against 454.3, so the
thread count saves nothing.
