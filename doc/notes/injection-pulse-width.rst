Pulse width against the ring period at ff
=========================================

Case
----

At ff the injection bench read a lock range of 1.86 % at N = 20, below the
2.0 % row, while tt read 2.04 %. The single pulses took back every offset on
the fast side, but from 0.43 cycle behind the lock phase a pulse swallowed
ring B's rising edge and retarded it instead. The pulse was 0.47 of the
period at ff and 0.44 at tt.

Cause
-----

With both of ring B's first two stages forced, the ring restarts from the
forced state at the end of the pulse, so the pulse end sets the lock phase
(injection-lock-phase.rst). The slow side ends about 1 - (W + d)/T from the
lock phase and the fast side about (W + d)/T, W the width, d the restart
delay and T the period. With W + d above half the period the slow side is
cut short. The starved delay that sets W grows at ff against the ring period,
because the ring runs a lower band there.

Fix
---

The timing capacitor went from 144 to 112 fins of nMOS gate, which shortens
the starved part of the width most where it is largest. At N = 20 the pulse
is now 0.39 of the period at tt and ss and 0.41 at ff, the smaller transfer
bound is 2.29, 2.26 and 2.30 % at tt, ss and ff, and the locked runs confirm
a lock range of 2.18, 2.15 and 2.18 % (injection bench, commit c4ed415).
The slow side is still the shorter at tt and ff and the fast side at ss, so
the 2.2 % aimed at is not quite met. At N = 14 the pulse is 0.34 to 0.38 of
the period, and at tt and ss the fast side now ends first, from about 0.43
cycle, as the width follows the starved delay more than the period at the
low bands.
