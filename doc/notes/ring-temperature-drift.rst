Ring drift with temperature after calibration
=============================================

Case
----

The controller chooses the band and centres the fine control at one
temperature, and the part then warms or cools in use with the code held. The
run that shows it is the ring bench at the tt process and 0.70 V, repeated at
0 and 100 °C (``signoff sim signoff/talring.toml ring --corner tt --at
temp=0,100``, schematic).

Ring A at a fixed code, fine current at mid range:

.. list-table::
   :header-rows: 1

   * - Band
     - 0 °C (GHz)
     - 100 °C (GHz)
     - Change
   * - 11
     - 5.248
     - 4.958
     - -5.5 %
   * - 12
     - 5.404
     - 5.094
     - -5.7 %
   * - 13
     - 5.557
     - 5.227
     - -5.9 %

The fine range of band 11 spans -3.6 % to +3.8 % about its middle at either
temperature. A band chosen at 0 °C for 5.0 GHz (band 10) reaches 5.0 GHz at
100 °C only at the very top of its fine range, and band 11, the choice at
100 °C, cannot come down to 5.0 GHz at 0 °C (5.061 GHz with no fine current).
The drift uses more than the whole half range of the fine control, so the count
would leave its window and calibration would restart during ordinary warming.

Cause
-----

Every ring current is a mirror of the 20 uA reference, which is fixed against
temperature, while the ring's delay at a fixed current rises with temperature
as the mobility falls. vring falls by about 27 mV over the range at a fixed
current.

Fix
---

bias now adds a PTAT share to the ring currents (doc/ring.rst, Bias and
Temperature), which rise about 12 % from 0 to 100 C, and the fine span grew
from 2.5 to 3.5 LSB. The ring bench chooses the band for 5.0 GHz at each end
of the range and finds the fine current that ring A needs at the other end
(row temp_hold, 10 to 90 % of the span). On commit 68ce2ff it prints 42.4 and
54.3 % at tt, 66.9 and 21.6 % at ss and 18.3 and 67.1 % at ff. The drift at
a fixed code still differs by band (doc/notes/ring-drift-band-spread.rst).
