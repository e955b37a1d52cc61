Collapse of the cp dump node during the pulses
==============================================

The pfd bench at tt first gave a charge gain of 24 uA against 33 uA from the
DC sweep, and the net charge a cycle was not monotonic in the phase offset
(0.39 fC at 15 ps and 0.35 fC at 20 ps). The dump node had only its wire and
junction capacitance. Once the up switch steered the up legs away, the idle
down legs pulled the dump node from 0.35 V to 0.12 V within 30 ps, and the
down legs' source node followed it, so the down switch then drew a charge
spike out of vctrl when it closed.

A 120 fF nMOS capacitor (2048 fins) now holds the dump node. The same run
gives a charge gain of 33.5 uA, a largest residual of 1 % of the charge at
35 ps and a monotonic transfer.
