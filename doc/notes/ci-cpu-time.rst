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
On this branch ``signoff sim signoff/talring.toml ring -j 1`` took 10.2,
9.2 and 10.1 CPU minutes at tt, ss and ff and 8.3, 7.5 and 8.0 with doubled
wires, and every figure moved by at most 0.5 % (README, CI section).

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

The benches still need about 239 CPU minutes, and the remainder is listed
in ``signoff/pending`` (ci_cpu). The model and loop benches' 25 ring runs a
corner still start at 3 ns. In the clean-clone run's 140 ring transients of
those two benches a window from 1 ns reads within 0.01 % of the one from
3 ns, with the mean v(pfine) within 0.7 mV, and a start of 1 ns would take
about 5 CPU minutes off the model bench and 6 off the loop bench over the
three corners. Their block runs are 80 to 84 % of the model bench's ngspice
time, and in the loop bench at tt and ss the transistor run takes 35 to 39 %
of it and the settling run 27 to 37 %.

A packing of these CPU minutes onto the cores in signoff's order, the rows'
order, puts the loop bench at ff last. It gives about 37 minutes on 8 cores
at equal priority and about 31 with the ring, injection and buffer benches at
nice 10, and about 119 minutes on 2 cores. With the shorter start in the
model and loop benches it gives about 29 and 113.
