Model and loop benches' CPU time with the gap reading
=====================================================

Case
----

The clean-clone run at f8b7578 took 214 CPU minutes with its planted
faults, against 150 that CI must reach. The model bench took 24.5 of them
over three corners, and the filter_resistor fault reruns it at every corner.
The loop bench took 38.8. The model bench's two locked runs carried the track
flop's table, 16 of their 24 reference periods, and the gap reading that
replaces the table adds runs of ring B with its pulse generator at the bands
of N = 14, 20 and 24.

Measurements
------------

Each run below went through ``signoff sim`` at one corner with
``TALRING_WORKERS=1``. The machine was shared with other runs, and the same
bench moved by up to 20 % from one run to the next, so each pair ran side by
side. ngspice's analysis time is given by group of runs.

.. list-table:: Model bench, CPU seconds, pairs run side by side (schematic)
   :header-rows: 1

   * - Runs
     - tt, 204120b
     - tt, c3e46e6
     - ss, 204120b
     - ss, c3e46e6
   * - cpu_s of the bench
     - 493.8
     - 503.6
     - 491.3
     - 481.0
   * - 23 ring runs
     - 149.3
     - 152.9
     - 137.1
     - 135.5
   * - ring B with single pulses
     - 87.2
     - 88.6
     - 87.7
     - 75.5
   * - two locked runs
     - 294.3
     - 154.1
     - 257.8
     - 128.8
   * - three lock runs and three gap runs
     - none
     - 142.8
     - none
     - 131.6

The three free runs that commit 066aed1 added before the lock runs took
14.6 s of ngspice time at ss.

At ff the bench at 204120b stopped in its first locked run on a collapsed
time step at 1.03 ns ("Timestep too small", node iref), the first pulse of
the pulse generator with skip. The same deck to 6 ns ran through at a 2 ps
maximum step. At c3e46e6 each ring B run that collapses at 3 ps runs again
at 2 ps, and then at 1.5 ps. At ff five did (both locked runs, two lock runs
and one gap run), and the bench took 575.5 CPU s. At 066aed1, whose lock
and gap runs sit at the corrected vctrl, all eight did, the failed attempts
took 62 s of ngspice time, and the bench took 745.9 CPU s beside another
bench.

The loop bench at tt took 692.9 CPU s at 204120b and 760.0 at c3e46e6, whose
decks differ only in trim_b (-3 and +2) and the start voltages that follow
from it, so the difference is the machine's load. At 204120b its ngspice
time went to the transistor run (326 s), the settling run (135 s), the two
open-loop runs (100 and 102 s), the pre-run that finds the first divider
edge (39 s), the five fine runs (29 s) and the pole run (6 s).

Cause
-----

Removing the table's periods took 140 s off the locked runs at tt and 129 s
at ss, and the lock and gap runs add 143 and 132 s. Both benches spend nearly all their time in
transients at their maximum step, so their cost follows the simulated time,
and every transient left feeds a fitted parameter or a printed figure.

Cuts tried
----------

- Ring runs from 1 ns or 2 ns, or over four floor periods from 3 ns, moved
  the fitted frequencies by up to 0.14 % and trimb_step by 1 %
  (model-ring-run-start).
- Lock runs with their pulses 2 ns apart instead of 4 ns moved the lock
  part of the skew by -0.66, +0.07 and -0.34 ps at N = 14, 20 and 24 at tt
  (at vctrl within 1 mV of the bench's), and the share from the two pulses
  from 0.907, 0.968 and 1.023 to 0.978, 0.993 and 0.985.

Neither was kept. Not tried: the loop bench's two open-loop runs and its
transistor run each repeat the first 2.3 ns of the pre-run from the stored
start at tt, about 45 CPU s a corner of the whole top. Starting them from
the pre-run's state would move the start on which the window's steadiness
depends.

Fix
---

None that holds every figure. The model bench costs what it did within
about 2 % at tt and ss, 15 s more with the free runs, and at ff it now
finishes. The loop bench is unchanged. CI's
CPU time stays listed (ci_cpu).
