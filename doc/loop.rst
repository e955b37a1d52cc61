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
The start run and the settling run's pre-run hold the detector idle and the
pump's dump node at the lock voltage in their operating point, since the
balance loop of the pump recovers only over hundreds of nanoseconds from the
unresolved state that the detector takes otherwise (see the note on the
balanced pump's start).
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

The run below was made through ``signoff sim`` at tt on this branch at commit
75bfe50, with the cells as merged here: ring currents with a PTAT share and a
3.5 LSB fine span, the pump with its balance loop and a 2.5 uA unit
(2.32 uA measured), and both-way injection on ring B's first two stages with
the track flop on the sample clock. Figures from the settling run come from
transistors with ring A and its divider as the fitted model, those of the
transistor run from the whole top on transistors. This run was made before
the start with the detector idle, and its pump started unbalanced (see the
note on the balanced pump's start), so its settling and spur figures show
that fault rather than the loop. ss and ff were not run this round.

.. list-table:: Loop bench at tt, commit 75bfe50
   :header-rows: 1

   * - Figure
     - tt
   * - model's band, pump trim and ring B trim at N = 20
     - 11, 3, +1
   * - bandwidth_mhz, phase_margin_deg (model, N = 20)
     - 4.66, 65.4
   * - lock vctrl, fitted quadratic and model's linear law (V)
     - 0.3561, 0.3559
   * - Kv at the lock point (GHz/V), slowest time constant (ns)
     - 2.339, 106.1
   * - settling run length (ns), maximum step (ps)
     - 571, 5
   * - step at the detector (ps)
     - 98.8
   * - lock_error_ps, settling run
     - 194.7
   * - step_error_pct, model against settling run
     - 1913
   * - transistor_count (count_b of 160), transistor run
     - 0 (160)
   * - correction_sign, transistor run
     - 1
   * - spur_dbc, transistor run
     - -28.9
   * - power_mw, transistor run
     - 1.87
   * - detector error at the first edge, largest over the first three, largest over the last ten (ps)
     - 10.0, 47.5, 58.1
   * - CPU of the bench (min)
     - 24.8

In the settling run the divider ran further ahead after the step, to
1888 ps after about 95 cycles, while vctrl rose by 14 mV. The pump's down
legs were cut off by the unbalanced start, so each dn pulse carried almost
no charge. Ring B shares pfine with ring A, so in the transistor run the same
fault moved ring B's free-running frequency with vctrl, which the spur
figure holds as well as the trim.

With the idle start (commit 292d8da), the settling run and the
transistor run at tt were made once more outside ``signoff``, by a script
that calls the same functions of ``benches/model.py`` and ``benches/loop.py``
with the tt parameter file of the run above, band 11 at pump trim 3 and
trim_b +1, and the fine runs of band 11 and the pole run made again. The pump
now starts balanced, with the dump node at vctrl and ng at 0.166 V, but the
settling run still does not follow the linear loop. After the 99.2 ps step
the divider ran further ahead for about 40 cycles, to 386 ps, while vc1 rose
by 1.7 mV, and then it came back and overshot to +43 ps. The largest error
over the last ten of its 143 cycles was 10.2 ps, under the 20 ps limit, but
the model and the run part by far more than 20 % of the step. A dn pulse of
100 ps and more thus still gives the filter a net up charge on this pump
(see the note on the balanced pump's start). In the same script
step_error_pct was 402 %. The transistor run of the whole top, started with
the detector idle and the reference 10 ps ahead, still read a detector error
spread of 103 ps over its cycles (warm 46.8 ps, last ten 67.2 ps), ring B's
count exact at 160, correction_sign 1, a spur of -28.0 dBc and 1.87 mW. The
two runs took 22.9 CPU minutes with the ring and pole runs that fed them.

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
