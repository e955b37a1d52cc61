Pulse shift read with ring B's restart in it
============================================

Case
----

The model bench gave inj_shift = -0.003 % at tt, and the injection bench's
inj_shift_pct gave -0.149 %. The injection bench's trim_b_null was +8 at tt
and +9 at ss, seven codes above the +1 that the model's tracking loop reached
with the model bench's figure, and the loop bench preset trim_b at the model's
code.

Cause
-----

The two benches counted different edges. In a locked run at tt, band 12,
ring B's first rising edge after each pulse comes 0.63 period after the
reference edge, and the period that follows it, ring B's restart from the
forced state, is 2.3 % long. Every later period is within 0.02 % of the
free-running one. The injection bench took the mean spacing of every edge
from 0.6 period after the pulse, so it held the restart, 2.3 % over 19
periods, and read -0.135 % where the periods after the restart read
-0.014 %. The model bench left the restart out. The restart belongs to the
pulse's phase step. The phase transfer's lines start 1.5 periods after the
pulse, so the lock phase already holds it, and a ring B whose later periods
match N times the reference takes no correction.

On ring B alone at the lock vctrl of band 11, locked to an exact 250 MHz
reference for eight pulses (tt), trim_b +1 gave a reference spur of
-41.0 dBc and +6 gave -30.9 dBc. The model's code is the right one.

Fix
---

``talring.injection.between_pulses`` is now the one measure for both benches.
It counts from the first edge at least 1.5 free-running periods after each
pulse, as the phase transfer does, and fails unless ring B gives exactly N
edges between two pulses. The injection bench takes it from its second
pulse on.
