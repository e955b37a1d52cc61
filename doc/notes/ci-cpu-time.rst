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
After the cut ``signoff sim signoff/talring.toml ring -j 1`` took 10.2,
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

Ring bench, second cut
----------------------

In the clean-clone run at f7d3785 the ring bench took 94.4 CPU minutes over
its six runs, 17.5, 16.9 and 18.6 at tt, ss and ff and 13.9, 12.9 and 14.6
with doubled wires, against a share of 55 of CI's 200. ngspice steps at
its 3 ps maximum through nearly all of each transient (51,928 points in 154 ns
for ring A at ss with doubled wires), so the cost follows the simulated time,
and the band sweeps are most of it. Each band waited 0.7 ns and counted 3.5
periods of a floor frequency, and both rings were swept at all three fine
settings in every run, although the rows read only the least and the most
fine current, and the run with doubled wires only the overlap.

The bench now waits 0.3 ns after a band step, or longer so that each band is
held for 1 ns, and counts 3 periods of a floor frequency that counts each
LSB of fine current as a coarse step. Three periods of the floor are the
least that always hold two whole periods of the ring. Ring A keeps its sweep
at mid fine current, which gives the band nearest 5 GHz for the gain and
temperature runs and now gives band0_mid_ghz, band31_mid_ghz and vring_5g_v
alone, as those concern the ring that calibration searches. Ring B, and both
rings with doubled wires, sweep at no and at full fine current only, each in
a transient of its own. The ring table holds ring B at those two settings,
and the tuning plot draws what the table holds.

.. list-table:: Ring bench before and after, signoff sim one run at a time, TALRING_WORKERS=2
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - fmin_ghz, f7d3785 / 5ae7b85
     - 2.753 / 2.753
     - 2.681 / 2.681
     - 2.923 / 2.923
   * - fmax_ghz
     - 8.674 / 8.669
     - 7.435 / 7.426
     - 9.387 / 9.382
   * - overlap_pct
     - 70.24 / 70.06
     - 68.50 / 68.53
     - 71.35 / 71.36
   * - overlap_pct, wires doubled
     - 70.25 / 69.95
     - 68.50 / 68.60
     - 71.36 / 71.41
   * - temp_hold_pct
     - 17.5, 74.4 / 17.63, 74.35
     - 38.7, 46.6 / 38.62, 46.69
     - 16.5, 75.7 / 16.47, 75.68
   * - fine_span_lsb
     - 3.28 / 3.285
     - 3.09 / 3.096
     - 3.41 / 3.410
   * - largest drift across a window at 5ae7b85, wires as drawn / doubled
     - 0.110 / 0.088 %
     - 0.124 / 0.086 %
     - 0.163 / 0.106 %
   * - CPU minutes, wires as drawn
     - 17.5 / 10.0
     - 16.9 / 10.2
     - 18.6 / 10.3
   * - CPU minutes, wires doubled
     - 13.9 / 5.3
     - 12.9 / 5.2
     - 14.6 / 5.8

The six runs take 46.7 CPU minutes against 94.4. The runs at commit 5ae7b85 are
``signoff sim signoff/talring.toml ring --corner CORNER --at wirescale=1``
and ``=2`` at commit 5ae7b85, schematic. The largest drift before the cut
was 0.10 % at ss with doubled wires, in a run at commit 1689541, which holds
the bench and cells of f7d3785. A run at tt at that commit took 16.9 CPU
minutes and printed the same band0_mid_ghz, band31_mid_ghz, vring_5g_v and
kv_ghz_per_v as the run after the cut, from both rings where the run after
the cut takes ring A alone, and drift figures within 0.003 points. A run at
one corner takes 349 to 363 seconds on two cores and one with doubled wires
163 to 176 seconds, against 528 seconds at tt and 400 seconds at ss with
doubled wires before the cut.

Two versions were tried on the way and dropped.

- Both ends in one transient, with the full fine current starting at band 0
  2 ns after band 31 at none, failed the bench's own check at ss with doubled
  wires: ring A moved 0.67 % across the window of band 0
  (doc/notes/ring-bench-ends-step.rst).
