Model bench
===========

The ``model`` bench fits the real-number model of the analog top to the
transistor blocks at one corner and then runs the lock controller around it.
``benches/model.py`` makes every block run through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, writes the corner's parameter file ``params.txt`` into
its run folder, and runs ``model/talring_system.sv`` in Icarus Verilog from
cold start at N = 14, 20 and 24. The same script serves the ``loop`` bench
(see the closed-loop document), which reads the committed parameter file of
its corner instead of fitting its own, and makes only the block runs that its
transistor runs need. The model bench holds that committed file to its own
fit at every corner (see Parameter files below).

Block runs
----------

Every ring run holds bias, the released preset (for vmid), the filter, vtoi and
one ring with its buffer, with the divider's input load on the buffer output.
It starts from the operating point with the ring unbalanced, settles for
3 ns, and then measures six periods at a floor frequency below the band at
every corner, 2.0 GHz x ((8 + K) / 8)^0.6 in band K. That is 3.0 ns at band
0 and 1.16 ns at band 31. Over the measured periods the period must not move
by more than 0.5 %. Two runs go at once.

.. list-table:: Block runs and the parameters they feed
   :header-rows: 1

   * - Runs
     - Parameters
     - How
   * - ring A at bands 0, 8, 16, 24 and 31, vctrl of 0, 0.50 and 1.0 vdd (15 runs)
     - fa_lo_K, fa_mid_K, fa_hi_K
     - measured at those bands, and a law f = a (K + b)^p fitted across them
       at each vctrl for the others
   * - ring A at the band whose fa_mid is nearest 5 GHz (the fine band), vctrl
       of 0.40, 0.45, 0.55 and 0.60 vdd
     - kv_K
     - measured at the fine band, the slope at 0.50 vdd of the fine law
       through the five points (below); in every other band scaled by that
       band's span fa_hi_K - fa_lo_K against the fine band's
   * - the fine band at 0.50 vdd at 0 and 100 °C (one run fewer where the
       corner is at either temperature)
     - tc_per_c
     - measured, (f(100 °C) - f(0 °C)) / (100 f) at a fixed code and vctrl
   * - the fine band at 0.50 vdd with the ring trim at +8 and -8
     - trimb_step
     - measured, the frequency difference over 16 steps
   * - ring B with its pulse generator and track flop (clocked by the sample
       clock smp) at the fine band and the predicted lock vctrl, four
       reference pulses from 3 ns, then 14 single pulses
     - ringb_ratio, inj_shift, share_K
     - measured. ringb_ratio is ring B's free-running frequency over the last
       nanosecond before the first pulse, against ring A's fine law at the
       same vctrl, so it holds the track flop's load on ring B. inj_shift is
       the change of ring B's mean period between the last three reference
       pulses, counted from 1.5 periods after each pulse as the injection
       bench's phase transfer does, so the period that each pulse restarts is
       left out (see the note on the pulse shift read with ring B's restart).
       The single pulses follow the fourth reference pulse, each four ring
       periods and a planned offset after the last, at 0.05, 0.1, 0.3, 0.38,
       0.42, 0.45 and 0.48 cycle on each side in turn. Their phase transfer on
       the ring's nodes gives the lock phase, the share s, the least-squares
       slope of the step against the offset within 0.15 cycle, and the largest
       correction on each side.
   * - ring B as above, locked at N = 20 from 1 ns, once a side, for eight
       reference periods at 0.95 of the transfer's largest correction. A side
       that does not hold is run again at 0.85 and then 0.75.
     - lock_fast_K, lock_slow_K, lock_range_K
     - measured at the fine band. A side holds where clkout, counted with
       ``talring.clkout.edges``, gives exactly 160 rising edges over the eight
       periods from ring B's restart after the first pulse, and the phase of
       its first edge after each reference edge moves under 0.1 ps a period
       over the last four. The largest offset that held on each side is that
       side's edge at N = 20. The offsets of these runs are ring B's error
       between pulses, its free-running frequency with the pulses' shift,
       against 20 fref, as the model's eps_B.
   * - ring B as above at the band of each of N = 14, 20 and 24: a free
       run, and with skip driven a lock run of three pulses 4 ns apart and
       a gap run of one pulse and a gap of 13 sample clocks
     - skew_n14, skew_n20, skew_n24
     - measured, see the track flop's skew below
   * - six pumps held up or down at trims 0, 3 and 7 into 0.50 vdd, one
       operating point
     - icp_unit
     - measured, the least-squares unit of Icp = unit x (4 + trim) of the
       up and of the down currents, the smaller of the two kept. Near lock
       the detector's static offset leaves the weaker side's pulse the
       wider one, and only that pulse's width follows the phase, so the
       weaker side sets the loop's gain. The replica amplifier sets the
       down legs from a replica up unit, so the two sides can differ, and
       the bench logs both at trim 0 and the largest departure from the
       fit.
   * - vtoi, preset and bias with both rings' current sources and the pulse
       generator on pfine, AC from vctrl, and beside them ring A's current
       source alone on a driven pfine
     - pfine_pole_hz, and ring A's load on pfine for the loop bench
     - measured, the -3 dB frequency of v(pfine), and the capacitance that
       draws the AC current at 10 MHz
   * - none
     - r_ohm, c1_f, c2_f
     - read from the lpf subcircuit of the cell netlist and scaled by the
       corner's rscale and cscale
   * - none
     - share_K, lock_fast_K, lock_slow_K, lock_range_K in the other bands
     - carried from the fine band. share_K is the same in every band, and each
       edge keeps the share of the full reset's bound 1/(2 N_K) that it has at
       N = 20 in the fine band, so lock_fast_K = 20 e_fast / N_K at the band's
       own ratio N_K. lock_range_K is the smaller of the two.

Measuring the pulse in every band would take two locked runs and a transfer
a band, about 6 CPU minutes a band at tt. The fine band is the band that the
model's controller chooses at N = 20 at every corner, and the bands of
N = 14 and 24 are not measured. The injection bench measured its transfer
at N = 20, 14 and 24 as 0.78 to 0.87 of the bound, so a band away from the
fine band can lock by some tenths of a percent more or less than the model
holds.

The fine law is ring A's frequency against vctrl over the five fine runs.
Ring A follows a quadratic in v(pfine) to within 0.01 %, and v(pfine) follows
vtoi's S-shaped curve in vctrl, which a cubic through the five runs takes. The
fine law is the quadratic of that cubic. A quadratic in vctrl straight through
the same runs cannot follow the S. At ff (loop bench at commit 8151df6) it
put kv at 0.50 vdd 8 % under the fine law's slope, 2.98 against 3.24 GHz/V,
and the frequency 0.11 % off at its own N = 20 lock point.

Track flop's skew
-----------------

The model takes the track flop's reading at the end of a gap as late exactly
when x - s, modulo ring B's period, lies in the first half period. x is how
far ring B's fall of outp lags its lock-phase fall at the sample, and s is
the skew at that ratio, skew_n14, skew_n20 or skew_n24 in the parameter file
(positive when the sample follows the fall). The bench measures s at each
ratio's band, the band whose fa_mid lies nearest N fref. A free run of ring
B from the operating point to 1.5 ns, at the vctrl where the band should run
N fref (from the fine runs in the fine band, from fa_mid_K and kv_K
elsewhere), gives its frequency from 0.5 ns on, and one step of kv_K from
there gives the vctrl at which ring B, slowed by inj_shift under the pulses,
runs N fref. The lock and gap runs use that vctrl (see the note on the gap
bands). s is the sum of two parts, both taken where outp crosses half its
highest level.

The first part is the time from the lock-phase fall to the rise of smp
through vdd/2. In the lock run three pulses meet ring B 4 ns apart from
0.5 ns, the third 12 ps later than that, and the run ends 1.5 ns after it.
At the second and third pulses a line through the falls before the pulse
(from 1.5 periods after the one before) gives the fall's lag behind smp,
and a line through the falls after it, projected back, gives the step that
the pulse made. A pulse takes back a share of the fall's distance from the
lock phase, so the two steps against their lags lie on a line that crosses
zero at the lock-phase fall. The 12 ps keep the two lags apart (at least
4 ps), and the slope gives the share at that band, which need not be the
single pulses' share of the fine band.

The second part is the flop's own offset. The gap run repeats the lock
run's first pulse and raises skip during that reference's high time, so
that the following edges give sample clocks without pulses. Its reference
edges are placed from a line through the lock run's falls after the first
pulse, so that smp leads a fall of ring B by -9 to +9 ps in steps of
1.5 ps, at least 0.4 ns apart, from 1 ns or 6.5 ring periods after the
pulse, whichever is later. skip falls during the high time of the twelfth
of these edges, so the thirteenth pulses again and ends a gap of 13. Each
sample gives a reading, the lag of the fall (projected from the four
free-running falls before it) behind smp, and late 0.3 ns after smp. The
readings must step once from early to late, with the two lags that bracket
the step within 3 ps of each other. Their midpoint is the offset, and
s is the sum of the two parts. skip comes from the bench supply through
1 kohm with 15 ps edges. The free, lock and gap runs, like the single
pulses and the locked runs, run again at a 2 ps and then a 1.5 ps maximum
step where ngspice's step collapses at their own (3 ps, 2 ps for the
single pulses), which the pulse generator's first pulse does at ff. A ratio whose
band needs vctrl outside 0.3 to 0.7 vdd, a ring B that moves a quarter of a
period at a pulse, two lags closer than 4 ps, a share outside 0.7 to 1.2, a
late level between 0.2 and 0.8 vdd, or readings that do not make one
bracketed step fail the bench.

