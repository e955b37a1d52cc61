Buffer duty cycle low from the driver
=====================================

The first buffer, with 4-fin pair halves, 2-fin mirrors, 2-fin restoring
inverters and a 4-fin driver, gave 48.0 % duty at ss, 49.0 % at tt and 49.4 %
at ff on stand-in edges at 5 GHz into 5 fF. The mirror outputs crossed within
0.3 ps of each other on both edges, and the restoring inverters added no skew,
but the driver pulled ``out`` up 2 ps slower than it pulled it down, because
its 4-fin pMOS was too weak for the load and slower again at ss.

The restoring inverters went to 4 fins and the driver to 8, so the driver sees
a sharp input and a small load relative to its size. The stand-in duty is now
49.4 to 50.0 % at ss and 49.7 to 50.0 % at tt over vring of 0.35 to 0.55 V, as
the buffer bench prints.