- A 0.3 ns settle in every band read the top bands low, by more the higher
  the band, as the slow part of each band step builds up when the bands
  follow each other quickly (doc/notes/ring-bench-band-lag.rst). fmax_ghz fell
  to 7.308 GHz at ss with doubled wires against 7.328, and to 8.660 GHz at tt
  against 8.674. Holding each band for 1 ns brought them to 7.318 and 8.669
  GHz, for 11 more CPU seconds at ss with doubled wires and 19 at tt.

Within the drift check alone, windows of 2.5 periods of the former floor
frequency would have left some bands with two rising crossings, too few for
a frequency, in the transients of ss with doubled wires.

Injection bench from operating points and without the run-in period
--------------------------------------------------------------------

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
a whole reference period of run-in that it did not count.

Two cuts were kept. Every pair now takes the operating point of the trim
run's pair at mid-scale, and every transfer and locked deck that of the free
run at its band, as a ``.nodeset`` guess. A seeded pair then reaches its
operating point in about five iterations, and its frequencies moved by less
than 1e-5. The locked runs now count from ring B's restart after the first
pulse (doc/notes/injection-locked-first-period.rst), which drops the run-in period
period and gave the same count on all five locked runs of the run before.

The bench after the cut (ss and ff at commit 673bd1e, tt from the same
code before a renaming in it) took 16.1, 14.6 and 18.1 CPU
minutes at tt, ss and ff (cpu_s 964.7, 875.8 and 1083), 48.7 in all against
66.6, and 10.0, 8.9 and 10.9 minutes on the clock with two ngspice runs at
once. Every figure that a row reads held.

.. list-table:: Figures read by rows, clean-clone run at f7d3785 and commit 673bd1e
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
  at most 0.5 %). It was 0 at tt, ss and ff at commit 3db3b9f, so the loop's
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

.. list-table:: Figures before (clean-clone run at f7d3785) and after (commit 3db3b9f, signoff sim)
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

.. list-table:: Buffer bench before and after the cut, commits 26a6273 and cd80d12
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

Injection bench with eight locked periods on both sides
-------------------------------------------------------

The locked runs of the injection bench again count eight reference periods
from ring B's restart after the first pulse, on both sides at N = 20, 14
and 24, and every ratio takes 24 single pulses. The lock range at each
ratio is the smaller side whose count came out exactly 8N. The trimmed spur
run keeps its run-in period and four counted periods. The bench was run
with ``signoff sim signoff/talring.toml injection --corner CORNER``,
TALRING_WORKERS=2, one corner at a time, schematic.

.. list-table:: Injection bench before and after
   :header-rows: 1

   * - Corner
     - CPU minutes
     - Minutes on the clock
     - Locked decks, simulated
   * - tt
     - 16.1 / 28.5
     - 10.0 / 15.6
     - 5, 59.1 ns / 7, 228.4 ns
   * - ss
     - 14.6 / 20.5
     - 8.9 / 11.3
     - 4, 51.4 ns / 7, 230.9 ns
   * - ff
     - 18.1 / 33.2
     - 10.9 / 18.3
     - 6, 76.8 ns / 7, 230.8 ns

The three corners take 82.2 CPU minutes against 48.7, and the share is 42.
At tt the locked runs took 923 ngspice seconds against 256 and the single
pulses 373 against 252, for 228 and 70 simulated nanoseconds against 59 and
48. A deck that collapsed and ran again at 2 ps counts as two (the slow
run at N = 20 at ff, both times). The seed and spur decks, which did not
change, took from 26 % less to 10 % more CPU than in the runs before, so
the machine's load moves these minutes by about that much.
lock_range_pct, range_to_mismatch and spur_3sigma_trimmed_dbc held at
every corner. lock_range_n24_pct went from 1.806 to 1.618 % at ss, where
the slow side at 0.95 of its bound lost an edge in every period from the
third, and from 1.321 to 1.532 % at ff, where the 24 offsets found a larger
slow bound (doc/injection.rst).

No saving that pays for the eight periods was found.