At commit 3db3b9f at tt the 23 ring runs at a 4 ps maximum step took 9 to
19 seconds each by ngspice's own count and 293 in all, ring B with pulses 101, the
pole run 15 and the three model runs about 5, and the bench 418 CPU seconds (6.96
minutes; 7.49 at ss and 8.44 at ff).

Model runs
----------

The parameter file has the format and names that ``model/talring_analog.sv``
reads, one ``name value`` pair a line. For each of N = 14, 20 and 24,
``benches/sv/cold_start_tb.sv`` releases reset, writes the ratio register
and waits for INJ (status bit 2), at most 400 us. The time from the release
of reset to INJ is the cold-start time. The run then goes on for 16 us while
LOCKED holds the ``trim_b`` that the TRIM search left, and the mean code
over the last 8 us, rounded, is that code. The run fails on any assertion of the model,
on INJ lost by the end, or on CALFAIL or REFLOST.

``talring.pll`` then gives the crossover and phase margin of the linear loop
with the controller's pump trim (Icp = icp_unit x (4 + trim)), the filter and
the pfine pole of the parameter file, and Kv at the lock point. At N = 20 in the fine band that
is the slope of the fine law where it crosses 5 GHz. At the other
ratios and bands it is the band's kv_K bent by the fine law's slope at
the band's lock voltage against its slope at 0.50 vdd.

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - bandwidth_mhz, phase_margin_deg
     - crossover and phase margin at N = 20 after the controller's trim
   * - bandwidth_min_mhz, bandwidth_max_mhz, phase_margin_min_deg
     - least and greatest crossover and least margin over N = 14, 20 and 24
   * - lock_time_us
     - the longest cold start to INJ over N = 14, 20 and 24
   * - kv_ghz_per_v, fine_band
     - Kv at the N = 20 lock point and the fine band
   * - trim_n20, trim_b_n20
     - the controller's pump trim and ring B trim at N = 20
   * - model_lock_range_n20_pct, model_share_n20
     - the model's lock range at N = 20 in the band that its controller
       chooses there, the smaller of the largest offsets on each side at
       which ring B slips no cycle in 400 reference periods from its lock
       phase (``benches/logic/tb_lock_range.sv``, fast and slow in the note),
       and that band's share
   * - locked_edge_n20_pct, transfer_edge_n20_pct
     - the smaller side that a locked transistor run held on clkout, and the
       smaller side of the single pulses' largest correction over 20, both at
       the fine band, each side in the note with clkout's narrowest high and
       low time in the runs that held
   * - skew_n14_ps, skew_n20_ps, skew_n24_ps
     - the track flop's skew at each ratio's band (skew_n14 to skew_n24 in
       ps), with the band in the note and the model's own band where the two
       differ
   * - params_gap_pct
     - largest departure of one parameter of the committed
       ``model/params/CORNER.txt`` from this run's ``params.txt``, as a
       percentage of the larger of the two (row params_file, at most 0.5 %)
   * - cpu_s
     - CPU seconds of the whole bench, ngspice and Icarus included

