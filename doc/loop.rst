Closed loop
===========

The ``loop`` bench shows the replica loop of ``talring`` locking at one
corner, every leaf block from the sign-off cell netlist. It is the second mode
of ``benches/model.py``. It reads the corner's committed parameter file
``model/params/CORNER.txt``, which the model bench holds to its own fit of the
same cells at every corner (row params_file, see the model bench document),
runs the real-number model from cold start at N = 20 on that file for the
band, pump trim and ring B trim, and makes the five fine runs of that band
and the pole run of the model bench for the replica below. It then goes on to
two transistor runs, because the whole top on transistors would need about
148 CPU minutes a corner (see the note on the loop's CPU time). The settling run holds the
replica loop alone, with ring A and its divider as a phase-domain model fitted
at that corner, from the lock voltage that the fitted ring predicts, through a
100 ps reference step. The transistor run holds the whole top at its own lock
point, found from two short open-loop runs, with the band, pump trim and ring
B trim that the model's controller chose, and reads its figures over eight
reference periods after the release. The open-loop runs go side by side, and
then the settling run and the transistor run, one ngspice process each.

Settling run
------------

The settling run keeps bias, vtoi, the released preset, pfd, cp and the filter
on transistors. ``analog/behavioural/replica_model.sp`` stands in for ring A,
its buffer and its divider. It senses v(pfine), and its frequency is the
quadratic in v(pfine) through the five fine runs of the lock band (vctrl of
0.40 to 0.60 vdd), so vtoi and its output pole act in the loop as on
transistors. It carries ring A's own capacitance on pfine, measured on ring
A's current source at 10 MHz in the pole run, which the loop bench makes as the model bench does. Its output drives
pfd through two kit inverters.

vctrl and vc1 start at the lock voltage where the fine law through the same
runs (v(pfine) against vctrl as a cubic, into the same quadratic, see the
model bench document) crosses N times the reference, so that the replica
starts on frequency. The band and pump trim are those
of the model's controller at N = 20. A pre-run of 2.3 ns at a 2 ps maximum step
holds the reference low except for one edge at 2.0 ns. It gives the model's
first rising divider edge, which comes near 1 ns since the model starts a
quarter of a divided cycle ahead of it, the bench inverter's delay from the
reference source to the ref pin, and the node voltages of every transistor
block at 0.7 ns, before that edge. The run itself starts from those voltages (see the note on the
settling run's time step), with its first rising reference edge 100 ps after
the first divider edge at the detector pins, and lasts five of the linear
loop's slowest time constants (after trim, Kv at the lock point) followed by
ten reference cycles, at a 10 ps maximum step with ``trtol=1`` and
``chgtol=1e-16``, which cut the step ahead of each detector edge (see the note
on the settling run's time step). ``lock_error_ps`` is the largest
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
model's pump trim, ``trim_b`` at the code that the model's TRIM search
reaches in its cold start and LOCKED holds, preset 00 (released, so hold is low), ratio 20 and inj_en high.
It starts at the whole top's own lock point. The replica loop's slow mode
(about 126 ns) cannot settle inside ten reference cycles, and ring B's
offset follows vctrl at the rings' gain, so a start away from that point
shows in the spur as a level that changes from period to period. The settling
run's end is not that point, since its ring A is a fitted law without ring B
and the pulses.

The dividers have no operating point of their own, so the start takes three
runs (see the note on the closed-loop operating point): the divider alone
clocked from power-up, the top's operating point with a stand-in for both
dividers at the lock voltage of a quadratic in vctrl through the fine runs,
and a pre-run of 6.3 ns with the reference held low but for one late edge at
6 ns, which gives the first rising edge of div and the bench inverter's
delay. Every later run holds every node at those voltages, and the dividers
at their own clocked state, through its operating point, rather than
starting with ``uic``, which left each device's internal nodes at zero (see
the note on the start's internal nodes). The start run holds the detector
idle and the pump's dump node at the lock voltage in its operating point,
since the detector otherwise takes an unresolved state with up and dn both
near 0.39 V (see the note on the balanced pump's start). Every top deck uses
``.option klu`` and a 2 ps maximum step, since 4 ps stalled at inj edges (see
the note on the injection edge).

Two open-loop runs of the whole top then go side by side. Each holds vctrl
and vc1 through 1 ohm at 2 mV below or above the quadratic's lock voltage,
with the pulses on, over four reference edges from 5 ps ahead of the
pre-run's divider edge. The change of the detector error over each reference
period gives ring A's frequency against N times the reference. Both rings
warm up from the stored start over several periods, and at ss that change
still moved by 0.8 ps a period in the last period, so each run's drift is
taken as the limit of a geometric settling through its last three periods
(with the ratio of the last two changes held within 0 to 0.5). The line
through the two runs' settled drifts gives the lock voltage. The current of both
holds over the reference period around each edge is the charge that the pump
and leakage put on the filter. The line through that charge against the
detector error, over every edge but each run's first, crosses zero at the
detector's static lag, and its slope is the pump current, which is printed
beside the unit current that the model holds. From the line through the two
runs' errors at the fourth edge, the bench takes the error that this edge
would have at the lock voltage and moves the reference by its difference
from the lag.

The transistor run holds vctrl and vc1 at the lock voltage through three
reference edges, while both rings settle from the stored start with the
pulses on, and releases them over 100 ps half a reference period before the
fourth edge, whose detector error is then the static lag. The window is the
eight reference periods from the release, and it starts and ends between two
rising edges of clkout. The following figures are all read in that window,
on clkout:

- the count of full-swing rising edges (``talring.clkout.edges``), which must
  be exactly 8 N;
- the largest detector error, and the phase walk of clkout's first rising
  edge after each reference edge over the last four periods;
- the level of each of the last four single reference periods
  (``clkout.period_levels``) and the mean of vctrl over each;
- the spur, the larger sideband at f0 ± fref against the carrier in the
  spectrum of clkout over the last four periods (``clkout.spur_dbc``), so
  that both edges count, and the same over all eight periods;
- ring B's period across each pulse, rising edge to rising edge, the period
  after it, and ring B's own period between pulses, as an offset from N
  times the reference;
- the supply power.

The run is steady only if the last four levels lie within 0.5 dB and vctrl's
four means within 0.1 mV. Otherwise the bench prints its figures in its log
alone and fails with the spread of each. After the window the reference
steps 10 ps later for two edges. After a step clkout's phase moves for about
seven periods, so only the sign of the pump's correction is read there, from
vc1's step across each of the last two edges of the window and the two after
the step against that edge's detector error. The run ends 0.3 ns after its
thirteenth reference edge.

The spur is read over the last four periods because ring B still settles
after the release. At ss at commit c79795d ring B's own period between
pulses went from 200.108 ps in the first period of the window to 200.151 ps
in the fifth, and the single-period levels from -41.8 dBc to -35.6 dBc, so
the spectrum over all eight periods read -36.65 dBc against -35.62 dBc over
the last four, whose levels lay within 0.10 dB.

``TALRING_LOOP=full`` runs the whole top through the settling time in one run
instead, outside CI, and reads the same window figures over its last eight
periods.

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

.. list-table:: Printed figures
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
   * - top_lock_vctrl_v, predicted_offset_mv, settled_offset_mv
     - open-loop runs: the whole top's lock voltage, and how far the
       quadratic's start and the settling run's end lie from it
   * - static_lag_ps, pump_gain_ua, lock_settling_mv
     - open-loop runs: the detector error at which the filter gets no net
       charge in a reference period, the pump current, and how far the
       settled drifts move the lock voltage from the last periods' drifts
   * - start_phase_ps, start_offset_mv
     - transistor run: the detector error at the release less the static lag,
       and the start voltage less vctrl's mean over the window's last four
       periods
   * - transistor_count
     - transistor run: clkout rising edges in the window, less 8 N
   * - count_b
     - the same edges, before 8 N is taken off
   * - spur_dbc, spur_window_dbc
     - transistor run: reference spur from the spectrum of clkout over the
       window's last four periods, and over all eight
   * - period_level_1_dbc to period_level_4_dbc, level_spread_db
     - transistor run: the same level over each of the window's last four
       periods, and their spread (under 0.5 dB)
   * - vctrl_drift_mv, vctrl_v
     - transistor run: spread of vctrl's means over those periods (under
       0.1 mV), and their mean
   * - period_across_pulse_ps, period_after_pulse_ps, period_between_pulses_ps
     - transistor run: ring B's mean period across a pulse and after it, and
       the mean of its other periods between the window's first and last
       pulse, from clkout's rising edges (each period in the log)
   * - pulse_period_departure_ps
     - transistor run: the largest distance of a period across or after a
       pulse from the mean of the others
   * - ringb_offset_pct
     - transistor run: ring B's own period between pulses as an offset from
       N times the reference
   * - transistor_error_ps, mean_error_ps, phase_walk_ps
     - transistor run: largest and mean detector error in the window, and
       the largest change of clkout's delay after a reference edge from one
       period to the next over its last four periods
   * - narrowest_high_ps, narrowest_low_ps
     - transistor run: clkout's narrowest high and low time in the window
   * - power_mw
     - transistor run: average power of the vdd supply over the window
   * - correction_sign, vc1_mv_per_ps, sign_spread_ps
     - transistor run: 1 when vc1's step across each edge rises with that
       edge's detector error (a late divider raises vc1), -1 against it, 0
       when the errors spread under 2 ps; the slope and the spread
   * - window_ns
     - transistor run: start of the window
   * - lock_band, lock_trim, lock_trim_b, lock_vctrl_v, model_lock_vctrl_v, kv_ghz_per_v
     - the model's choices at N = 20, the lock voltage of the fine law
       and of the model's linear law, and Kv at the lock point
   * - tau_slow_ns, run_ns
     - slowest closed-loop time constant after trim, and the settling run's length
   * - cpu_s
     - CPU seconds of the whole bench, ngspice and Icarus included

``benches/plot_lock.py`` draws vctrl and the detector error of each reference
edge of the settling run from ``loop_lock.npz`` in the run folder.

.. figure:: img/lock_tt.png
   :width: 80 %

   The settling run at tt in the clean-clone sign-off run at commit 76fa34b,
   with ring A and the divider as fitted laws (schematic otherwise).

Results
-------

Clean-clone run at commit 76fa34b
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The run has the 9.6 kohm filter and the trim table round(440 / D) - 4. The
model's search left trim_b at +2 at tt, ss and ff, with the pump trim at 1,
4 and 0, and each transistor window started there. The window was steady
at tt and ff and the spur met -35 dBc with margin. At ss the level rose by
0.56 dB over the last four periods while ring B's period across the pulse
still settled, and the bench stopped on its steadiness check, so its rows
at ss have no value there and are listed in ``signoff/pending``. The
bench's CPU seconds are about twice those of the run at 7899a03 for the
same runs, as every bench's were on this host.

.. list-table:: Loop bench, clean-clone run at 76fa34b, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss (stopped)
     - ff
   * - spur_dbc, last four periods
     - -43.64
     - -45.46
     - -42.56
   * - levels of the last four periods (dBc)
     - spread 0.09 dB
     - -45.77, -45.52, -45.35, -45.21
     - spread 0.11 dB
   * - ringb_offset_pct, ring B between pulses
     - -0.027
     - -0.021
     - -0.031
   * - period across a pulse, after it, the others' mean (ps)
     - 196.31, 202.71, 200.05
     - 196.96 to 196.60, 202.59, 200.04
     - 196.44, 202.46, 200.06
   * - lock_error_ps, step_error_pct, transistor_count
     - 3.15, 2.86, 0
     - 1.91, 3.87, 0 (printed before the stop)
     - 7.94, 7.05, 0
   * - slowest time constant of the replica loop (ns)
     - 115.1
     - 192.6
     - 62.7
   * - power_mw
     - 3.23
     - 2.91
     - 3.90
   * - cpu_s
     - 1770
     - 1812
     - 1706

The model's ring B with its pulses sits +0.042 / +0.028 / +0.025 % from N
fref at that code in the run at 7899a03, about 0.05 to 0.07 % fast of the
whole top (model_ringb_offset in ``signoff/pending``). Before the shift was
held through the model's gaps, its search left trim_b at 0 at ss, and the
window there gave -33.85 dBc with ring B 0.094 % slow between pulses
(doc/notes/model-gap-shift-edge.rst).

At the TRIM search's code, earlier sample clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench at tt was run at commit c3e46e6 through ``signoff sim``, with
``logic/`` and ``model/`` of commit 2f8e2ae, whose TRIM search reads the
track flop's skew, and with ``TALRING_PARAMS`` naming the parameter file that
the model bench fitted at tt beside it (skews 19.32, 10.50 and 8.05 ps at
N = 14, 20 and 24). The model's cold start left trim_b at +2, and the
transistor window started there. Beside it is the run at commit 204120b,
whose model still tracked trim_b from the flop's table. The decks of the two
runs differ only in trim_b and the start voltages that follow from it.

.. list-table:: Loop bench at tt, schematic
   :header-rows: 1

   * - Figure
     - 204120b, trim_b -3
     - c3e46e6, trim_b +2
   * - spur_dbc, last four periods
     - -24.09
     - -43.57
   * - levels of the last four periods (dBc)
     - -24.11, -24.09, -24.08, -24.07
     - -43.67, -43.58, -43.53, -43.51
   * - ringb_offset_pct, ring B between pulses
     - -0.290
     - -0.028
   * - period_across_pulse_ps, period_after_pulse_ps
     - 186.76, 202.78
     - 196.31, 202.69
   * - period_between_pulses_ps, pulse_period_departure_ps
     - 200.58 (from ringb_offset_pct), not printed
     - 200.06, 3.77
   * - vctrl_drift_mv, transistor_count
     - 0.002, 0
     - 0.001, 0
   * - lock_error_ps, step_error_pct, power_mw
     - 5.60, 5.79, 3.25
     - 5.60, 5.79, 3.23
   * - cpu_s, beside one other bench on a machine shared with other runs
     - 693
     - 760

In the window at c3e46e6 the eight periods across a pulse read 196.28 to
196.39 ps and the eight after it 202.69 ps, against 199.88 to 200.19 ps
(mean 200.06 ps) for the 126 others. The period across the pulse lies
3.77 ps under the others' mean and the one after it 2.63 ps over, so the
period across the pulse misses the 3 ps of DR36 by 0.77 ps at tt. With
ring B 0.29 % slow at trim_b -3 the period across the pulse was 13.8 ps
short of the others. The spur follows ring B's offset, as before, and the
window was steady in both runs. The settling run does not depend on
trim_b and gave the same figures.

At ss the same bench code, with the parameter file that the model bench
of commit 066aed1 fitted there (skews 26.97, 14.00 and 8.63 ps), left
trim_b at 0. The window was steady (levels -33.98, -33.91, -33.88 and
-33.86 dBc, vctrl drift 0.004 mV), and the spur read -33.91 dBc with ring
B 0.094 % slow between pulses, against -23.28 dBc at trim_b -5 in the
clean-clone run at 8969e24. The periods across a pulse read 193.98 to
194.25 ps and those after it 202.59 to 202.60 ps, against 199.98 to
200.34 ps (mean 200.19 ps) for the others, a departure of 6.20 ps. The
bench took 897 CPU s.

At ff, with the file of the same model bench there (skews 5.93, 3.70 and
3.04 ps), trim_b was +2, the window steady (levels -43.51 to -43.26 dBc,
vctrl drift 0.005 mV) and the spur -43.36 dBc with ring B 0.029 % slow,
against -35.00 dBc at trim_b +1 at 8969e24. The periods across a pulse
read 196.49 to 196.61 ps and those after it 202.40 to 202.41 ps, against
199.89 to 200.20 ps (mean 200.06 ps), a departure of 3.56 ps. The bench
took 880 CPU s.

Earlier runs
~~~~~~~~~~~~

The clean-clone run at commit 8969e24 has the tapered pulse driver of
commit b187af0 and the parameter files that ``make params`` fitted to it.
Its model now reads the track flop's measured table, so the tracking loop
chooses trim_b -3 and -5 at tt and ss where it chose +1 before, and ring B
runs about 0.3 % slow between pulses there. The window is steady at every
corner, and the spur follows ring B's offset.

.. list-table:: Loop bench in the clean-clone run at commit 8969e24, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - model's band and trim_b at N = 20
     - 8, -3
     - 10, -5
     - 6, +1
   * - lock_error_ps (settling run), transistor_error_ps
     - 5.60, 3.95
     - 0.39, 1.73
     - 7.39, 6.35
   * - spur_dbc, last four periods
     - -24.10
     - -23.28
     - -35.00
   * - levels of the last four periods (dBc)
     - -24.12, -24.10, -24.09, -24.08
     - -23.30, -23.28, -23.27, -23.26
     - -35.07, -35.00, -34.98, -34.95
   * - vctrl_drift_mv
     - 0.002
     - 0.003
     - 0.007
   * - ringb_offset_pct, ring B between pulses
     - -0.289
     - -0.315
     - -0.082
   * - ring B's period across the pulse and after it (ps)
     - 186.85, 202.74
     - 186.28, 202.32
     - 194.54, 202.52
   * - transistor_count, correction_sign
     - 0, +1
     - 0, +1
     - 0, +1
   * - power_mw, step_error_pct
     - 3.25, 5.79
     - 2.91, 2.29
     - 3.90, 6.97
   * - cpu_s
     - 1119
     - 1122
     - 1027

ref_spur misses at every corner, by 11 to 12 dB at tt and ss and by
0.002 dB at ff. The offset comes from the track flop's sign at the lock
band (track_errors), not from the loop, and is listed in signoff/pending.
The shorter pulse of the taper also shortens the period across it to about
186.5 ps at tt and ss. The runs below, on the earlier pulse driver, remain
the reference for the window and the spur's parts.

Runs on the earlier pulse driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below comes from the loop bench through ``signoff sim``, one run a
corner one after another, tt at commit bba1bee and ss and ff at c5fc087,
whose bench code is that of bba1bee, and the committed parameter files of
commit 67b750c. Each figure equals to the printed digit that of the first
runs of the same bench code, commit e2054fb at ff and 7a209bb at tt and ss,
whose changes from it are documents and one unused constant. The cells are those of commit
e6b3b3a: ring sources in stacks of eight held on pbias with their coarse legs
steered at the top, the ring latch at a quarter of its former strength, a
PTAT share in the ring currents, the replica-leg pump at its 5 uA unit, and
both-way injection on ring B's first two stages with the track flop on the
sample clock. Figures from the settling run come from transistors with ring
A and its divider as the fitted model, those of the open-loop runs and the
transistor run from the whole top on transistors. The waveforms of every
transistor run (clkout, vctrl, ref, div, inj) were read before the figures.

.. list-table:: Loop bench at commits bba1bee (tt) and c5fc087 (ss, ff)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - model's band, pump trim and ring B trim at N = 20
     - 8, 0, +1
     - 10, 0, +1
     - 6, 0, +1
   * - lock_error_ps, settling run
     - 5.60
     - 0.39
     - 7.39
   * - step_error_pct, model against settling run
     - 5.79
     - 2.29
     - 6.97
   * - whole top's lock voltage (V), open-loop runs
     - 0.34589
     - 0.32378
     - 0.38504
   * - quadratic's start and settling run's end against it (mV)
     - +1.17, +1.07
     - +1.22, +1.29
     - +2.50, +0.76
   * - static_lag_ps and pump_gain_ua, open-loop runs
     - 3.96, 19.9
     - -1.53, 19.0
     - 6.09, 21.6
   * - start_phase_ps and start_offset_mv, transistor run
     - -0.18, +0.021
     - -0.12, +0.048
     - +0.19, +0.023
   * - levels of the last four periods (dBc), transistor run
     - -35.80, -35.73, -35.69, -35.66
     - -36.60, -36.52, -36.47, -36.44
     - -33.86, -33.78, -33.71, -33.68
   * - level_spread_db and vctrl_drift_mv (under 0.5 and 0.1)
     - 0.13, 0.005
     - 0.16, 0.013
     - 0.18, 0.016
   * - spur_dbc (last four periods), spur_window_dbc (all eight)
     - -35.72, -35.85
     - -36.51, -37.07
     - -33.76, -33.93
   * - ring B's period across the pulse and after it (ps)
     - 193.34, 204.02
     - 193.49, 204.25
     - 193.48, 203.43
   * - ringb_offset_pct, ring B between pulses
     - -0.074
     - -0.065
     - -0.086
   * - transistor_count (count_b of 160), transistor run
     - 0 (160)
     - 0 (160)
     - 0 (160)
   * - transistor_error_ps and phase_walk_ps, transistor run
     - 3.78, 0.004
     - 2.09, 0.005
     - 6.28, 0.015
   * - correction_sign after the 10 ps step
     - 1
     - 1
     - 1
   * - power_mw, transistor run
     - 3.23
     - 2.90
     - 3.90
   * - cpu_s of the bench (min), and in the first runs
     - 1208 (20.1), 1020 (17.0)
     - 1221 (20.4), 1406 (23.4)
     - 1156 (19.3), 1050 (17.5)

Every corner was steady in its window, with the count exactly 160 and the
correction of the right sign after the step. ref_spur is met at tt and ss
with 0.7 and 1.5 dB of margin and missed at ff by 1.24 dB (see Reference
spur). The settling run's end lies 0.8 to 1.3 mV above the whole top's lock
point, 0.05 to 0.07 % of ring A's frequency, because its ring A is a fitted
law without ring B and the pulses. The transistor run starts within 0.05 mV
and 0.2 ps of the lock point that its own window holds.

.. list-table:: ngspice time of the runs at tt, loop bench at commit 7a209bb (s)
   :header-rows: 1

   * - Run
     - Simulated
     - Seconds
   * - five fine runs and the pole run
     - 4.2 to 6 ns each
     - 54 in all
   * - divider state, start, pre-run
     - 5 ns, one point, 6.3 ns
     - 71
   * - two open-loop runs, side by side
     - 14.5 ns each
     - 104, 114
   * - settling pre-run and settling run
     - 2.3 ns, 671 ns
     - 188
   * - transistor run, beside the settling run
     - 50.6 ns
     - 488

The two open-loop runs add 218 ngspice seconds at tt (292 at ss, 254 at
ff), and the transistor run simulates 50.6 ns against the former 52.2 ns.
The bench took 17.0 to 23.4 CPU minutes a corner over the six runs above,
against the 15 to 19 minutes of the former bench.
At ss its settling run and transistor run took 371 and 622 s where the run of
commit c79795d, with one held edge fewer, took 301 and 442 s, on a machine
shared with other runs. The cost is paid in part: each open-loop run ends
0.3 ns after its last edge rather than half a period, and so does the
transistor run, about 5 ns of the whole top a corner in all. The remaining
2 to 4 CPU minutes a corner are not paid. The serial chain is shorter,
because the open-loop runs take about two and a half minutes side by side
and the settling run now goes beside the transistor run. The bench took
11.5 minutes of wall time at tt and 14.7 at ss with two ngspice runs at
once.

Agreement of the model
~~~~~~~~~~~~~~~~~~~~~~

At commit 8151df6 the model missed the settling run at ff by 28.44 % of the
step. The settling run then started 1.6 mV under its own lock point, from
a quadratic in vctrl through the five fine runs that cannot follow vtoi's S,
so its ring A ran 5.4 MHz slow when the step came. The model's kv, the same
quadratic's slope at 0.50 vdd, was 8 % under the fine runs' (see the note on
the model and the settling run at ff). Each attempt below is a loop bench run
with the change named.

.. list-table:: Attempts on step_error_pct (%)
   :header-rows: 1

   * - Attempt
     - Change
     - Commit
     - tt
     - ss
     - ff
   * - 1
     - none, the model and bench as they were
     - 8151df6
     - 6.90 (clean-clone run at 21fc19e)
     - 3.79 (clean-clone run at 21fc19e)
     - 28.44 (29.7 CPU min)
   * - 2
     - settling run started at the fine law's lock point
     - 3c120cd
     - not run
     - not run
     - 9.20, the bench's comparison made on its settling run after the bench
       stopped in the transistor run, which started from the same voltage and
       whose divider gave an extra edge (26.9 CPU min)
   * - 3
     - as 2, with the model's kv, the loop gain at lock and ringb_ratio from the
       fine law, and the whole top started at the quadratic's lock point again
     - ee202e1
     - 7.63
     - 4.62
     - 5.73

At ff what is left is mostly the pump's net charge at zero error, about
-0.1 fC a cycle, which holds the settling run 5 to 6 ps late in lock, where
the model settles to zero. The settling run's mean error over its last ten
cycles is +5.60 ps at tt and -1.79 ps at ss.

Bandwidth over the filter's spread
----------------------------------

The crossover above the zero follows Icp R Kv / (2 pi N). GAIN's count
difference D reads Kv / N, and the controller's table round(440 / D) - 4
adds pump units where D is small (doc/controller.rst), but it cannot see R,
and where it asks for less than its least setting, as at ff at N = 14 and
20, the trim sits at 0. The filter of 9.6 kohm, 16 pF and 0.72 pF was
chosen so that ff with R and C 20 % high stays under 8 MHz at trim 0 and
the table brings the slow corner back near 5 MHz (doc/pump.rst,
doc/notes/loop-bandwidth-filter-spread.rst). The project rows
loop_bandwidth_rc_high and phase_margin_rc_high (ff, R and C at 1.2) and
loop_bandwidth_rc_low and phase_margin_rc_low (ss, R and C at 0.8) hold the
ends of the spread that the corners do not tie to the process in every
sign-off run, beside the specification's rows at the corners.

.. list-table:: Model bench at N = 20 over the filter's spread, model fitted to the schematic blocks, ``signoff sim signoff/talring.toml model --corner CORNER`` at commit 36c0fb5 (every rscale and cscale setting of the configuration)
   :header-rows: 1

   * - R and C
     - tt
     - ss
     - ff
   * - 0.8
     - 4.79 MHz, 63.8 deg
     - 4.80 MHz, 63.8 deg
     - 4.82 MHz, 63.9 deg (the corner)
   * - 1
     - 5.18 MHz, 66.3 deg (the corner)
     -
     -
   * - 1.2
     - 5.51 MHz, 64.0 deg
     - 5.79 MHz, 63.4 deg (the corner)
     - 5.70 MHz, 63.7 deg

At the corners the controller's pump trim at N = 14, 20 and 24 is 0, 1, 3
at tt, 0, 4, 7 at ss and 0, 0, 1 at ff, and the crossover over the three
ratios spans 4.95 to 7.31, 5.29 to 5.79 and 4.49 to 8.41 MHz with at least
63.2 deg. Only ff at N = 14, where the trim has no room below 0, is over the
8 MHz of the stretch row (cp_unit).

Crossings
---------

The model bench and then the loop bench ran at the crossings ss_cold_rc
(ss, 0.665 V, 0 C, R and C at 0.8) and ff_hot_rc (ff, 0.665 V, 100 C, R
and C at 1.2), through ``python3 benches/crossings.py --only model loop`` at
commit 36c0fb5. Each loop run read the parameter file that the model bench
fitted at its own crossing, through TALRING_PARAMS, since the committed
files are fitted at the corners. The bandwidth, margin and lock_time rows
come from the model fitted to the schematic blocks at each crossing, and the
rest from the schematic. With the trim holding Icp Kv / N near its aim, most
of the spread left is R's, and these two crossings gave the lowest and the
highest bandwidth at N = 20 of every condition run.

.. list-table:: Model and loop benches at two crossings, model and schematic, commit 36c0fb5
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_rc
     - ff_hot_rc
   * - model's band, pump trim and trim_b at N = 20
     -
     - 8, 1, +1
     - 8, 2, +2
   * - kv at the N = 20 lock point (GHz/V)
     -
     - 2.92
     - 2.69
   * - loop_bandwidth (MHz), N = 20
     - 3 to 8
     - 3.97
     - 6.42
   * - phase_margin (deg), N = 20
     - at least 55
     - 61.6
     - 62.2
   * - bandwidth over N = 14, 20, 24 (MHz), stretch
     - 3 to 8
     - 3.93 to 5.65
     - 6.42 to 7.85
   * - phase_margin_all_ratios (deg), stretch
     - at least 55
     - 61.5
     - 59.2
   * - lock_time (us)
     - at most 200
     - 22.4
     - 23.6
   * - lock_error_ps (settling run)
     - at most 20
     - 0.68
     - 1.45
   * - transistor_count, correction_sign
     - 0
     - 0, +1
     - 0, +1
   * - spur_dbc, last four periods
     - at most -35
     - -37.37
     - -42.83
   * - ringb_offset_pct, ring B between pulses
     -
     - -0.063
     - -0.030
   * - vctrl_drift_mv, level_spread_db
     -
     - 0.016, 0.31
     - 0.007, 0.21
   * - step_error_pct
     - at most 20
     - 3.35
     - 1.43
   * - power_mw
     -
     - 2.88
     - 3.31
   * - cpu_s, model bench and loop bench
     -
     - 1114, 1569
     - 998, 1721

Every row holds at both crossings, the stretch rows at N = 14 and 24 too.
The loop was not run at ss_cold and ff_hot.

The whole top through the settling time
---------------------------------------

``make loop-full CORNER=tt`` runs the loop bench with ``TALRING_LOOP=full``
from benches/loop_full.toml, whose patience lifts the bench's time-out. It lies
outside signoff/, whose every configuration CI runs. The
whole top on transistors takes the same 100 ps reference step as the settling
run and runs for five of the loop's slowest time constants and ten more
reference cycles. That mode also makes the settling run and the model's
step response and prints how far each parts from the whole top
(step_error_pct for the model, settle_error_pct for the settling run, each
as a share of the step). The first run to the end, at commit 8151df6,
started with ``uic``, which left both rings about 1.5 % slow for the first
10 ns, so that run's comparison read the start and not the loop (62.6 and
62.1 % of the step at the third edge).

The run below was made with ``make loop-full CORNER=tt`` in a clone of
commit e6b3b3a, whose cells are those of the results above and whose
whole top starts through the operating point from the quadratic's lock
voltage. It took 121 CPU minutes for the bench (115 for the 672 ns of the
whole top). Its detector errors, those of its own settling run and those of
the model after the same 100 ps step are compared edge by edge by the bench
(loop.step_error).

.. list-table:: Detector error after the step, tt, make loop-full at commit e6b3b3a (ps)
   :header-rows: 1

   * - Reference edge
     - 0
     - 1
     - 2
     - 3
     - 5
     - 8
     - 11
     - 20
     - 40
     - 80
   * - whole top
     - -100.0
     - -95.9
     - -86.1
     - -73.9
     - -49.4
     - -21.7
     - -6.0
     - +5.5
     - +5.2
     - +4.8
   * - settling run
     - -100.4
     - -92.3
     - -79.6
     - -65.2
     - -37.9
     - -8.3
     - +7.7
     - +16.4
     - +11.3
     - +7.1
   * - model
     - -100.0
     - -92.3
     - -80.4
     - -67.0
     - -41.5
     - -13.6
     - +1.9
     - +12.3
     - +7.2
     - +2.0

The model parts from the whole top by 8.14 % of the step at most (at the
eighth edge, step_error_pct) and the settling run by 13.80 % (at the tenth,
settle_error_pct), both under the 20 % of the model agreement row, which in
CI compares the model with the settling run. Both return a little faster
than the whole top and overshoot more. The whole top ends 4.09 ps late, near
the static lag of 3.96 ps that the loop bench's open-loop runs give at tt,
where the settling run ends 5.59 ps late.

The bench of commit e6b3b3a printed the former spur, -35.30 dBc, from a line
through clkout's rising edges. The window figures of the present bench were
computed from the run's raw file with ``loop.figures`` over its last eight
reference periods. The full mode of the present bench has not run the whole
deck itself, and neither ss nor ff was run.

.. list-table:: Last eight periods of make loop-full at tt, commit e6b3b3a, against the loop bench at tt
   :header-rows: 1

   * - Figure
     - whole top through the settling time
     - ten transistor cycles (loop bench at bba1bee)
   * - spur_dbc, last four periods (dBc)
     - -35.78
     - -35.72
   * - spur_window_dbc, all eight (dBc)
     - -35.78
     - -35.85
   * - level_spread_db and vctrl_drift_mv
     - 0.001, 0.001
     - 0.13, 0.005
   * - vctrl over the last four periods (V)
     - 0.34600
     - 0.34587
   * - ring B between pulses (%)
     - -0.074
     - -0.074
   * - period across the pulse and after it (ps)
     - 193.33, 204.01
     - 193.34, 204.02
   * - count_b, transistor_error_ps
     - 160, 4.09
     - 160, 3.78

The window is steady. Over the run's last 78 periods the single-period level
moves only from -35.98 to -35.77 dBc while vctrl's period means stay within
345.997 and 346.007 mV. The ten transistor cycles of the loop bench read the spur of the
whole run within 0.06 dB, with ring B at the same offset and the same
periods around the pulse. The whole run holds vctrl 0.13 mV above the lock
point that the open-loop runs give, within the 0.2 mV to which they are
interpolated and well within the 0.5 mV that the window's steadiness needs.

Reference spur
--------------

The ref_spur row reads spur_dbc, the larger sideband at f0 ± fref in the
spectrum of clkout over the last four reference periods of the transistor
run's window, so that both edges count as on a spectrum analyser. The
earlier figure was a line fitted to clkout's rising edges over a window that
moved through an unsteady start, and read up to 2.6 dB low (-36.97 dBc at ff
against -34.4 dBc on the spectrum of the same waveform).

On this measure the row is met at tt (-35.72) and ss (-36.51) and
missed at ff (-33.76), with every window steady. The waveform of each
window was split into its two parts by rebuilding clkout from its own edges
as a piecewise-linear clock, which reproduces the spectrum of the simulated
clkout within 0.06 dB, and then evening out the two periods around each
pulse (the offset alone) or setting every other period to 200 ps (the pulse
alone), on the rising edges with a fixed high time.

.. list-table:: Parts of the spur, last four periods of the transistor run (dBc)
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
   * - ring B between pulses against N times the reference (%)
     - -0.075
     - -0.067
     - -0.088
   * - period across the pulse and after it (ps)
     - 193.30, 204.02
     - 193.36, 204.25
     - 193.41, 203.44
   * - clkout's spectrum (spur_dbc)
     - -35.72
     - -36.51
     - -33.76
   * - rising edges alone, fixed high time
     - -34.88
     - -35.33
     - -34.05
   * - ring B's offset alone
     - -36.62
     - -37.38
     - -35.25
   * - the pulse's disturbance alone
     - -41.52
     - -41.38
     - -42.10

Over the last four periods ring B runs 0.067 to 0.088 % slow between pulses
at every corner, with trim_b at +1, the code that the model's tracking loop
settles on. That offset alone gives -35.3 to -37.4 dBc, close to
20 log(N ε), and sets the spur. The pulse shortens the period across it to
about 193.4 ps and lengthens the next to 203.4 to 204.3 ps at every corner, a
deterministic disturbance that alone gives about -41 to -42 dBc and adds 1.2
to 2.1 dB on the rising edges. The falling edges take 0.9 to 1.2 dB off that
at tt and ss and add 0.2 dB at ff. Meeting -35 dBc at ff needs a ring B
nearer N times the reference, or a pulse that disturbs a ring B at its lock
phase less. Both belong to the injection path (pulse shape and forcing, trim
step, track accuracy), whose circuits this bench does not change. The miss
is listed in signoff/pending with this figure.

The transistor run was repeated at ff with trim_b at +2 and +3 to size the
trim that the spur needs, from the same lock point (the bench's own
functions on the cell netlist of the ff run, outside the bench, whose
preset stays the tracked code). Both windows were steady, with the count at
160 and the correction of the right sign.

.. list-table:: Transistor run at ff against trim_b, bench code of commit e2054fb
   :header-rows: 1

   * - trim_b
     - ring B between pulses (%)
     - period across the pulse and after it (ps)
     - spur_dbc
     - level_spread_db
   * - +1 (the tracked code, loop bench)
     - -0.086
     - 193.48, 203.43
     - -33.76
     - 0.18
   * - +2
     - -0.031
     - 195.53, 203.36
     - -39.19
     - 0.17
   * - +3
     - +0.024
     - 197.56, 203.28
     - -40.95
     - 0.12

One code, about 0.055 % at ff, takes the spur from -33.8 to -39.2 dBc, and
the best of the three lies with ring B slightly fast, as the deck of ring B
with its pulse path in the design review found. The period across the pulse
moves toward 200 ps as ring B's offset shrinks, while the one after it stays
near 203.3 ps. The ff miss is therefore one of track accuracy: the tracking
loop's code leaves ring B about 0.09 % slow where the spur needs it within
about 0.06 % of its best point.

Reference spur attempts
-----------------------

The ref_spur row (spur_dbc at most -35 dBc at tt, ss and ff) took six
recorded attempts. All are schematic figures from the loop bench's
transistor run, or its forerunner. The first five read the spur from a line
fitted to clkout's rising edges over the last ten cycles of a run that
started off the whole top's lock point, and so read low.

1. The first closed loop on transistors, before both-way injection, with
   trim_b at mid-scale and one switch on ring B's outp. Ring B ran about
   0.4 % slow with pulses on and slipped a cycle every 13 reference
   periods, so the spur was about -21 dBc at tt (81 ns check run of the
   whole top, see the note on ring B out of injection lock).
2. Both-way injection on ring B's first two stages, and trim_b preset at the
   code that the model's tracking loop reaches (clean-clone CI run at commit
   21fc19e for tt and ss, commit 9107ad4 for ff). The spur was -34.38 dBc at
   tt, -37.70 at ss and -32.63 at ff, with trim_b +1, +1 and +5, and the
   largest detector error over the last ten cycles 64.8, 46.2 and 33.5 ps.
   The injection bench's pulse shift of -0.149 % suggested that the model's
   code was seven codes low.
3. The two benches' pulse shifts were made one measure (commit 641e210,
   see the note on the pulse shift read with ring B's restart). The
   injection bench had counted ring B's restart after each pulse, which the
   lock phase already holds, and the model bench's figure was the right
   one: on ring B alone at tt with an exact reference, trim_b +1 gave
   -41.0 dBc and +6 gave -30.9 dBc. The trim_b preset did not change, and
   no loop run was made at this step alone. A rerun of attempt 2 on this
   branch (commit 8151df6, tt) gave -34.38 dBc again.
4. The transistor run's start (commit 02e4159, and 5f7a4c0 for the model
   bench's four pulses). The whole-top runs had started with ``uic``, which
   left every device's internal nodes at zero, so vring, vmid and pbias
   started far off and both rings ran 1.3 to 1.5 % slow in the first cycle.
   The replica loop was still taking that phase back over the ten measured
   cycles, with ring B between pulses up to 0.16 % fast, and that, not the
   trim, set the spur (see the note on the start's internal nodes). Holding
   the stored voltages through the operating point gave -39.16 dBc at tt,
   -41.75 at ss and -37.92 at ff, with the same trim_b presets.
5. The model's fine law (commit ee202e1, see Agreement of the model) moved
   ringb_ratio and so the model's trim_b to +3, +1 and +3. With the start
   through the operating point beside it (commit a797cc3) the spur was
   -41.07 dBc at tt, -41.33 at ss and -43.29 at ff, with count_b 160 and the
   largest detector error over the last ten cycles 6.2, 6.6 and 20.8 ps
   (26 to 29 CPU minutes a corner).
6. The spectrum of clkout over the steady last four periods of a window
   that starts at the whole top's own lock point (bench code of commit
   e2054fb, see Reference spur). With trim_b +1 at every corner the spur was
   -35.72 dBc at tt, -36.51 at ss and -33.76 at ff.

A pump with a 2.5 uA unit and a balance loop was tried in this loop before
(commit 75bfe50 at tt). Its settling run drove the wrong way after the step,
to 194.7 ps of detector error and a 1913 % gap to the model, and with the
detector idle at the start still to 386 ps before it came back. It was
withdrawn (see the note on the pump's balance loop).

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
