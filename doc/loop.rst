Closed loop
===========

The ``loop`` bench runs the replica loop of ``talring`` at one corner, every
leaf block from the sign-off cell netlist. It measures ring A to predict where
the loop will settle, and then runs the loop in two runs, because the whole top
on transistors needs about 148 CPU minutes a corner (see the note on the loop's
CPU time). The settling run starts at the predicted lock voltage with a 100 ps
reference step and lasts five of the linear loop's slowest time constants
followed by ten reference cycles. It keeps bias, detector, pump and filter on
transistors and replaces ring A, vtoi and the divider with
``analog/behavioural/replica_model.sp``, whose frequency against vctrl is the
quadratic fit of the same bench's ring A runs at that corner. The transistor
run is then ten reference cycles of the whole top, started in lock.

Procedure
---------

Ring A is measured first with its bias, the released preset (for vmid), vtoi
and its buffer, in runs of 4 ns from the operating point, the frequency taken
over the last 1 ns. Bands 8, 16 and 24 are run at vctrl of 0.50 vdd, then the
bands around the target until the band nearest 5 GHz and its neighbour toward
5 GHz are known. That band is run at vctrl of 0.40, 0.45, 0.55 and 0.60 vdd.
A quadratic through the five points gives the lock voltage where it crosses
5 GHz and the gain Kv there.

``talring.pll`` turns Kv into the linear loop at trim 3 (Icp of 35 uA), ratio
20 and the filter scaled by the corner's rscale and cscale. It gives the
crossover, the phase margin and the closed-loop poles, whose slowest time
constant sets the length of the run.

The settling run places its first rising reference edge 100 ps after the
model's first rising divider edge, found by a pre-run with the reference held
low. Its lock error is the largest detector error of its last ten reference
cycles, and its last cycle gives the settled vctrl, vc1 and detector offset.

The transistor run then runs the whole top with coarse at the chosen band,
pump trim 3, ``trim_b`` at mid-scale (000000), preset 00 (released, so hold is
low), ratio 20 and inj_en high. vctrl and vc1 start where the settling run
ended, and the first reference edge comes 10 ps ahead of the settled detector
offset, so the run also shows the sign of the pump's correction (vc1 must move
the way the error asks). The divider has no
operating point of its own, so the start takes three runs (see the note on the
closed-loop operating point): the divider alone clocked from power-up, the
top's operating point with a stand-in for the divider, and a pre-run of 8 ns
from those voltages with the reference held low. The first rising divider edge
of the pre-run places the first rising reference edge 100 ps later, and the
transistor run repeats the pre-run with eleven reference edges from there.
Every top deck and the settling run use ``.option klu`` and a 2 ps maximum
step, since 4 ps stalled at inj edges (see the note on the injection edge) and
10 ps at the pump's first switching. The ring A runs take 4 ps.
``make loop-full CORNER=tt`` runs the whole top through the settling time in
one run instead, outside CI.

.. list-table:: Bench drivers and loads
   :header-rows: 1

   * - Port
     - Drive or load
   * - ref
     - bench inverter (nfin=3) from a PWL with 15 ps edges
   * - iref
     - 20 uA sunk, with 1 Mohm and 50 fF
   * - control bits
     - 1 kohm to the bench supply or to ground
   * - clkout
     - 5 fF
   * - div, late
     - 1 fF each
   * - vdd
     - the IP alone, bench drivers on their own supply

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - lock_error_ps
     - settling run: largest time between ref and div at the detector inputs over the last 10 reference cycles
   * - settled_vctrl_v
     - settling run: vctrl over its last reference cycle
   * - transistor_error_ps, start_error_ps
     - transistor run: largest detector error over its 10 cycles, and the error at its first edge
   * - correction_sign, vc1_step_mv
     - transistor run: 1 when vc1 moves with the sign of the first detector error (div late raises vc1), -1 against it, 0 when either is too small to tell
   * - spur_dbc
     - transistor run: reference spur from the clkout rising edges of its last 10 reference cycles
   * - power_mw
     - transistor run: average power of the vdd supply over its last 10 reference cycles
   * - count_b, count_expected
     - transistor run: clkout rising edges in its last 8 reference periods, and 8 N
   * - lock_band, lock_vctrl_v, kv_ghz_per_v
     - chosen band, predicted lock voltage and Kv from the ring A runs
   * - tau_slow_ns, run_ns
     - slowest closed-loop time constant and the settling run's length
   * - cpu_s
     - CPU seconds of the whole bench, ngspice included

``step_error_pct`` is not printed, because the real-number model it compares
with does not exist yet. ``benches/plot_lock.py`` draws vctrl and the detector
error of each reference edge from ``loop_lock.npz`` in the run folder.

Results
-------

.. list-table:: Two-run form, CI run on a clean clone at commit ff0d45d
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, predicted lock vctrl (V)
     - 10, 0.3586
     - 16, 0.2855
     - 9, 0.3330
   * - Kv (GHz/V)
     - 1.71
     - 1.05
     - 2.10
   * - linear loop: crossover (MHz), margin (deg), slowest time constant (ns)
     - 7.06, 65.3, 127.2
     - 5.20, 64.8, 185.9
     - 7.22, 66.4, 67.2
   * - settling run length (ns)
     - 679
     - 971
     - 375
   * - lock_error_ps, settling run
     - 0.26
     - 2.88
     - 0.68
   * - count_b of 160, transistor run
     - 160
     - 160
     - 160
   * - spur_dbc, transistor run
     - -21.4
     - -35.0
     - -20.3
   * - power_mw, transistor run
     - 1.73
     - 1.68
     - 1.91
   * - largest detector error of the transistor run (ps)
     - 34.6
     - 11.2
     - 35.3
   * - CPU of the bench (min)
     - 29.5
     - 34.8
     - 22.9

