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

Model and loop benches
----------------------

The profile below is ngspice's own time of each run in the clean-clone run
at f7d3785 (``Total elapsed time`` of each run's log, with every core busy),
at tt. The other corners differ in the settling run alone.

.. list-table:: Runs of the model and loop benches at tt, clean-clone run at f7d3785
   :header-rows: 1

   * - Run
     - Benches
     - Simulated
     - Maximum step
     - Seconds
   * - 23 ring A runs (law, fine, temperature and trim)
     - model, loop
     - 4.16 to 6.0 ns each, 122 ns in all
     - 4 ps
     - 337
   * - ring B with pulses
     - model, loop
     - 19 ns
     - 2 ps
     - 117 to 130
   * - pole (AC) and pump (operating point)
     - model, loop
     - none
     - none
     - 16
   * - the model in Icarus at N = 14, 20 and 24
     - model, loop
     - none
     - none
     - about 5
   * - settling pre-run
     - loop
     - 8 ns
     - 2 ps
     - 17
   * - settling run
     - loop
     - 671 ns (959 at ss, 391 at ff)
     - 5 ps (2 ps at ff after a stall)
     - 417 (620 at ss, 8 + 595 at ff)
   * - divider state and start
     - loop
     - 5 ns and one point
     - 4 ps
     - 7
   * - pre-run of the whole top
     - loop
     - 8 ns
     - 2 ps
     - 106
   * - transistor run
     - loop
     - 52.2 ns
     - 2 ps
     - 836

Four cuts were made.

- The loop bench no longer makes the model bench's block runs. It reads the
  committed parameter file of its corner, runs the model from cold start at
  N = 20 on it, and makes only the five fine runs of the band that the model
  chose and the pole run, which give the replica's fit and its load on pfine.
  The model bench compares the committed file with its own fit and prints
  the largest difference of one parameter (params_gap_pct, row params_file,
  at most 0.5 %). It was 0 at tt, ss and ff on this branch, so the loop's
  model is the one that the model bench fits. The loop bench no longer prints
  the model bench's figures, which the model bench prints.
- The settling run takes a 10 ps maximum step with ``trtol=1`` and
  ``chgtol=1e-16`` (see the note on the settling run's stall at a detector
  edge). It no longer stalls at ff, so its remake at 2 ps is gone. Against a
  run of the same deck at 2 ps with the default limits (tt, 671 ns, 1075
  seconds), the new run's detector errors stay within 0.51 ps at every
  reference edge, where the old 5 ps run was up to 2.30 ps off. At ff against
  the CI run's remake at 2 ps the new run is within 0.32 ps. Its lock error
  moved by 0.08 ps at ff.
- The settling pre-run ends at 2.3 ns with its probe edge at 2.0 ns, since
  the model's first divider edge comes near 1 ns at every corner (1.015 to
  1.023 ns in the CI run), and the top's pre-run ends at 6.3 ns, 0.3 ns after
  its probe edge. Neither edge moves, and the transistor run gave the same
  figures to the last printed digit at every corner.
- The model bench's ring B run with pulses ends 0.2 ns after its fourth
  pulse rather than a reference period later, since the pulse shift counts
  edges only up to that pulse. Its figures did not change.

.. list-table:: Figures before (clean-clone run at f7d3785) and after (this branch, signoff sim)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - model figures (bandwidth, phase margin, their extremes, lock time)
     - same
     - same
     - same
   * - params_gap_pct (new)
     - 0
     - 0
     - 0
   * - lock_error_ps
     - 5.50, 5.60
     - 0.23, 0.43
     - 7.47, 7.39
   * - step_error_pct
     - 7.35, 5.84
     - 2.31, 2.31
     - 7.08, 6.97
   * - spur_dbc
     - -38.08, -38.08
     - -40.31, -40.31
     - -36.80, -36.80
   * - power_mw
     - 3.15, 3.15
     - 2.85, 2.85
     - 3.77, 3.77
   * - transistor_count
     - 0, 0
     - 0, 0
     - 0, 0
   * - model bench, CPU minutes
     - 8.16, 6.96
     - 7.55, 7.49
     - 8.48, 8.44
   * - loop bench, CPU minutes
     - 30.56, 23.10
     - 33.04, 22.31
     - 34.65, 22.21
   * - loop bench, wall minutes after (TALRING_WORKERS)
     - 23.3 (1)
     - 14.7 (2)
     - 17.8 (2)

The model figures came out the same to the printed digit at every corner,
and so did the parameter files. The transistor run's figures are the same at
every corner, since its deck did not change. lock_error_ps and
step_error_pct come from the settling run, whose new step is closer to the
2 ps run. Over the three corners the model bench went from 24.2 to 22.9 CPU
minutes and the loop bench from 98.2 to 67.6.

Three cuts were tried and dropped.

- The ring runs from 1 ns. On the present cells a window from 1 ns reads
  ring A up to 0.15 % fast against the one from 3 ns (band 31 at tt; 0.03 %
  at band 8), since v(pfine) still creeps by about 0.3 mV over those 2 ns, so
  the figure of 0.01 % above no longer holds. In the model bench at tt it moved
  the controller's band at N = 24 from 14 to 13 and bandwidth_min_mhz from
  4.85 to 4.73 MHz (2.4 %), and inj_shift by 6 %. A start of 2 ns is still up
  to 0.06 % off.
- The transistor run at a 3 ps step (deck of the CI run at tt): spur_dbc
  -37.45 against -38.08 dBc, power and count unchanged, but the detector
  error over its last ten cycles 3.2 against 9.9 ps, so at 3 ps the run no
  longer follows the 2 ps one, for about a fifth less CPU time. With the
  settling run's tighter limits at 4 ps it ran at about twice the CPU time a
  nanosecond of the 2 ps run.
- Fewer warm cycles in the transistor run, judged on the CI run's transients
  cut short, which are the same runs with fewer reference edges. With one
  warm cycle the spur reads 0.8 to 1.6 dB better (-38.41 against -36.80 dBc
  at ff), since ring B's error still grows over the run, which is more than
  a cut may move it, so the warm cycles stay.

What is left is over the budget. The transistor run and its pre-run take
about 14 to 16 CPU minutes a corner on their own. The specification sets its
ten cycles, and the inj edges its 2 ps step. The model bench's 23 ring runs
take about 5 of its 7 to 8.5 CPU minutes, and their 3 ns start stays.
