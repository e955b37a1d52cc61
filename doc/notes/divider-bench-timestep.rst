Time step collapse in the divider bench
=======================================

Two divider bench runs stopped with ``Timestep too small`` while the circuit
was sound.

At tt, 5 GHz and ratio 20 the run stopped at 16.02 ns on the branch of the
clock source, at the start of its 81st edge, where the summed steps fell a
hair short of the source's breakpoint. ``.option minbreak=1e-15`` let the
same deck finish.

At tt, 3.2 GHz and ratio 14 the run stopped at 44 ps, and at 1.03 ns once the
first edge was moved, on node ``clkb`` of the kit inverter that drives the
clock. The time step was 0.02 of a clock period, so the solver took 6.25 ps
steps on the flat parts of the clock and could not recover when a flop
switched inside one. A 3 ps maximum step ran the deck to its end in 52 s, and
the bench now uses 2.5 ps at every clock frequency, which is 57 steps a cycle
at 7 GHz.
