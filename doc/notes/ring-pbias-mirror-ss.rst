PTAT share lost in the pbias mirror at ss
=========================================

The first bias with a PTAT share fed both diodes from the nbias line: the
iref legs into the nbias diode, and a two-unit nMOS stack on nbias into the
pbias diode. The ring bench at ss then printed temp_hold_pct of 98.3 and
-2.4 (bands 12 and 14, ring A 3.1 % slower at 100 C than at 0 C at a fixed
code), while tt gave 34.3 and 36.0.

A DC run of bias and one ring_source at band 16, with vring held at 0.40 V,
showed the cause. From 0 to 100 C the nbias unit rose 11 % at every corner,
but the pbias unit rose 10.4 % at tt, 11.5 % at ff and only 7.2 % at ss, and
the ring_source current 5.3 % at ss. At ss nbias sits at 0.42 V and pbias at
0.21 V, so the nMOS stack into the pbias diode had 0.21 V across it at a gate
voltage of 0.42 V, and it fell further out of saturation as the current rose.

The fixed and PTAT legs now have a second copy that feeds a diode at a
quarter of the unit density (nloc, 0.36 V at ss), and the stack into pbias
mirrors nloc. The same DC run gives a ring_source current that rises 12.3 %
at tt, 11.7 % at ss and 13.7 % at ff, and temp_hold_pct at ss is 66.9 and
21.6 (temperature runs of the ring bench, commit 68ce2ff).