``python3 benches/model.py`` runs only through signoff, which hands it the
corner.

Parameter files
---------------

``model/params/tt.txt``, ``ss.txt`` and ``ff.txt`` are the parameter files of
the model bench at each corner, copied from its run folder by ``make params``,
for the loop bench, the logic bench and the replay. Their first line names the
command that made them. The bench clears any earlier ``params.txt`` from its
run folder before it starts, so a failed run leaves none to copy.

The loop bench takes its model and its band, trims and loop gain from the
committed file, so the model bench compares that file with the ``params.txt``
that it has just written, parameter by parameter, and prints the largest
difference as a percentage of the larger value. The row params_file fails it
above 0.5 %, and a missing or garbled committed file fails the bench. The
block runs are deterministic, so a file renewed by ``make params`` from the
same cells and bench code gives 0, and any change to a cell or to a block run
that moves a parameter by more than 0.5 % fails CI until the files are renewed
and committed. ``make params`` copies each corner's file even when this row
fails, since the bench writes ``params.txt`` before it compares, and
``signoff sim`` then exits 1. At commit 3db3b9f, with fa_mid_08 of the tt file
raised by 1 %, the model bench at tt printed params_gap_pct 0.990 and named
fa_mid_08, the row failed, and its ``params.txt`` copied over the file gave
back the committed one to the last digit.

