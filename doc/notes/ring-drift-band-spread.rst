Temperature drift that differs by band
======================================

Case
----

With the PTAT share in bias, ring A at a fixed code and vctrl = 0.50 vdd
still moves from 0 to 100 C, and by a different amount in each band. The
ring bench at each corner's process and supply (commit 68ce2ff, schematic)
gives:

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - ss
     - ff
   * - 0
     - +6.93 %
     - +5.21 %
     - +7.91 %
   * - 16
     - +0.07 %
     - -1.74 %
     - +0.92 %
   * - 31
     - -3.08 %
     - -5.13 %
     - -1.98 %

The plan asks for 1.5 % at every band and process corner. Only the bands
near 5 GHz meet it.

Cause
-----

The first revision (fixed bias, 8 LSB offset, 2.5 LSB fine span), run on its
own at the same three bands outside the bench, gave -1.9, -6.4 and -8.4 % at
tt, -4.8, -8.9 and -10.7 % at ss and +0.2, -4.6 and -6.6 % at ff. Band 0 runs at a vring of 0.30 to 0.34 V, close
to the bias where a device's current at a fixed gate voltage hardly changes
with temperature, so the stage delay at a fixed current barely moves there.
Band 31 runs at 0.42 to 0.46 V, where the falling mobility rules, and its
sources also lose current to the smaller headroom as the current rises. The
current rise needed to hold the frequency is therefore about 4 % in band 0
and 25 % in band 31 at tt, and ss needs about twice what ff needs. One
share on one bias line, which both the offset and the coarse legs mirror,
cannot give each band its own rise.

Fix
---

The share is set for the bands that calibration uses near 5 GHz, where
temp_hold holds at every corner (42.4 and 54.3 % at tt, 66.9 and 21.6 % at
ss, 18.3 and 67.1 % at ff). Flattening the whole range needs a rise that
grows with the band, for example an offset that mirrors a fixed current
while the coarse legs mirror the PTAT line, which ring_source cannot do with
its one pbias input. The 1.5 % at every band remains open.
