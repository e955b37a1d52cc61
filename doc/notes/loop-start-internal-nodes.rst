Transistor run started with its devices' internal nodes at zero
==============================================================

Case
----

In the transistor run of the loop bench at tt (commit 8151df6, trim_b +1),
both rings ran 1.3 to 1.5 % slow over the first reference cycle and
settled over about 10 ns. The detector error went from 10 ps at the first
edge to 70 ps at the third, and the replica loop was still taking that
phase back over the ten measured cycles: ring A ran up to 0.23 % fast and
ring B's periods between pulses up to 0.16 % short, and the spur read
-34.4 dBc. On ring B alone with the same trim and an exact reference the
spur is -41 dBc.

Cause
-----

The whole-top decks started from the stored node voltages with ``uic``.
ngspice then starts every node that ``.ic`` does not name at zero, which
includes the internal nodes of each BSIM-CMG device, and the first time
point already had vring at 0.04 V against 0.38 V stored, vmid at 0.61 V
against 0.35 V and pbias at 0.52 V against 0.26 V. vmid comes back through
the preset's ladder and took about 10 ns. The earlier note on the run's
start put the slow start down to vring alone.

Fix
---

The whole-top pre-run and transistor run now solve their operating point
with every node held at its stored voltage by ``.ic`` and no ``uic``, so
each device's internal nodes start where its terminals are. The dividers'
clocked state is part of that ``.ic``, and the operating point converges
with it. From that start at tt both rings ran at 200 ps from their first
period, and vmid, pbias and vring stayed within 1 mV of their stored
values until the first reference edge.
