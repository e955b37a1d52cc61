Closed loop
===========

The ``loop`` bench shows the replica loop of ``talring`` locking at one
corner, every leaf block from the sign-off cell netlist. It is the second mode
of ``benches/model.py``: it first makes every block run of the ``model`` bench,
writes the corner's parameter file and runs the real-number model from cold
start (see the model bench document), and then goes on to two transistor runs,
because the whole top on transistors would need about 148 CPU minutes a
corner (see the note on the loop's CPU time). The settling run holds the
replica loop alone, with ring A and its divider as a phase-domain model fitted
at that corner, from the lock voltage that the fitted ring predicts, through a
100 ps reference step. The transistor run is ten reference cycles of the whole
top, started in lock with the band, pump trim and ring B trim that the model's
controller chose. The two runs are independent and go side by side, one
ngspice process each.

Settling run
------------

The settling run keeps bias, vtoi, the released preset, pfd, cp and the filter
on transistors. ``analog/behavioural/replica_model.sp`` stands in for ring A,
its buffer and its divider. It senses v(pfine), and its frequency is the
quadratic in v(pfine) through the five fine runs of the lock band (vctrl of
0.40 to 0.60 vdd), so vtoi and its output pole act in the loop as on
transistors. It carries ring A's own capacitance on pfine, measured on ring
A's current source at 10 MHz in the model bench's pole run. Its output drives
pfd through two kit inverters.

vctrl and vc1 start at the lock voltage where the quadratic in vctrl through
the same runs crosses N times the reference. The band and pump trim are those
of the model's controller at N = 20. A pre-run of 5.2 ns at a 2 ps maximum step
holds the reference low except for one late edge. It gives the model's first
rising divider edge, the bench inverter's delay from the reference source to
the ref pin, and the node voltages of every transistor block at 0.7 ns, before
that edge. The run itself starts from those voltages (see the note on the
settling run's time step), with its first rising reference edge 100 ps after
the first divider edge at the detector pins, and lasts five of the linear
loop's slowest time constants (after trim, Kv at the lock point) followed by
ten reference cycles, at a 5 ps maximum step. ``lock_error_ps`` is the largest
detector error (div less ref at the pfd pins) over its last ten reference
cycles.

The same step is then run in the real-number model. ``benches/sv/step_tb.sv``
sets ``talring_analog`` to the same band, pump trim, ring B trim and ratio,
starts it at the model's own lock voltage (where fa_mid + kv (vctrl - vdd/2)
is N times the reference) and places ring A's divided edge the measured step
ahead of the first reference edge. Its detector error at each reference edge
is the model's divided edge, before the output delay, less the reference edge.
``step_error_pct`` is the largest difference between the two error sequences,
edge by edge over the whole settling run, as a percentage of the step.

Transistor run
--------------

The transistor run holds the whole top with coarse at the model's band, the
model's pump trim, ``trim_b`` at the code that the model's tracking loop
settles on, preset 00 (released, so hold is low), ratio 20 and inj_en high.
vctrl and vc1 start at the predicted lock voltage. The dividers have no
operating point of their own, so the start takes three runs (see the note on
the closed-loop operating point): the divider alone clocked from power-up, the
top's operating point with a stand-in for both dividers, and a pre-run of
5.2 ns from those voltages with the reference held low but for one late edge.
The first rising edge of div in the pre-run places the first rising reference
edge 10 ps ahead of it at the ref pin, so the run also shows the sign of the
pump's correction. The run lasts thirteen reference cycles. Both rings settle
from the stored start in the first two (see the note on the transistor run's
start), and every figure comes from the last ten, or the last eight for the
count. Every top deck uses ``.option klu`` and a 2 ps maximum step, since 4 ps
stalled at inj edges (see the note on the injection edge).
``TALRING_LOOP=full`` runs the whole top through the settling time in one run
instead, outside CI.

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
   * - div, divb, late
     - 1 fF each
   * - vdd
     - the IP alone, bench drivers on their own supply

.. list-table:: Printed figures, beside those of the model bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - lock_error_ps
     - settling run: largest detector error over the last 10 reference cycles
   * - step_error_pct
     - largest difference between the model's and the settling run's detector
       error after the same step, as a percentage of the step
   * - ref_step_ps, settled_vctrl_v, settle_step_ps
     - settling run: the step that the detector saw, vctrl over its last
       reference cycle, and the maximum time step it ran at
   * - transistor_count
     - transistor run: clkout rising edges in its last 8 reference periods, less 8 N
   * - count_b
     - the same edges, before 8 N is taken off
   * - spur_dbc
     - transistor run: reference spur from the clkout rising edges of its last 10 reference cycles
   * - power_mw
     - transistor run: average power of the vdd supply over its last 10 reference cycles
   * - correction_sign, vc1_mv_per_ps
     - transistor run: 1 when each cycle's vc1 step rises with that cycle's
       detector error (a late divider raises vc1), -1 against it, 0 when the
       error moves by under 2 ps; and the slope
   * - transistor_error_ps, start_error_ps, warm_error_ps
     - transistor run: largest detector error over its last 10 cycles, the
       error at its first edge, and the largest over the first three edges
   * - lock_band, lock_trim, lock_trim_b, lock_vctrl_v, model_lock_vctrl_v, kv_ghz_per_v
     - the model's choices at N = 20, the lock voltage of the fitted quadratic
       and of the model's linear law, and Kv at the lock point
   * - tau_slow_ns, run_ns
     - slowest closed-loop time constant after trim, and the settling run's length
   * - cpu_s
     - CPU seconds of the whole bench, ngspice and Icarus included

``benches/plot_lock.py`` draws vctrl and the detector error of each reference
edge of the settling run from ``loop_lock.npz`` in the run folder.

Results
-------

The runs below were made through ``signoff sim`` on this branch (tt at commit
ab6e185, ss at ec9f057 and ff at the commit that added the settling run's
fallback), with the cells as they stand here (pump unit near 4.4 uA, fine span of 2.5 LSB, the
injection path with one switch). Figures from the settling run come from
transistors with ring A and its divider as the fitted model; those of the
transistor run from the whole top on transistors.

.. list-table:: Loop bench, this branch
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - model's band, pump trim and ring B trim at N = 20
     - 10, 5, +3
     - 16, 7, +3
     - 9, 3, +7
   * - lock vctrl, fitted quadratic and model's linear law (V)
     - 0.3586, 0.3585
     - 0.2855, 0.2845
     - 0.3330, 0.3328
   * - Kv at the lock point (GHz/V), slowest time constant (ns)
     - 1.707, 130.6
     - 1.053, 192.3
     - 2.103, 63.8
   * - settling run length (ns), maximum step (ps)
     - 695, 5
     - 1003, 5
     - 359, 2
   * - step at the detector (ps)
     - 99.0
     - 99.6
     - 99.6
   * - lock_error_ps, settling run
     - 0.21
     - 1.49
     - 0.3330, 0.3328ERR
   * - step_error_pct, model against settling run
     - 6.0
     - 3.5
     - 99.6ERR
   * - transistor_count (count_b of 160), transistor run
     - 0 (160)
     - -1 (159)
     - 0 (160)
   * - correction_sign, transistor run
     - 1
     - 1
     - 1
   * - spur_dbc, transistor run
     - -32.5
     - -20.6
     - -28.0
   * - power_mw, transistor run
     - 1.75
     - 1.71
     - 1.93
   * - detector error at the first edge, largest over the first three, largest over the last ten (ps)
     - 10.0, 41.4, 33.6
     - 9.9, 24.2, 20.3
     - 10.0, 40.1, 38.2
   * - CPU of the bench (min)
     - 25.0
     - 28.2
     - 25.4

At tt the model's detector error after the step overshoots to 11.8 ps where
the settling run reaches 7.3 ps, and the largest gap, 6 % of the step, comes
about twenty cycles after the step. The model's ring follows fa_mid + kv
(vctrl - vdd/2) with kv taken at 0.50 vdd, while the settling run's ring
follows the quadratic through the fine runs. At ff the two part the other way
and by more: the settling run overshoots to 32.4 ps and the model to 15.8 ps,
so step_error_pct is 23.1 % against the 20 % limit. The fine runs of band 9 at
ff rise by S rather than by a parabola (69, 83, 82 and 68 MHz a step of
0.05 vdd), so the quadratic's slope at 0.50 vdd, 2.09 GHz/V, is 7 % under the
middle steps' 2.25 GHz/V. That alone does not account for twice the
overshoot, and the cause is not found yet.

Ring B's count was exact at tt and ff and one short at ss, and the spur
misses -35 dBc at every corner (see the note on ring B at mid-scale trim). In
the tt and ff runs the late sample was low from the third reference edge on,
so ring B ran ahead of the pulses with the preset trim, and its divided period
was 4.0008 to 4.0012 ns at tt over the last ten cycles, so it was still
pulling in. The transistor run's largest detector error is the phase that
ring A lost in the start (see the note on the transistor run's start), which
the replica loop takes out over its own time constants.

The bench took 25.0, 28.2 and 25.4 CPU minutes at tt, ss and ff, over the
aim of about 20. At tt that was about 3.3 for the block runs, 1.3 for the
three model runs, 7.1 for the settling run and its pre-run, and 13.5 for the
transistor run with its start runs (12.3 for the thirteen cycles alone). The
settling run and the transistor runs go side by side, so the wall time was
about 17 minutes on two cores at tt. At ff the settling run stalled at the
5 ps step and was made again at 2 ps.

Behavioural loop
----------------

Besides ``replica_model.sp`` of the settling run, ``analog/behavioural`` holds
a ring model and a divider model with the ports of ``ring`` and ``divider``,
used by an earlier study of the loop. The ring model is a quadrature oscillator whose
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
divider, pump). It is not part of sign-off.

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
