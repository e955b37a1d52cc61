Fine span short of the tail in vtoi
===================================

The first vtoi, with 32-fin tails and a pfine diode at the unit density, gave
a fine span of 2.08 LSB at tt and 1.85 LSB at ss between vctrl at vss and at
vdd (DC sweep with a fine-leg copy and a 2-unit probe both held at 0.38 V).
The pfine diode sat at 0.25 V at ss, which left the vctrl-side device in
triode and its source too low to cut off the vmid-side device, which still
carried 13 uA.

The pfine line now runs at half the unit density (10 units for 2.5 LSB),
which lifts pfine by about 0.13 V, and the tails and the pair use 64 and 128
fins so that they stay saturated near 0.1 V. The same sweep then gave
2.41 LSB at ss, 2.55 LSB at tt and 2.69 LSB at ff, where the probe leg runs
short of its unit current by its own output conductance.