In that run the reference edges were placed against the bench inverter's
input, so the step that the detector saw was about 91 ps, and the transistor
run started about 0.5 ps (tt) from the settled offset instead of 10 ps. The
bench now measures the inverter's delay on one late reference edge of each
pre-run and places the edges at the ref pin. In every transistor run the
detector error jumps by about 30 ps at the second reference edge, just after
the start from stored node voltages, and then falls back (to -2.8 ps at tt
within nine cycles). The slope of each cycle's vc1 step against its detector
error, taken afterwards from the same runs' results, is positive at every
corner, so the pump corrects with the right sign.

The runs below were made at tt while the bench was built, before it moved to
the two-run form. The ring A runs chose band 10 in each, with the
lock voltage at 0.3586 V and Kv of 1.71 GHz/V. The linear loop then has a
crossover of 7.06 MHz, 65.3 degrees of margin and a slowest time constant of
127.2 ns, so the closed loop lasts 681 ns. The band search and the vctrl runs
took 10 runs of 4 ns and 102 CPU seconds of ngspice.

.. list-table:: Closed-loop runs at tt
   :header-rows: 1

   * - Run
     - Outcome
     - CPU
   * - check run of 81 ns (20 reference cycles), 4 ps step
     - detector error from -109 ps to +7.9 ps at 71 ns, then falling; over
       its last 10 cycles lock error 7.9 ps, count_b 159 of 160, spur
       -22.4 dBc, power 1.73 mW
     - 12 min for the closed loop
   * - full run, 4 ps step
     - stopped at 78.8 ns with a time step collapse at an inj edge
     - 14 min for the bench
   * - full run, 4 ps step, xmu of 0.4
     - stopped at 10.8 ns the same way
     - 5 min for the bench
   * - full run, 2 ps step
     - stopped by hand at about 160 ns, unfinished; the detector error went
       from -109 ps to a peak of +4.2 ps at 99 ns and was 1.8 ps at 155 ns
       and falling, and ring B slipped a cycle every 13 reference cycles
     - about 0.23 CPU minutes a nanosecond, so about 148 CPU minutes for
       the 681 ns run

.. figure:: img/lock_tt.png

   vctrl and the detector error at each reference edge in the 81 ns check run.

The check run used the cells as committed when it was made, and the full runs
the work tree's cells through signoff. The step size moves the settling
itself: at 30.8 ns the detector error was -12.9 ps with the 4 ps step and
-18.3 ps with 2 ps, and the overshoot was 7.9 ps against 4.2 ps. In the check run, the replica loop
settled as the linear loop predicts, but ring B did not hold lock. Its
rising edges drifted later against each inj pulse by 3 to 5 ps a reference
cycle and slipped a whole cycle twice in 80 ns, so ring B ran about 0.4 %
slow with ``trim_b`` at mid-scale, and the tracking flop read late on most
edges. The injection pulses were 81 ps wide and reached 0.71 V. Without
pulses the ring bench gives ring A and ring B within 0.01 % of each other at
band 10. The loop bench does not yet preset ``trim_b`` from a measurement of
ring B with pulses on.

Behavioural loop
----------------

``analog/behavioural`` holds a ring model and a divider model with the ports of
``ring`` and ``divider``. The ring model is a quadrature oscillator whose
frequency is a quadratic in the fine current for each band, fitted by
``benches/fit_ring_model.py`` to the ring bench's table at tt. It senses the
fine current with a replica of the ring's fine leg, pulls its phase toward low
outp while inj is high, and runs 0.05 % faster for each step of its signed
trim. The divider model counts with one XSPICE ``d_fdiv`` for each ratio from
14 to 24, selected by the ratio code, and other ratios give no output. Like
the transistor divider at tt, its output is high for one clk period and rises
17.9 ps and falls 23.2 ps after a rising clk edge, as measured in the 81 ns
check run of the whole top.

``benches/loop_behavioural.py`` closes the loop at tt with a behavioural
detector and pump and any of four groups on transistors (ring, buffer,
divider, pump). The two-run form, a behavioural settling run followed by ten
cycles on transistors, is not built yet.

The loop was closed on behavioural blocks first and then with transistor
groups swapped in, each run 600 ns long at tt with a 2 ps maximum step, the
lock error taken over the last 10 reference cycles. The ring group ran on the
ring cut before its LSB was raised to 2.5 units, at band 15, with a behavioural
buffer. The divider and buffer groups were not run in this deck, because the
transistor divider needs the start sequence of the ``loop`` bench.

.. list-table:: Behavioural loop with transistor groups (tt)
   :header-rows: 1

   * - Transistor groups
     - Band
     - Lock error (ps)
     - Final vctrl (V)
     - CPU (s)
   * - none
     - 10
     - 2.38
     - 0.342
     - 88
   * - ring (bias, vtoi, ring A)
     - 15
     - 1.50
     - 0.313
     - 1238
   * - pump (bias, pfd, cp)
     - 10
     - 3.88
     - 0.342
     - 998
