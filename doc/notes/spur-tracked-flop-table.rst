Reference spur with the measured track flop in the model
========================================================

Case
----

In the clean-clone run at commit 8969e24 the loop bench read ref_spur at
-24.10 dBc at tt and -23.28 dBc at ss, against -35.72 and -36.51 dBc on the
earlier pulse driver. The windows were steady and the counts exact. Ring B
ran 0.289 % and 0.315 % slow between pulses, with trim_b at -3 and -5.

Cause
-----

The loop bench takes trim_b from the model's cold start, and the model now
holds the track flop's measured reading across trim_b's reach instead of an
ideal flop. With the tapered pulse driver the flop at the lock band (band 8
at tt, 10 at ss) reads ring B 0.05 and 0.10 % slow as fast, and reads slow
only from 0.30 % slow, so the tracking loop steps trim_b down until it
balances near -0.2 %. The offset alone sets about 20 log(N ε). At ff the
flop reads every offset right, trim_b stays at +1 and the spur is
-35.00 dBc. The logic bench's 33 failures at tt and ss have the same cause.

Fix
---

Not built. The flop's decision must follow ring B's fall at the lock phase
at every corner (a pulse width that follows ring B's period, or a flop that
reads the pulse's own correction, doc/notes/track-sign-corners.rst). The
controller cannot correct a flop of the wrong sign, so the loop bench keeps
the tracked code and the rows are listed.
