Ringing of the cp replica loop
==============================

With a Miller capacitor of 8 fins between ng and the replica node, a step of
vctrl from 0.75 to 0.50 vdd at ss left the replica node swinging between
0.24 and 0.42 V with a period near 50 ns, and at ff it never settled (cp step
deck, vctrl stepped 0.50, 0.25, 0.75, 0.50 vdd with 100 ps edges, pump
idle). The replica node is the second high-resistance node of the loop, and
the Miller capacitor added a right-half-plane zero near the crossover.

The Miller capacitor was removed and ng carries 512 fins of nMOS gate to vss,
about 30 fF, which makes it the dominant pole. The same steps now settle
within 5 ns at tt, ss and ff without overshoot of the replica node.
