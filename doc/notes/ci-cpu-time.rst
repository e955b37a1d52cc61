CI over its CPU time
====================

Case
----

The clean-clone ``.ci/run`` at 21fc19e took 238 CPU minutes and 33 minutes
on 8 cores, and with the loop bench at ff run to its end the benches need
about 253 CPU minutes. A machine of 2 cores then needs over two hours, and
8 cores over 30 minutes.

.. list-table:: CPU minutes a run, clean-clone run at 21fc19e
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - ring
     - tt, ss, ff, each also with wirescale = 2
     - 11.7 to 13.0 a run, 74.3 in all
   * - injection
     - tt, ss, ff
     - 14.5 to 15.3
   * - buffer
     - tt, ss, ff
     - 11.2 to 12.0
   * - model
     - tt, ss, ff
     - 4.6 to 5.3
   * - loop
     - tt, ss, ff
     - 23.8 to 28.8
   * - logic
     - one
     - 3.5

Cause
-----

Nearly every transient of these benches runs at its maximum time step, so
its cost follows the simulated time. The ring bench started each of its 13
transients with 3 ns of start-up and waited 0.8 ns after each of 93 band
steps, and its run with doubled wires made the gain and temperature runs
that no row reads there. signoff starts the runs in the order of the rows,
so the loop bench, whose transistor run is the longest single chain of the
whole run, starts only after the six ring runs.

Fix
---

The ring bench measures from 1 ns and waits 0.7 ns after a band step, which
the CI run's own transients allow (doc/ring.rst, Measured tuning), and with
the wires doubled it makes the two band sweeps alone. That is 0.89 of the
simulated time at each corner and 0.73 in each run with doubled wires,
about 60 CPU minutes for the six runs against 74.

Three other cuts were tried and dropped.

- A band settle of 0.6 ns left the period drifting by up to 0.29 % across
  its window at ss with doubled wires, against the bench's 0.3 %.
- The buffer bench's seeded deck (seed 1 at tt, eight samples) at a 4 ps
  step took 70 CPU seconds against 83 at 3 ps, but moved a duty by up to
  0.12 points and the spread of single periods to 0.29 %, so a deck at
  another corner or seed would run again to 2.3 ns.
- The injection bench's runs are already as short as their counts allow
  (doc/notes/injection-bench-cost.rst), and their steps are held by time
  step collapses at the reference edges (doc/notes/injection-timestep.rst).

The ring, injection and buffer benches take their number of side-by-side
ngspice runs from ``TALRING_WORKERS`` (2 unless set), and the buffer bench
now runs its eight seeded decks side by side. They run at nice 10, so that
the loop bench keeps its cores once signoff starts it.

The benches still need about 238 CPU minutes, and the remainder is listed
in ``signoff/pending`` (ci_cpu).
