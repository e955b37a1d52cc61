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

Injection bench from operating points and without the lead-in
--------------------------------------------------------------

The injection bench took 22.9, 20.5 and 23.3 CPU minutes at tt, ss and ff in
the clean-clone run at f7d3785. The ngspice logs of a run at tt on this
branch before the cut, which gave the same figures, split its 1374 s as
below. Nearly every time point sits at the step limit.

.. list-table:: Injection bench at tt, ngspice seconds a run kind
   :header-rows: 1

   * - Runs
     - Count
     - Simulated, step
     - Before
     - After
   * - ring B free, bands 6 and 26 and one at each ratio's band
     - 5
     - 1.2 ns, 2 ps
     - 48
     - 46
   * - single pulses at N = 20, 14, 24 (26, 14 and 14 pulses)
     - 3
     - 21.4, 16.9, 9.8 ns, 2.5 ps
     - 245
     - 252
   * - locked runs, N = 20 both sides, N = 14 and 24 one side
     - 5 (one a second share at N = 24)
     - 12.1 to 21.0 ns before, 8.4 to 17.1 after, 3 ps
     - 395
     - 257
   * - trim pairs at -8, 0 and +8
     - 1
     - 0.8 ns, 5 ps
     - 33
     - 27
   * - seeded pairs
     - 64
     - 0.8 ns, 5 ps
     - 478
     - 232
   * - spur on the worst seed
     - 1
     - 20.9 ns, 3 ps
     - 175
     - 158

The log of a seeded pair with accounting on showed 906 of its 1656 Newton
iterations in the operating point, by gmin stepping, and 4.3 of its 7.8 s.
A single ring B spent 663 iterations there. Each locked run also simulated
a whole reference period of lead-in that it did not count.

Two cuts were kept. Every pair now takes the operating point of the trim
run's pair at mid-scale, and every transfer and locked deck that of the free
run at its band, as a ``.nodeset`` guess. A seeded pair then reaches its
operating point in about five iterations, and its frequencies moved by less
than 1e-5. The locked runs now count from ring B's restart after the first
pulse (doc/notes/injection-locked-first-period.rst), which drops the lead-in
period and gave the same count on all five locked runs of the run before.

The bench on this branch (ss and ff at commit 673bd1e, tt from the same
code before a renaming in it) took 16.1, 14.6 and 18.1 CPU
minutes at tt, ss and ff (cpu_s 964.7, 875.8 and 1083), 48.7 in all against
66.6, and 10.0, 8.9 and 10.9 minutes on the clock with two ngspice runs at
once. Every figure that a row reads held.

.. list-table:: Figures read by rows, clean-clone run at f7d3785 and this branch
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock_range_pct
     - 2.185, 2.185
     - 2.171, 2.171
     - 2.037, 2.038
   * - lock_range_n14_pct
     - 3.133, 3.133
     - 3.099, 3.099
     - 2.922, 2.922
   * - lock_range_n24_pct
     - 1.622, 1.622
     - 1.806, 1.806
     - 1.321, 1.321
   * - range_to_mismatch
     - 2.553, 2.553
     - 3.582, 3.582
     - 2.133, 2.133
   * - mismatch_sigma_pct
     - 0.29, 0.2853
     - 0.20, 0.202
     - 0.32, 0.3184
   * - spur_3sigma_trimmed_dbc
     - -22.44, -22.42
     - -25.01, -25.01
     - -33.86, -33.86

The bench is still 6.7 CPU minutes over its 42. These cuts were tried on
the decks of the tt and ff runs and dropped.

- Locked runs at a 4 ps step took 75 s against 102, but a slow ring B at
  N = 20 met its pulses 0.011 cycle further out, half the margin that 0.95
  of the bound leaves. At 3.5 ps it met them 0.005 cycle further out and
  took no less time.
- The spur run at 4 ps read -23.63 dBc against -22.44 and at 3.5 ps -22.95
  against -22.42, and at 3.5 ps saved 2 % of its time.
- Single pulses at 3 ps (N = 20) and 4 ps (N = 14) stopped with the time
  step collapsed at the bias input, and at a spacing of 3.5 periods the
  bounds at N = 20 fell from 2.551 and 2.300 % to 2.401 and 2.253 %.
- Seeded pairs at 8 and 10 ps stopped with the time step collapsed at the
  bias input in 13 of 16 decks, and a window ending at 0.75 ns moved a
  seed's error by up to 0.037 % while 0.65 ns left one seed with fewer
  than three rising edges.
- abstol = 1e-10 and reltol = 2e-3 changed the seeded pairs' Newton
  iterations by less than 4 %.
- The first locked pulse placed at ring B's lock phase, which would have
  kept the count from a reference edge, miscounted (the note above).

At ff the transfer deck at N = 14 and the slow locked runs at N = 14 and 20
collapsed at the bias input just after a reference edge and ran again at
2 ps, about 130 s of the 1083. The locked deck at N = 20 collapsed at the
same instant at 2.4 ps, with itl4 = 40, with trtol = 20 and with
gmin = 1e-11, and 27 ps earlier without rshunt, while iref
moved by less than 10 uV around it. The cause was not found.
