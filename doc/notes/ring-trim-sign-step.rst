Trim step at the sign change
============================

A DC sweep of all 64 trim codes on ring_source at band 16, with vring held at
0.38 V, showed the current falling by 0.47 uA at tt and 1.28 uA at ff from
code 111111 (-1) to 000000, where it should rise by one step. The positive
codes go through a pMOS mirror into vring while the sign bit sinks straight
from vring, and the two paths differ by 6 to 9 % in gain, so 31 positive
steps outweighed the 32-step sink.

The mirror into vring is now a two-device stack, which holds its drain near
the diode's own vds, and the sink has 34 fins. Swept the same way at vring of
0.33, 0.36, 0.40 and 0.43 V at tt, ss and ff, every step is now positive. The
step at the sign change is 0.01 to 1.6 uA against 0.32 to 0.61 uA elsewhere,
smallest at ff with vring at 0.33 V.
