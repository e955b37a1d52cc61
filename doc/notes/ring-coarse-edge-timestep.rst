Time step collapse at a coarse code edge
========================================

The first ring bench deck at tt stopped at 14.51 ns with ``Timestep too small``
on node ``iref``, where the band stepped from 7 to 8 and four coarse bits
switched at once. The coarse lines had no wire load, so the kit inverters
switched them within one 4 ps step, and the step also landed just short of the
breakpoint at the end of the 15 ps input edge. The same deck finished with a
2 ps maximum step, with the damped trapezoidal rule or with a 100 kohm iref
resistor, which showed that the circuit itself was sound.

The bench now sets ``.option minbreak=1e-15`` and loads every net between
blocks (coarse lines, iref, pbias, nbias, pfine, vmid, vctrl) with
1 fF x wirescale. Each change alone let the failing deck run past the edge.
