Sampling instant and threshold of the track flop
================================================

Ring B's outp swings only from vss to vring, 0.30 to 0.43 V over the bands,
so a CMOS input stage cannot resolve it. A master-slave flop behind an input
inverter skewed to a 0.28 V threshold sampled outp 30 ps or more after the
edge of inj on stand-in edges of 40 ps at tt, and was wrong on edges 38 ps
away. A pMOS-input sense amplifier clocked through an inverter, with a
threshold set by the ratio of its input to a device held at vss, still
sampled 12 to 20 ps after inj at ss, because the inverter and the tail
charging delayed the decision.

The sense amplifier is now clocked by inj alone through an nMOS tail and is
precharged by its own pMOS inputs, so it has no clock inverter. With a 3:2
input ratio the wrong decisions on the vernier bench lay within 10 ps at tt
and ss, but the threshold rose to 0.215 V at ff and a falling edge of the
0.32 V stand-in 10.4 ps after the pulse was sampled low. The inputs were
changed to 7:5 with a latch of 10 fins and a tail of 20 fins, which puts the
threshold at 0.15 to 0.19 V over the corners. On the track bench with 2.5 ps
steps the wrong decisions then lie within -2.6 to 5.9 ps at tt and -7.3 to
8.5 ps on the 0.43 V stand-in at ss, but one rising edge of the 0.32 V stand-in, 11.0 ps
after the pulse at ss, is still sampled high. That case stays open.
