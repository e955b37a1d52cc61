Step of vctrl at the preset release
===================================

With the pass gates and the rail switches driven by the same en and enb,
releasing the 0.50 vdd tap at ff moved vctrl by 9.6 mV (preset deck, vctrl
80 ns after the release against the settled tap). en fell a gate delay before
enb rose, so the down rail switches opened while the up rail switches and the
pMOS pass gates were still on, and the ladder pulled both nodes toward vdd
for that delay.

The rail switches now take a copy of en and enb delayed by two more
inverters, so the pass gates are open before the ladder leaves balance. The
step at release is now below 0.1 mV at tt, ss and ff.