- The locked runs have no run-in period left. A deck holds 0.5 ns before its first
  pulse and 1.25 ring periods after its ninth reference edge, about 0.75 ns
  of 33, so a start at the steady lock phase from a short run of a few
  pulses saves at most 2 % of them and needs the short run besides. It would
  not give the same counts either. At tt the slow run at N = 24 and 0.95 of
  its bound lost its one edge at the second pulse, which met ring B
  0.005 cycle from the phase at which every later pulse met it, so the
  missing edge belongs to the first pulse's settling that such a start
  leaves out. In every locked run at tt ring B met the third and later
  pulses within 0.002 cycle of one phase.
- Device evaluation is 92 % of a locked deck's analysis time (16.4 of
  17.9 s over its first 5 ns at tt, 3.9 Newton iterations a point, every
  point at the 3 ps limit). KLU took 21.5 s on the same piece.
- The steps stay as the earlier cut found them. The locked decks at N = 14,
  whose ring period is 1.45 times that at N = 20, were run again at a 4 ps
  step against 3 ps. At ss and ff they gave the same counts, 112 on both
  sides, and met every pulse within 0.005 cycle of the 3 ps runs, in 76 to
  78 CPU seconds against 82 to 139. At tt both stopped with the time step
  collapsed at the bias input at the first reference edge, and the bench
  would have run them again at 2 ps, so the step was kept.

Clean-clone run at 052012c
--------------------------

With all four cuts and the injection bench back at its full scope, the
clean-clone ``.ci/run`` at 052012c (empty HOME, 8 cores) ended SIGNOFF OPEN.
signoff's spec step took 1774 s and the whole run 30 minutes. The benches
took 215.2 CPU minutes.

.. list-table:: CPU minutes, clean-clone run at 052012c
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - All runs
   * - ring, wires as drawn and doubled
     - 10.0 and 5.8
     - 9.4 and 5.2
     - 10.0 and 5.9
     - 46.2
   * - injection
     - 24.4
     - 24.0
     - 23.6
     - 72.0
   * - buffer
     - 6.5
     - 6.8
     - 6.5
     - 19.9
   * - model
     - 6.9
     - 5.8
     - 8.2
     - 20.9
   * - loop
     - 18.7
     - 18.4
     - 16.5
     - 53.7
   * - logic
     - 2.4
     -
     -
     - 2.4

A second clean-clone run at 3192aa0, whose benches are the same, ended
SIGNOFF OPEN with the same figures in 177.3 CPU minutes, with signoff's spec
step at 1460 s and the whole run at 25 minutes: ring 37.4, injection 60.5,
buffer 18.8, model 13.9, loop 44.6 and logic 2.0. A third, at 6cbd138, took
180.6 CPU minutes, with signoff's spec step at 1511 s and the whole run at 26
minutes: ring 33.6, injection 63.0, buffer 19.5, model 13.7, loop 48.0 and
logic 2.7. The same work thus varies by about a fifth in CPU time with the
machine's load, and the 200 CPU
minutes that a machine of 2 cores allows are not held with margin. It stays
listed as ci_cpu.

Clean-clone run at 8969e24
----------------------------

Counting on clkout, the track bench, the jitter bench, the model bench's
single pulses and locked runs and the loop bench's open-loop runs took the
benches to about 227 CPU minutes, with signoff's spec step at 1889 s on
8 cores. The jitter bench of that run stopped on a node that the tapered
pulse driver had removed, so its minutes come from its rerun at ss.

.. list-table:: CPU minutes, clean-clone run at 8969e24
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - All
   * - ring (wires as drawn, wires doubled)
     - 6.9, 4.0
     - 6.5, 3.5
     - 6.9, 4.1
     - 31.9
   * - injection
     - 19.5
     - 20.4
     - 24.5
     - 64.4
   * - track
     - 6.3
     - 5.9
     - 6.4
     - 18.6
   * - buffer
     - 4.8
     - 5.0
     - 5.2
     - 14.9
   * - model
     - 13.0
     - 12.2
     - 11.1
     - 36.3
   * - loop
     - 18.7
     - 18.7
     - 17.1
     - 54.5
   * - jitter
     -
     - 4.3
     -
     - 4.3
   * - logic
     - 2.4
     -
     -
     - 2.4

