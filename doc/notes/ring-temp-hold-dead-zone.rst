Temperature hold in vtoi's dead zone
====================================

Case
----

With the stacked, steered sources the ring bench at ss (``signoff sim
signoff/talring.toml ring --corner ss``, with the vmid
capacitor) stopped in its temperature runs, at nominal and at doubled wires:
band 10, used at 0 C, did not rise in frequency from vctrl = 0 to 0.25 vdd,
and the interpolation refuses that. The same fine sweep run outside signoff
on the same cells at doubled wires read 4.6303 and 4.6296 GHz, the second
0.017 % lower, with the ring current 0.1 uA higher.

Cause
-----

At ss and 0 C, 0.25 vdd is 0.17 V, below the threshold of the vtoi pair, so
the fine current is zero at both settings and pfine sits within 30 mV of
vdd. The two windows measure the same ring, and the stacked sources leave it
settling by a few hundredths of a percent in the first nanoseconds after the
start, which decides the sign. The stacks of two passed by about 0.03 %,
which came from leakage and from that settling, not from the fine current.

Fix
---

The temperature hold now leaves out the settings after the first whose
frequency stays within 0.05 % of it (talring/bands.py, DEAD_ZONE), and
interpolates over the rest, which must still rise in frequency and current.
The settling check of the ring bench, 0.3 % across a window, is left as it
was.
