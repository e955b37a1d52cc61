Model lock range bench with no reference frequency
==================================================

Case
----

The unit test of ``benches/logic/tb_lock_range.sv`` with a broken parameter
file ran for ten minutes without an end instead of failing.

Cause
-----

The reference clock toggled every half of 1/fref from time zero. With the
parameter file rejected, fref was still 0 when the clock started, so its
delay was zero and the simulation never advanced to the model's $fatal.

Fix
---

The reference starts 1 ps after time zero, once the model has read its
parameters, and a fref that is not positive stops the bench with $fatal.
The test now fails in well under a second.
