Ratio write lost at reset release
=================================

Case
----

The first run of the logic bench's cold starts at N = 14 and 24 locked at
N = 20 and failed the ring A frequency check by 42.9 % and -16.7 %. The
testbench wrote the ratio on the first falling reference edge after rst_n
rose.

Cause
-----

rst_n reaches the controller's registers through a two-flop reset
synchroniser, so they stay in reset for two reference edges after rst_n rises.
The write fell on the first of them and was lost without a trace.

Fix
---

The registers are held on purpose, because a release straight from the pin
would reach flops of the reference domain at an arbitrary time. The
testbench now waits three reference cycles before its first write, and the
controller's document states that the register port takes writes from the
third reference cycle after reset.
