ngspice errors that exit with status 0
======================================

An R-C deck with the malformed line ``r2 in`` ran to its stop time, exited 0
and wrote a full raw file. ngspice only printed ``Warning: 'r2 in' is not a
valid resistor instance line, ignored!`` and simulated the circuit without the
resistor. A deck with a ``.meas`` line did the same with ``No .measure possible
in batch mode (-b) with -r rawfile set!``, so its measurement never existed.

``run`` now fails on ``ignored!`` and ``No .measure possible`` in the log, as
well as on ``Error on line``, ``ERROR``, ``interrupted`` and ``fatal``. The
match on ``ignored!`` keeps the exclamation mark because the ASAP7 model cards
print ``unrecognized parameter (version) - ignored`` on every run, which is
harmless. Figures are taken from the raw file with ``talring.measure``, never
with ``.meas``.

A deck whose time step collapses (a capacitor charged by a current that grows
with the square of its voltage) stopped at 100 ps of 1 ns with
``Timestep too small``. ngspice 45 exited 1 in that case, and the log marker
and the stop time check in ``run`` catch it as well.
