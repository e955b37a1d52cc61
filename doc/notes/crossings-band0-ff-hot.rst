Band 0 above the decision-point limit at ff_hot
===============================================

Case
----

The frequency plan holds band 0 at mid fine current to at most 3.44 GHz at
the 0.50 vdd decision point, at every corner and crossing, so that the
coarse search at N = 14 ends with two counts of margin. The ring bench at
the crossing ff_hot (ff, 0.665 V, 100 C, R and C at 0.8), run by
``make crossings`` on the circuits of commit 3cfa287 (schematic), gives
band0_mid_ghz 3.573 GHz. range_low still holds there, since band 0 at no
fine current runs at 3.068 GHz, so 3.5 GHz lies inside band 0's fine
range. The other crossings give 2.897 (ss_cold), 3.136 (ss_cold_rc) and
the ff corner 3.428 GHz.

Cause
-----

Every ring current is a mirror of bias, whose PTAT share is the
difference of two gate voltages across Rpt (2.4 kOhm times rscale), so R
at 0.8 raises every ring current. With R at 1.2 and the same devices,
supply and temperature (ff_hot_rc) band 0 at mid runs at 3.320 GHz. Band
0, whose current is mostly the 6.5 LSB offset and the mid fine current,
also rises 10.9 % from 0 to 100 C at ff and 0.665 V (drift_b0_pct),
against 9.35 % at the ff corner. The sign-off corners never combine fast
devices, heat and R low: ff runs at 0 C, and ss, which runs hot, has R at
1.2. ff_hot does. The spread of the drift across bands is the known item
ring_drift_bands.

What it costs
-------------

Band 0 is an end band, so the controller takes it on to FINE, and the
fine range reaches 3.5 GHz. The model bench at ff_hot (``signoff sim
signoff/talring.toml model`` at the crossing, run once beside
``make crossings``, the model fitted to the schematic blocks) locked N = 14 in band 0 in 23.58 us,
and its lock_time over N = 14, 20 and 24 was 23.58 us against 200 us. The
two counts of margin at the decision point are lost at ff_hot, not the
lock.

Fix
---

The offset of ring_source at 5.75 LSB in place of 6.5 (the eight offset
devices at 46 fins in place of 52) lowers band 0's mid current from about
8.25 to 7.5 LSB, which with f growing about as the 0.6 power of the ring
current puts band0_mid_ghz at ff_hot near 3.37 GHz. Band 31 at mid fine
current falls by about 1.2 %, to about 7.21 GHz at ss against the 6.10 GHz
limit, and band 0 at no fine current moves further below 3.5 GHz. A resistor whose spread does not set the PTAT share
would remove the cause, but moves every figure of the rings. Neither was
made here, because either moves every CI figure of the rings, the model
and the loop.
