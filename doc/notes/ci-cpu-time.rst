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

Buffer bench on the stacked-source ring
---------------------------------------

In the clean-clone run at f7d3785 the buffer bench took 15.0, 15.0 and
15.7 CPU minutes at tt, ss and ff. Each seeded deck of eight samples ran to
1.2 ns and measured from 0.45 ns, and each band tried ran its nominal sample
to 1.7 ns. With the stacked sources the rings swing at their own frequency
from the first period, so most of that time went into periods that no
figure needs. In the runs at 26a6273 the seeded clocks first rose between
0.13 and 0.17 ns, and the window of 0.45 to 1.2 ns held three whole
periods of each.

Cut
~~~

- The nominal sample runs to 1.2 ns, with its frequency from 0.4 ns and its
  duty from 0.6 ns. In the side-by-side runs below that moved ring B's
  nominal frequency by at most 0.04 % and the nominal duties by at most
  0.01 points, and no band choice.
- The running state is taken at the last point where both clocks are at
  whole levels and neither rises for at least 0.1 ns, and each seeded deck
  ends two periods of the slower nominal ring, 4 % longer for slower
  samples, after the later first rising edge. The duty is taken from
  0.05 ns, so over the first two whole periods, and a deck with fewer runs
  again to 2.3 ns as before. The decks ran to 0.537 to 0.543 ns.

Tried and dropped
~~~~~~~~~~~~~~~~~

- Holding the ring sources' stack nodes with ``.nodeset`` instead of
  ``.ic``. ngspice's cost of an ``.ic`` grows with the number of nodes in the
  deck, so the operating point of a deck of eight takes about 8 s against
  0.2 s for one sample, but the nodeset took seven iterations instead of
  four and cost 5.5 s more on seed 1 at ff.
- ``.option gminsteps=0`` in the nominal run. At ss gmin stepping always
  fails on the free divider nodes and source stepping then gives the same
  run to the last digit, 17 s less a run. At tt and ff gmin stepping
  succeeds, and skipping it could leave the dividers in another state.
- Decks of fewer samples. A deck of one sample takes about 10 % less a
  sample, but a new packing draws new offsets, so the samples and the
  figures would not be those of the run before.

Evidence
~~~~~~~~

Side-by-side runs of ``signoff sim signoff/talring.toml buffer`` on the same
buffer, with ``TALRING_WORKERS=2``, before the cut (commit 26a6273) and
after it (commit cd80d12). Other benches ran on the machine at the same
time, so the CPU seconds carry some of their load.

.. list-table:: Buffer bench before and after the cut, this branch
   :header-rows: 1

   * - Figure
     - tt, before / after
     - ss, before / after
     - ff, before / after
   * - duty_min_pct
     - 48.51 / 48.49
     - 47.93 / 47.93
     - 48.77 / 48.77
   * - duty_max_pct
     - 51.16 / 51.18
     - 51.51 / 51.51
     - 51.21 / 51.18
   * - duty_sigma_pct
     - 0.513 / 0.516
     - 0.610 / 0.614
     - 0.496 / 0.494
   * - duty_nominal_a_pct, b
     - 50.07, 50.29 / 50.06, 50.29
     - 50.25, 50.29 / 50.24, 50.30
     - 50.09, 50.34 / 50.09, 50.33
   * - ring_b_ghz, band
     - 5.009, 8 / 5.010, 8
     - 5.019, 10 / 5.021, 10
     - 4.927, 6 / 4.928, 6
   * - CPU minutes (cpu_s)
     - 15.2 / 7.8
     - 14.5 / 8.0
     - 17.1 / 6.4

No figure moved by more than 0.03 points. A single sample's duty moved by
at most 0.15 points at tt, 0.08 at ss and 0.14 at ff, as the duty of single
periods moves by up to 0.2 % from one period to the next. The largest
spread of single periods rose from 0.21 to 0.26 % at ff, under the bench's
0.3 %, and no deck ran again. The per-sample ring frequencies, printed for
reference and read by no row, are now taken over 0.54 ns with the bias
nodes still settling and read up to 1.4 % from the former window. The bench
took 4.3, 4.5 and 3.5 minutes of wall time at tt, ss and ff, and 22.2 CPU
minutes over the three corners against 45.6 in the run at f7d3785.
