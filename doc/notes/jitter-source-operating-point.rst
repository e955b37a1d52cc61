Jitter bench: false operating point of the ring source
=======================================================

The jitter bench holds ring B's supply node vring, pbias and pfine at their
values at each of 24 instants of the cycle and runs .noise on the ring source
to get each device's current noise into vring. In the first development
run at ss, on the bench code of commit 3c288f9 run outside signoff, five
of the 24 operating points put the fine leg's stack of eight at a false
solution. Its inner nodes sat together near 0.42 V, its current was zero at
two instants and absurd at three, and the fine leg alone came out at 69 ps of
jitter against about 0.05 ps at the other instants.

Cause: from the default start ngspice's gmin and source stepping can settle a
long stack of series devices with one gate line at a point where the stack
carries no current. Nothing in the deck tells such a point from the right one.

Fix: the bench first solves the ring source at the cycle's mean voltages and
hands its inner node voltages to every bias point as a .nodeset, which only
starts the solver. Each bias point's current into vring, and that of the
control run, must then lie within 10 % of the mean point's, or the bench
fails and names the run. The stage runs must each carry less than 5 mA into
outp. With the guess every point converged, and in the jitter bench at
commit d3a3d57 the fine leg gives 0.052 ps.
