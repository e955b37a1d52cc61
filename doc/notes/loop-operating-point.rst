Closed loop without an operating point
======================================

The first closed-loop decks at tt stopped before time zero with ``Transient op
failed, timestep too small``, after dynamic gmin, true gmin and source stepping
had all failed. The divider alone failed the same way with clk held low or
high, and so did the top with the divider's clocked node voltages as ``.ic``.
With the divider left out the top converged at first, and later failed again
once the pump, pulse generator and tracking flop were in. An
``.option rshunt=1e12`` then let the top without the divider converge, which
points at a node that only capacitors and gates reach at DC. The singular
matrix warnings named internal nodes of the pump devices (``xcp.nac``,
``xcp.ndc``).

A later set of cells failed again under signoff with the stand-in and
``rshunt``, with singular matrix warnings on the pump's MOS capacitor
(``xcp.ndc``). The same deck converged at once with ``.option klu``, so every
deck of the top now uses the KLU solver. KLU alone did not rescue the real
divider.

The bench now starts the loop in three steps. The divider is clocked alone
from power-up with ``uic`` and stopped with clk low, which gives its internal
node voltages. The top is solved at its operating point with a 10 kohm
stand-in for the divider, defined ahead of the cells so that ngspice keeps it,
with ``rshunt=1e12`` and KLU. The pre-run and the closed loop then run the real
divider with ``uic`` from both sets of voltages. The stand-in appears in that
one operating point run alone.