Results
-------

The committed parameter files in ``model/params`` are those of ``make
params`` at commit 7fde752, committed at e5c221d. The model bench at commit
e5c221d (``signoff sim`` at tt, ss and ff) fitted the same files to the last
digit, so params_gap_pct was 0 at every corner, and gave the figures below.
The parameters come from the schematic's block runs, and the figures from
the real-number model with the controller RTL. The frequency law, gain,
drift, trim, pump and pole parameters are those of commit 3db3b9f.

.. list-table:: Fitted parameters, model bench at commit e5c221d
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - fine band, Kv at the N = 20 lock point (GHz/V)
     - 8, 3.11
     - 10, 2.03
     - 6, 3.83
   * - fa_lo_00, fa_mid_00, fa_hi_31 (GHz)
     - 2.728, 3.183, 8.644
     - 2.659, 3.077, 7.426
     - 2.896, 3.399, 9.335
   * - tc_per_c (% a degree)
     - +0.0444
     - +0.0140
     - +0.0602
   * - ringb_ratio, less 1 (%)
     - -0.010
     - +0.042
     - -0.045
   * - inj_shift (%)
     - -0.041
     - -0.093
     - -0.038
   * - trimb_step (%)
     - 0.045
     - 0.036
     - 0.052
   * - icp_unit (uA)
     - 4.57
     - 4.29
     - 5.14
   * - pfine_pole_hz (MHz)
     - 1122
     - 926
     - 1272
   * - share_K, the single pulses' share of a small offset
     - 0.923
     - 0.885
     - 0.979
   * - single pulses' largest correction, fast and slow (cycle), over 20 (%)
     - 0.479, 0.450 (2.394, 2.251)
     - 0.477, 0.478 (2.385, 2.388)
     - 0.482, 0.417 (2.410, 2.084)
   * - lock_fast and lock_slow at the fine band (%), share of 1/(2N)
     - 2.274, 2.138 (0.91, 0.86)
     - 2.266, 2.030 (0.91, 0.81)
     - 2.290, 1.771 (0.92, 0.71)

