Time step collapse in the preset bench
======================================

The preset deck first ran 800 ns with a 10 ps maximum step, and stopped with
``Timestep too small`` 20 to 80 ps after a code edge, at one corner or
another, on the node driven by the kit inverter of a code bit (``preset1``,
later ``e1``). Gear integration, a tighter ``chgtol``, a wire load on the
stand-in for the pfd's hold input, a second inverter and 100 ps source ramps
each moved the failure to another edge or corner rather than removing it,
which matches the divider bench: a gate that switches inside one long step
cannot be recovered. The deck now runs each code for 120 ns instead of
200 ns, which still leaves twice the settling limit, with a 2.5 ps maximum
step, and runs to its end at tt, ss and ff in about 150 s of CPU a corner.
