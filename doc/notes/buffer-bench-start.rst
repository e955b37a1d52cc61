Starting the buffer bench samples
=================================

The buffer bench holds 64 samples of both rings, their buffers and their
dividers. Three ways of starting them failed.

An operating point of the deck with the real dividers did not converge. A
``.op`` of one sample ran 152 s and returned nan after gmin and source
stepping failed, and a transient operating point of four samples with
``.option rshunt=1e10`` failed as well. The TSPC flops hold some nodes only
by leakage at DC (note No operating point with the divider).

Restarting the seeded samples from the node voltages at the end of a running
nominal sample, with ``uic``, stopped each ring for one period. The outputs
jumped from their initial values at the first time point, because the
device charges of the OSDI model do not start from the given node voltages
and the device-internal nodes cannot take an initial condition, and the
rings needed 500 ps to start again.

A maximum time step of 6 ps ended the transient with a time step too small
near 80 ps.

The bench now finds the operating point of one nominal sample with a
stand-in divider, as the loop bench does, and starts every sample from those
node voltages with both rings unbalanced and the dividers from zero, with a
3 ps maximum step. Each ring then takes about 500 ps over its first period,
the next two periods differ from the settled duty cycle by up to 1 % and
0.3 %, and the fourth is within 0.05 %. The duty is taken from 1.05 ns to
1.7 ns, at least two whole periods, and a deck in which the duty of single
periods in that window still spreads by more than 0.3 % runs again to
2.3 ns and is taken from 1.6 ns.