.. list-table:: Locked runs at the fine band, N = 20, model bench at commit e5c221d (schematic)
   :header-rows: 1

   * - Corner
     - ring B error (%)
     - clkout count over 8 periods
     - walk (ps a period)
     - narrowest high, low (ps)
     - held
   * - tt
     - +2.274
     - 160
     - 0.000
     - 100.2, 99.6
     - yes
   * - tt
     - -2.138
     - 160
     - 0.000
     - 15.1, 92.5
     - yes
   * - ss
     - +2.266
     - 160
     - 0.000
     - 100.6, 99.2
     - yes
   * - ss
     - -2.269
     - 152
     - 0.000
     - 100.6, 99.2
     - no
   * - ss
     - -2.030
     - 160
     - 0.002
     - 30.3, 81.7
     - yes
   * - ff
     - +2.290
     - 160
     - 0.000
     - 100.2, 99.5
     - yes
   * - ff
     - -1.979
     - 153
     - 0.000
     - 11.7, 99.5
     - no
   * - ff
     - -1.771
     - 160
     - 0.005
     - 21.5, 99.4
     - yes

Every slow edge that held did so with a runt on clkout. Ring B meets each
pulse about 0.36 to 0.46 cycle late there, outp rises to about 0.4 vdd for
15 to 30 ps before the switches pull it down, and the nominal buffer passes
that as a full-swing pulse, so clkout gives 20 edges a period, one of them
narrow. At ff at -1.979 % clkout counted 153, 19 a period with the runt
passed once. Whether a buffer with its offset passes the runt decides
the count (DR26), and the model bench runs only the nominal buffer, so the
slow edges are the largest that the nominal buffer holds. The fast edges
hold with a clean clock.

That run's files still held the flop's table in place of the skews (late
at -1.0 to +0.1 %, early from +0.3 %, at every corner), which the gap
reading below replaced.

.. list-table:: Model figures, model bench at commit e5c221d
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, pump trim, tracked trim_b at N = 14
     - 1, 0, +7
     - 2, 0, +9
     - 0, 0, +7
   * - band, pump trim, tracked trim_b at N = 20
     - 8, 0, +5
     - 10, 0, +7
     - 6, 0, +5
   * - band, pump trim, tracked trim_b at N = 24
     - 14, 0, +5
     - 18, 2, +5
     - 11, 0, +5
   * - bandwidth_mhz, phase_margin_deg (N = 20)
     - 6.75, 65.2
     - 4.93, 64.9
     - 7.69, 66.1
   * - bandwidth_min_mhz, bandwidth_max_mhz
     - 4.85, 11.44
     - 4.87, 8.85
     - 5.83, 13.39
   * - phase_margin_min_deg
     - 58.9
     - 57.0
     - 62.9
   * - lock_time_us
     - 23.4
     - 23.9
     - 24.1
   * - model_lock_range_n20_pct (fast, slow)
     - 2.139 (2.274, 2.139)
     - 2.031 (2.266, 2.031)
     - 1.773 (2.290, 1.773)
   * - model_share_n20
     - 0.923
     - 0.885
     - 0.979
   * - locked_edge_n20_pct, transfer_edge_n20_pct
     - 2.138, 2.251
     - 2.030, 2.385
     - 1.771, 2.084
   * - params_gap_pct
     - 0
     - 0
     - 0
   * - CPU of the bench (min), on a machine shared with other runs
     - 12.2
     - 13.3
     - 17.5

The model's lock range at N = 20 is the edge that held on clkout to the
0.002 % of its bisection, and no longer the bound of a full reset, 2.5 % at
the fine band. At ff the model slips at 1.773 % slow, where the injection
bench's ring B ran at 19 times the reference on clkout at 2.0 %. The tracked
trim_b at N = 20 rose from +1 to +5 and +7 codes with the flop's table, and
the cold starts take 1 to 2 us longer, since tracking now walks further
before it balances. Every model row is met at every corner but the stretch
row on the highest bandwidth over the three ratios, as before.

