Divider glitch from a cut-off stack node
========================================

The first divider passed every ratio at 7 GHz at tt but miscounted ratios 14,
16, 18, 22 and 24 at 3.2 GHz, with div periods of 8 to 24 clock cycles in place
of 24. The toggle flop of cell 0 computes ``!(p0 + div & ratio0)``, and its
nMOS stack had ``div`` next to the dynamic node and ``ratio0`` next to vss.
With ratio0 low, the node between the two was charged from the dynamic node
whenever div was high, and kept that charge while div was low. When div rose
again while the clock was high, that charge lifted the low dynamic node, the
second stage partly discharged, and p0 settled near 0.28 V for a whole clock
phase. The longer phases at 3.2 GHz gave the leak time to matter, so 7 GHz
passed.

Every stack now has its ratio bit next to the dynamic node, where a low bit
isolates the stack and a high bit merges its node with the dynamic node, and
the input that moves while the clock is high next to vss. Ratios 14, 16, 18,
22 and 24 then divided correctly at 3.2 GHz at tt.
