Fine current creeping after a vctrl step
========================================

Case
----

With the stacked, steered sources the ring bench at ss (``signoff sim
signoff/talring.toml ring --corner ss``, before the vmid
capacitor and with the fine leg in a stack of eight) failed at ring B, band
0, full fine current: the period moved 0.35 % across the window that starts
2 ns after vctrl steps from 0.50 vdd to vdd. Ring A moved 0.26 % in the same window. The former sources moved ring A
0.19 % there in the same sweep run outside signoff, so the margin had always
been thin.

Cause
-----

vmid is a divider of two 1 Mohm resistors, in the top and in the benches.
The step of vctrl couples about 70 mV into it through the gate capacitance
of the vtoi pair and the degeneration device, and vmid then returns with a
time constant of several nanoseconds, so the fine current keeps rising long
after the step. Held by a stiff source, vmid did not move, and the same
window moved 0.02 %.

Fix
---

vtoi holds vmid with a capacitor of 0.5 pF x cscale. The kick falls to about
2 mV and returns with a time constant of 0.25 us, so it does not change
within a window, and the same window moves 0.016 % at ss. A vctrl that the
loop moves slowly never met this case.
