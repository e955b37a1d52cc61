No operating point with the divider
===================================

The first divider deck at tt, 7 GHz and ratio 20 stopped before its transient
with ``Transient op failed, timestep too small``, after gmin and source
stepping had both failed. Every flop of the divider is true single-phase, so
with the clock held at either level some node of each flop is held only by
leakage, and the feedback through the flops leaves the solver no well-defined
DC point.

The divider bench starts its transient from zero with ``uic``, which is also a
power-up, and the first divider period after it is ignored. The same deck also
found its operating point with ``.option rshunt=1e10``, whose 70 pA at 0.7 V
is far below the leakage of one fin at 100 C. A deck that holds the divider
needs one or the other.
