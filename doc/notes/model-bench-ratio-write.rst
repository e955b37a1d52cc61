Model bench ratio written during the controller's reset
=======================================================

Case
----

The first model bench run at tt gave band 10, pump trim 5 and INJ at
16.42 us at N = 14, 20 and 24 alike, although band 10 cannot reach 3.5 or
6.0 GHz.

Cause
-----

The cold-start testbench wrote the ratio register on the first falling
reference edge after releasing rst_n. The controller releases its own reset
through a two-flop synchroniser on the reference clock, so the register block
was still in reset at that edge, dropped the write and kept its reset value
of 20.

Fix
---

The testbench now waits four reference cycles after the release before it
writes the ratio, and prints the ratio that the controller holds at INJ. The
bench fails when that differs from the ratio asked for.
