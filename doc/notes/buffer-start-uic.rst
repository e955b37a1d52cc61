Buffer bench start with uic
===========================

Case
----

In the clean-clone run at commit 67b750c the buffer bench stopped at tt, ss
and ff in its first transient at band 16, with no rising crossing of ring A
between 0.85 and 1.7 ns.

Cause
-----

The samples started with uic from the operating point's node voltages. uic
starts every device's internal nodes at zero, and through the gates of the
stacked ring sources that kicked pbias from 0.26 V to 0.79 V at the first
time point. The sources were off, and pbias was still at 0.55 V after
1.5 ns, so neither ring oscillated.

Fix
---

The voltages are held through the operating point instead, with
``.option rshunt=1e9`` as in the bench's other runs, so each device's
internal nodes start where its terminals are. The buffer bench at tt then
ran to its end (duty_min_pct 47.66 %), and all three corners ran in the
clean-clone run at f7d3785. The same start was mended in the loop bench's
whole-top runs (loop-start-internal-nodes.rst). The injection bench's cold
runs and the loop bench's ring runs still start with uic and have not been
checked for it.
