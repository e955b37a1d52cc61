Replica current of the pulse generator
======================================

The first replica switched scaled copies of the ring_source legs on and off
at each reference edge, with a pMOS switch above the legs. With the pulsegen
run on bias, vtoi and the ring at tt, the width was 63, 64 and 59 ps at bands
0, 16 and 31, so it did not follow the ring current. The leg sources swung by
0.35 V at each edge and their gate capacitance kicked pbias up by 50 to 65 mV,
and the unbuffered coarse gate node of the largest leg rose to 0.45 V, which
turned that leg off. The same kick on pbias would also move the current of
both rings once a reference period.

The legs now run continuously, in stacks of four at a tenth of the
ring_source fins, into a local diode (about a twentieth of the ring current),
and the timing node is discharged by an nMOS mirror of that diode. pbias and
the coarse gates then see no switching. The same deck then gave widths of
123, 67 and 55 ps against ring periods of 319, 170 and 131 ps, a ratio of
0.39 to 0.42.
