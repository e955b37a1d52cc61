Locked run counted from a pulse at the lock phase
=================================================

Case
----

To save the run-in period of each locked run, the first reference edge was
placed where the transfer's free run put ring B at its lock phase, and the
count ran from that edge. At tt the slow runs at 0.95 of their bounds then
counted 79 of 80 at N = 20 and 27 of 28 at N = 14, where the same runs with
the run-in period counted exactly. The first period held 19 and 13 edges and every
later one 20 and 14. With the first pulse moved to 0.8 of a period's drift
from the lock phase, N = 20 counted 80 and N = 14 still 27.

Cause
-----

A slow ring B that holds its lock meets each pulse with its next rising edge
due 0.06 to 0.21 period later, and that edge comes before the switches act.
It falls inside the window that starts at the reference edge. A first pulse
nearer the lock phase finds that edge already gone, just before the window,
so the first period is one short. Which side of the reference edge the edge
falls on depends on where the first pulse meets the ring, not on the lock.

Fix
---

The count no longer starts at a reference edge
(``talring.injection.count_after_restart``). The first pulse meets ring B at
whatever phase the deck gives it, as the old run-in pulse did, and resets
it. The count runs over whole reference periods from a quarter period before
ring B's first rising edge more than half a period after that pulse, which
comes 0.57 to 0.72 period after the reference edge at tt. Both ends of the
window then sit between edges, and a ring that holds its lock gives exactly
N a period whatever phase the first pulse met. On the runs with the run-in period
at tt the new count gave the old count in all five runs, 47 of 48 for N = 24
at 0.95 included, and the bench at tt at commit 673bd1e gave the same lock
ranges as before.