The additions cost about 6 CPU minutes a corner. At tt the bench took 310
CPU seconds at commit 56b9cc0 and 678 at 7fde752 in ``make params`` (694 at
ss and 811 at ff), and 733 in the run at e5c221d with more of the machine
taken by other runs. In a run at commit 6fa725e at tt the ring B run with
its single pulses took 88 s by ngspice's count against 56 s before, and the
two locked runs 177 and 182 s. A side that does not hold at 0.95 of its transfer
costs one more run of eight periods, about 110 s, which ss and ff take on
their slow side. A model fault reruns the bench at every corner, so it pays
the same again (signoff/pending, model_bench_cpu).

Gap reading
~~~~~~~~~~~

The model bench with the bench code of commit 066aed1 (``signoff sim`` at
each corner), and with ``logic/`` and ``model/`` of commit 2f8e2ae, whose
TRIM search reads the skews, gave the figures below from the schematic.
The model's cold starts used the skews just fitted. Every other fitted
parameter at ss matched the run at 204120b to the last digit, and at tt the
printed figures that do not depend on trim_b did.

.. list-table:: Track flop's skew, model bench code of commit 066aed1
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - bands at N = 14, 20, 24
     - 1, 8, 14
     - 2, 10, 18
     - 0, 6, 11
   * - ring B free at the law's vctrl, from N fref with inj_shift (%)
     - -0.461, -0.042, +0.232
     - -1.414, -0.023, +0.702
     - -0.186, +0.058, -0.006
   * - vctrl of the lock and gap runs (V)
     - 0.3644, 0.3477, 0.3147
     - 0.3193, 0.3256, 0.2810
     - 0.3886, 0.3868, 0.3756
   * - share from the lock run's two pulses
     - 1.023, 0.982, 0.919
     - 1.002, 0.941, 0.826
     - 1.035, 1.024, 1.004
   * - smp after the lock-phase fall (ps)
     - 16.63, 10.32, 7.33
     - 26.46, 14.90, 9.91
     - 2.42, 1.83, 1.45
   * - flop offset (ps)
     - +1.84, +0.23, +0.20
     - +0.51, -0.90, -1.29
     - +3.51, +1.87, +1.59
   * - skew_n14, skew_n20, skew_n24 (ps)
     - 18.47, 10.56, 7.53
     - 26.97, 14.00, 8.63
     - 5.93, 3.70, 3.04
   * - trim_b after the model's TRIM search at N = 14, 20, 24
     - +1, +2, +2
     - 0, 0, 0
     - +2, +2, +2
   * - lock_time_us
     - 22.9
     - 22.9
     - 23.6

The skew at N = 14 lies over the 19 ps that the plan allows for s and the
flop's offset together at ss (27.0 ps), and at tt it comes within 0.6 ps
of it. In every gap the reading stepped once, and the lags that bracketed
the step lay 1.5 to 1.9 ps apart. At ff every locked, lock and gap run collapsed at 3 ps and ran again at
2 ps, and the failed attempts took 62 s of ngspice time.

Before ring B's vctrl came from a free run, the same bench (commit c3e46e6)
gave 19.32, 10.50 and 8.05 ps at tt, with ring B 0.46 % slow at N = 14. The
step that a pulse makes depends a little on the lag beyond its slope, so an
offset that large moved the skew by 0.85 ps even with the share measured.

The bench at c3e46e6, which lacks the three free runs (15 s of ngspice time
at ss), took 503.6 CPU s at tt and 481.0 at ss, run side by side with the
bench at 204120b, which took 493.8 and 491.3 s. The locked runs without the
table took 154 s of ngspice time at tt against 294 s with it, and the lock
and gap runs 143 s, so the bench costs what it did within a few percent
(see the note on the model and loop benches' CPU time).