The additions cost about 47 CPU minutes against the run at 6cbd138, and
the cuts that came with them (locked runs from 0.95 of the bound, the
worst-duty buffer at N = 20 alone, the model's share inside its ring B run)
did not pay for them. ci_cpu stays listed.

A second clean-clone run at d1acb11, with the jitter bench mended, ended
SIGNOFF OPEN with the same figures in 249.3 CPU minutes and a spec step of
1978 s: ring 34.5, injection 68.5, loop 68.7, model 36.3, track 15.0,
buffer 17.0, jitter 6.6 and logic 2.7. Its ``make test`` then stopped in the
CPU report, which did not read the jitter bench's cpu_s line with its note;
the report reads it since commit 402cd52.

Two later clean-clone runs gave the same figures to the last digit. At
402cd52 the benches took 244.6 CPU minutes. At 6525576, after the crossings
and the doubled-wire commands (which run outside CI), they took 246.0 CPU
minutes and the spec step 2076 s: injection 70.9, loop 62.7, model 35.3,
ring 31.8, track 18.5, buffer 17.3, jitter 6.4 and logic 2.9. The spec step
is now over the 30 minutes on 8 cores as well as the 200 CPU minutes.

The flow bench and the four planted faults then came in as specified
work. The clean-clone run at 05798b2 ended SIGNOFF OPEN with the same
analog figures and the three flow rows met. Its benches took 280.2 CPU
minutes and the spec step 2219 s: injection 74.6, loop 69.6, model 39.4,
ring 38.4, buffer 18.3, track 18.2, flow 11.7, jitter 7.1 and logic 2.8.
The faults took another 570 s and 48.4 CPU minutes: the model bench at
three corners 24.6, the buffer bench at three corners 12.6, the flow 9.4
and the logic bench 1.8. The whole run is therefore about 329 CPU minutes
and 47 minutes of signoff on 8 cores.

A second clean-clone run at f8b7578, after changes that move no figure,
gave the same figures to the last digit in 173.4 CPU minutes and a spec
step of 1390 s: injection 46.6, loop 38.8, model 24.5, ring 24.0, track
13.0, buffer 12.0, flow 8.7, jitter 4.1 and logic 1.7. Its faults took
501 s and 40.9 CPU minutes, so the whole run took 214.3 CPU minutes and
31.5 minutes of signoff. The same work took 1.6 times as long in the run
at 05798b2, so a single run's CPU minutes follow the host's own load as
much as the benches, and a budget judged on one run needs that spread in
hand. Neither run is within the 200 CPU minutes and the 30 minutes.

Toward 150 CPU minutes
----------------------

A clean-clone ``.ci/run`` on 8 cores is held to 150 CPU minutes of user and
system time, so that a machine of 2 cores stays inside CI's 120 minutes.
The run at f8b7578 took 214.3. ``make cpu`` now prints the planted faults'
bench reruns beside the benches and adds them to the total, since signoff
reruns each fault's row at every corner of that row.

Two cuts were made on this machine, each checked on the figures that the
changed bench prints.

- The injection bench counts the worst-duty buffer on an ideal copy of ring
  B's outputs inside the nominal slow decks at N = 20, which drops one
  locked deck of seven at each corner and moves no printed figure
  (doc/notes/injection-worst-buffer-copy.rst). Run side by side at ss, the
  bench took 666.5 CPU seconds against 730.9.
- The flow pads every cell by a site, which takes pin access in both
  routing stages from 44 to 12 CPU seconds. Run side by side, the bench
  took 459.7 CPU seconds against 590.9, and its layout fault took 409.5
  against 550.2 in runs apart. The bench's slacks moved by at most 1 ps
  (doc/notes/flow-pin-access.rst).

.. list-table:: CPU minutes, clean-clone run at f8b7578 and the estimate after the cuts
   :header-rows: 1

   * - Bench or fault
     - f8b7578
     - Measured here, before / after
     - Estimate
   * - injection
     - 46.6
     - 11.8 / 11.6 at tt, 12.2 / 11.1 at ss
     - 42.5
   * - flow
     - 8.7
     - 9.8 / 7.7 side by side
     - 6.8
   * - fault_layout (flow)
     - 8.0
     - 9.2 / 6.8
     - 5.9
   * - ring, buffer, jitter
     - 24.0, 12.0, 4.1
     - buffer 3.2 at tt, jitter 4.1 at ss, no change
     - 40.1
   * - fault_circuit (buffer, three corners)
     - 10.1
     - not run, no change
     - 10.1
   * - loop, model, track, logic
     - 38.8, 24.5, 13.0, 1.7
     - not run
     - 78.0
   * - fault_circuit_model (model, three corners), fault_logic
     - 21.2, 1.6
     - not run
     - 22.8
   * - all
     - 214.3
     -
     - 206.2

The estimate scales each figure of f8b7578 by the share of work that its
cut removed: 8.8 % of the injection bench (the side-by-side runs at ss),
22 % of the flow bench (its runs side by side) and 26.6 % of the layout fault (the sums of its
stages' CPU seconds, 523.5 against 384.2, since the faulted flow also routes
in three passes against five). It is still 56 CPU minutes over the budget
before the gap runs of the track bench and the spur print of the injection
bench are added.

At ff the injection bench was run after the cut alone. It took 875.6 CPU
seconds, every locked run held at 0.95 of its bound with both buffers
(lock_range_pct 2.185 %), and three of its decks (the single pulses at N = 20
and 24 and seed 13) collapsed at the bias input and ran again at 2 ps, as
doc/notes/injection-timestep.rst describes. Their first attempts and the
finer step cost roughly 60 s of analysis time there.

Two runs of one deck are a poor measure here. transfer_n24 of the injection
bench at tt, the same 7,369 time points in both runs, took 36.3 s in one and
108.0 s in the other, with the machine's 8 cores busy throughout, so a
before and after that do not share the load can show a cut as a gain or a
loss. The comparisons above ran side by side where they were close.

Tried and dropped:

- Ring A's sweep at mid fine current, 37 of the 238 simulated nanoseconds at
  wirescale 1. No row reads it, but band0_mid_ghz, band31_mid_ghz and
  vring_5g_v come from it, which ``make crossings`` holds to the frequency
  plan, and the tuning plot draws it.
- The buffer bench's operating points. Each seeded deck of eight samples
  spends 3 of its 21 s in an operating point of four iterations, because
  ngspice clears the row of every ``.ic`` node against every node of the
  deck at each iteration. With ``uic`` the BSIM-CMG internal nodes cannot be
  given a value (``IC on non-existent node``), and the rings did not start.
- The flow at 30 % utilisation and a density of 0.5: the first routing pass
  met 472 violations against 403. The flow on one thread took 447.8 CPU
  seconds against 454.3 for the same layout.
- Re-aiming the circuit faults. The filter resistor moves rows of the model
  and loop benches only, and the model's rows are the model bench's. The
  buffer's restoring inverter moves the buffer bench's duty rows. The one
  shorter bench with a row at a single corner, jitter at ss (4.1 CPU
  minutes), holds the buffer at 0.10 % of its variance, so the slip cannot
  take rms_ps past 4.0 ps.

A sign-off run makes the model bench twice at each corner, once for its
rows and once for fault_circuit_model, so each CPU minute cut from it is two
minutes off the whole run.

Second round: where the ngspice time goes
-----------------------------------------

Each ngspice run of the injection, ring, buffer and jitter benches was
timed on its own with ``/usr/bin/time`` (user and system time of that run
alone), through ``signoff sim signoff/talring.toml BENCH --corner C`` with
TALRING_WORKERS=1 at commit 7e4bd96, schematic. Other work shared the
machine throughout, so a run's seconds carry its load. The points are the
accepted time points of each raw file.

.. list-table:: CPU seconds by run kind, commit 7e4bd96
   :header-rows: 1

   * - Bench, corner
     - Runs
     - Count
     - Simulated (ns)
     - Largest step (ps)
     - Points
     - CPU s
     - ms a point
   * - injection, tt
     - locked runs
     - 6
     - 197.2
     - 3
     - 66,389
     - 367.2
     - 5.5
   * -
     - spur print, locked runs
     - 3
     - 86.3
     - 3
     - 29,084
     - 146.1
     - 5.0
   * -
     - single pulses
     - 3
     - 69.8
     - 2.5
     - 28,910
     - 143.1
     - 5.0
   * -
     - seeded pairs
     - 64
     - 51.2
     - 5
     - 10,880
     - 109.6
     - 10.1
   * -
     - worst seed's spur
     - 1
     - 20.9
     - 3
     - 7,029
     - 67.5
     - 9.6
   * -
     - buffer seeds
     - 1
     - 0.55
     - 1 (limit 2)
     - 2,433
     - 42.9
     - 17.6
   * -
     - free runs
     - 5
     - 6.0
     - 2
     - 3,050
     - 23.9
     - 7.8
   * -
     - trim pairs and the print's reach pairs
     - 2
     - 1.6
     - 5
     - 340
     - 22.0
     - 64.8
   * - injection, ss
     - all runs, same kinds
     - 85
     -
     -
     -
     - 948.2
     -
   * - ring, tt
     - band sweeps, wirescale 1 and 2
     - 7
     - 320.1
     - 3
     - 108,418
     - 398.4
     - 3.7
   * -
     - temperature, gain and fixed codes
     - 11
     - 60.8
     - 3
     - 20,491
     - 70.9
     - 3.5
   * - buffer, tt
     - seeded decks of eight samples
     - 8
     - 4.3
     - 3
     - 1,512
     - 205.1
     - 135.6
   * -
     - band search
     - 4
     - 2.4
     - 3
     - 938
     - 16.4
     - 17.4
   * - jitter, ss
     - kicks at one and two times the charge
     - 2
     - 66.4
     - 1
     - 67,320
     - 220.8
     - 3.3
   * -
     - single pulses
     - 1
     - 7.5
     - 1
     - 7,606
     - 31.1
     - 4.1
   * -
     - .noise at bias points
     - 61
     - none
     - none
     - none
     - 9.1
     -

Every transient but one runs at its largest step from end to end: its
points lie within 1 to 6 % of its simulated time over that step. The cost
of a point follows the devices that move in it, about 5 ms for ring B with
its pulse generator, track flop and buffer, 10 ms for a pair of rings and
136 ms for the buffer bench's eight samples with their dividers. Static
devices cost next to nothing: the locked deck at N = 20, fast side, took
60.97 s with its eleven coarse and trim_b inverters replaced by ideal
sources against 60.8 s with them. No deck ran an operating point by gmin
stepping long enough to matter. A seeded pair reaches its operating point
in 6 of its 749 Newton iterations (seed 3 at tt), and the trim pairs'
operating point, the one without a guess, took 6.4 s as an ``.op`` alone at
tt.

The deck that did not run at its step was the 64 buffer seeds. Their two
sources copied ring B's outputs as PWL corners every 1 ps, each corner is a
breakpoint, and the deck took 2,433 points in 0.549 ns against 275 at its
2 ps limit.

Cut: the buffer seeds' sources keep only the corners that hold ring B's
outputs within 0.5 mV (talring/corners.py, 222 of 550 samples at tt and
215 at ss), at the same instants for outp and outn. The bench ran at tt
and at ss before (commit 7e4bd96, each beside another bench) and after
(commit f2e1a20, the two corners side by side):

.. list-table:: Buffer seeds deck, before / after
   :header-rows: 1

   * - Corner
     - Points
     - CPU s
     - Printed duty span (%)
     - Largest change of one seed's duty (points)
   * - tt
     - 2,433 / 1,081
     - 42.9 / 24.9
     - 49.03 to 51.30 / 49.03 to 51.31
     - 0.008
   * - ss
     - 2,433 / 1,024
     - 57.7 / 29.1
     - 48.82 to 51.59 / 48.81 to 51.59
     - 0.012

Seed 23 has the lowest duty and is the buffer of the locked runs at both
corners before and after, and every figure that the bench prints as
``name = value`` came out the same to the printed digit, as did every other
line of its output (transfer tables, locked runs with the worst buffer,
seeds, the spur print) but the duty span above, cpu_s and
spur_offset_cpu_s. The duty span is printed, and no row reads it. The
CPU seconds moved with the load: the unchanged locked runs took 367.2 /
417.2 s at tt and 364.6 / 402.9 s at ss, so the bench's cpu_s reads
924.5 / 1008 at tt and 950.5 / 971.3 at ss.

The same decks at tighter tolerances, run alone from the sources of the
runs before, show that the span's last digit is at the deck's numerical
floor. At 0.2 mV (356 corners at tt, 1,612 points, 37.8 s) and 0.3 mV
(306 corners, 1,439 points, 34.8 s) one seed's duty still moved by up to
0.003 points at both corners, and the largest duty at tt, 51.3049 % before
the cut, read 51.3050 and 51.3058 %, which prints as 51.31. At 1 mV (155
corners) the deck at tt took 763 points and 18.5 s and moved one seed's
duty by 0.016 points.

Tried and dropped in this round:

- KLU for the injection decks. transfer_n24 at tt took 43.9 s against
  37.0 s with the default solver, on the same 7,369 points.
- The buffer bench without KLU. A seeded deck took 34.4 s against 26.4 s.
  Its operating point, four iterations with every node held by ``.ic``,
  costs 3.6 s of the 26.4 s with KLU and 6.9 s without it.
- Ideal sources for the injection decks' static bits, as above.
- A circuit fault that the jitter bench catches at ss alone, in place of
  the buffer fault that reruns the buffer bench at three corners. The
  pulse generator's timing mirror Nmir with 2 fins in place of 16 stopped
  the bench (the phase transfer no longer crosses zero), and with 4 fins
  the pulse overcorrected ring B and the bench stopped at β = -0.40 (jitter
  bench at ss in a copy of commit 7e4bd96 with the change). The mirror
  sets the pulse width as well as its noise, so a slip there stops the
  bench before it prints a figure, which signoff does not count as a catch.
  The control path and the bias block, which carry 78 % of the variance,
  set every ring's current, so a slip there moves the ring and injection
  rows as well. The buffer and filter faults stay as they are.

What remains is the runs that the rows read at their own length and step:
eight locked periods at 3 ps, 24 single-pulse offsets four ring periods
apart at 2.5 ps, 64 seeded pairs, the worst seed's spur, the ring bench's
band sweeps held 1 ns a band, the buffer bench's eight decks and the jitter
bench's two kick runs at 1 ps. In the jitter bench the run at twice the
charge, which only checks that the impulse sensitivity is linear, takes
125.6 of its 261 s. The spur print takes 146 s at tt and 182 s at ss, and
none of its runs is one that the bench already makes: the injection bench's
locked runs lie near its bounds, 2 % from the null, and its spur run is a
seeded pair.

The cut takes about 18 s at tt and 29 s at ss off each injection run, about
1.2 CPU minutes over the three corners. With the spur print, 2.5 to 3.2 CPU
minutes a corner (spur_offset_cpu_s 152 at tt and 189 at ss), the estimate
of the whole run rises from 206.2 to about 213 CPU minutes before the track
bench's gap runs and the cuts of the model, loop and track benches.

Clean-clone run at a6883af
--------------------------

The run with the 9.6 kohm filter and the project rows on the filter's
spread ended SIGNOFF OPEN in 88.2 minutes on 8 cores and 602.3 CPU minutes
by ``time``: 507.3 for the benches (track 116.6, injection 110.1, model
92.4, loop 88.3, ring 46.5, buffer 23.0, flow 17.7, jitter 8.9, logic 3.8)
and 93.1 for the faults. The runs are those of the clean-clone run at
7899a03 (278.2 CPU minutes, 43.0 minutes) with two model bench runs more
(ff with R and C at 1.2, ss at 0.8: 1196 and 1069 s), yet each bench took
about 2.2 times its CPU seconds there (the model bench 1006 to 1194 s a
corner against about 508). The model and loop benches run with fewer
benches beside them (make crossings, two chains at once) took about 1.3
times their earlier CPU seconds, so part of the rise is this host and part
the load of a whole run. In the run at 76fa34b before it, the track bench
at tt, started at nice 10 while the two added model runs and the flow held
cores, passed its 30-minute time-out (ss and ff took 27.7 and 28.5
minutes), so the track and jitter benches now have 60 minutes, as the ring
and buffer benches have.
