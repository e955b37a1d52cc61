Ring runs read fast from 1 ns
=============================

Case
----

To cut the model bench's CPU time, its ring runs were started at 1 ns instead
of 3 ns, each still measuring six periods of the floor frequency. The model
bench at tt at commit e894f47 then fitted ring A's fine band 8 up to 0.030 %
faster, and ``ringb_ratio`` less 1 moved from -0.012 % to -0.042 %, because
ring B's own free-running frequency is still read after 3 ns in the run with
its pulses.

The ring runs of the model bench at tt at commit 204120b, which start at
3 ns, were read again over the same window length from 1 ns and from 2 ns.

.. list-table:: Ring A from 1 ns and 2 ns against 3 ns, same transients, model bench at tt, commit 204120b (schematic)
   :header-rows: 1

   * - Run
     - f from 3 ns (GHz)
     - from 1 ns
     - from 2 ns
   * - band 0, vctrl 0.50 vdd
     - 3.18258
     - +0.011 %
     - +0.005 %
   * - band 8, vctrl 0.40 vdd
     - 4.80409
     - +0.022 %
     - +0.007 %
   * - band 8, vctrl 0.50 vdd
     - 5.00895
     - +0.030 %
     - +0.012 %
   * - band 16, vctrl 0
     - 6.15529
     - +0.046 %
     - +0.015 %
   * - band 24, vctrl vdd
     - 7.82360
     - +0.108 %
     - +0.058 %
   * - band 31, vctrl 0.50 vdd
     - 8.42304
     - +0.141 %
     - +0.047 %

A window of four floor periods from 3 ns in place of six lies within
0.017 % of it in every run, but it moves the two trim runs by +0.0066 % and
-0.0007 %, and so trimb_step by 1.0 %.

Cause
-----

The ring's supply node and v(pfine) are still settling after 1 ns from the
unbalanced start, the more so in the upper bands. The offset between the
rings that the model carries is a few hundredths of a percent, so a ring A
read 0.03 % fast shifts ring B's offset in the model by about one trim_b
code.

Fix
---

The ring runs start at 3 ns and measure six floor periods, as before. Neither
cut is taken.
