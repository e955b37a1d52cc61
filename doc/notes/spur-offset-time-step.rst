Pulses' shift read against a free run at another time step
==========================================================

Case
----

The spur on clkout at N = 20 was least where ring B ran 0.08 % fast at tt,
0.15 % fast at ss and 0.07 % fast at ff of N times the reference, with the
offset taken against the injection bench's free run of ring B. That free
run is 1.2 ns long at a 2 ps largest step, and every offset of the bench is
set against its frequency. A gap reads ring B against the reference with
the pulses held off, so the trim search seemed to need a target of two to
four trim_b codes above the code where the reading flips.

The table gives the spur against the free run's offset, each from clkout's
spectrum over the last four of six reference periods with pulses (ten at
+0.05 % at tt and at +0.15 % at ss), at the 3 ps step of the bench's locked
runs. The last four single-period levels of every run lay within 0.5 dB of
each other (within 0.25 dB except at read 0 at ss), and clkout counted 80
edges over four periods in every run.
Ring B was alone with its pulse generator, track flop and buffer (the
bench's ``single`` deck, skip tied low) at band 8, 10 and 6 at tt, ss and
ff, vctrl at half vdd. Every run of this note is a deck experiment on the
schematic, built with the injection bench's own deck functions and the
signoff corner headers, on the cells of commit 204120b.

.. list-table:: Spur (dBc) against ring B's offset from the bench's free run, N = 20, 3 ps step
   :header-rows: 1

   * - Offset (%)
     - tt
     - ss
     - ff
   * - -0.05
     - -31.10
     -
     - -31.74
   * - 0
     - -35.20
     - -30.00
     - -36.08
   * - +0.05
     - -42.79
     - -33.62
     - -45.09
   * - +0.10
     - -47.25
     - -39.20
     - -44.22
   * - +0.15
     - -37.12
     - -52.19
     - -36.15
   * - +0.20
     - -32.36
     - -39.86
     - -31.61
   * - +0.25
     - -29.20
     - -33.84
     -
   * - ring B between pulses against the free run (%)
     - -0.081
     - -0.150
     - -0.072
   * - -35 dBc window (%), interpolated in amplitude
     - -0.002 to +0.169
     - +0.066 to +0.238
     - -0.010 to +0.160

The spur is least where ring B between pulses runs at exactly N times the
reference. The middle of each window lies within 0.003 % of the offset
that cancels the shift between pulses in the row above it.

Cause
-----

Most of that shift comes from the time step, not from the pulses. The
trapezoidal rule slows a simulated oscillator by about the square of its
phase advance in a step, and the free run and the locked runs use
different steps. Ring B alone, with the reference held and no pulses, ran
0.077 % slow of the bench's free run in its second reference period at a
3 ps largest step, 0.041 % slow at 2 ps and 0.019 % slow at 1 ps (tt,
band 8). The bench's free run reads faster still, because ngspice starts
with short steps after the operating point.

Ring B in a gap, with the pulses held off after five locked periods in the
same deck and at the same step, runs at its frequency between pulses to
within 0.007 %. Over a gap of 32 periods its frequency moved by under
0.003 % from the second period to the last, and vring came back to its
free-running level within the first period. Against the bench's free run,
the shift grows with the square of ring B's frequency over the bands
(0.038, 0.081 and 0.124 % at 3.44, 5.01 and 6.10 GHz), as the step's error
does, and it falls to 0.034 % at tt and 0.093 % at ss at a 1.5 ps step.

.. list-table:: Ring B between pulses and in a gap, against the bench's free run
   :header-rows: 1

   * - Corner, ratio, band, step
     - Between pulses (%)
     - In the gap (%)
     - Pulses' shift against the gap (%)
   * - tt, N = 14, band 1, 3 ps
     - -0.0382
     - -0.0363, periods 2 to 4
     - -0.0019
   * - tt, N = 20, band 8, 3 ps
     - -0.0811
     - -0.0784, periods 2 to 32
     - -0.0027
   * - tt, N = 20, band 8, 1.5 ps
     - -0.0342
     - -0.0297, periods 2 to 4
     - -0.0045
   * - tt, N = 24, band 14, 3 ps
     - -0.1241
     - -0.1205, periods 2 to 4
     - -0.0036
   * - ss, N = 20, band 10, 3 ps
     - -0.1493
     - -0.1439, periods 2 to 32
     - -0.0054
   * - ss, N = 20, band 10, 1.5 ps
     - -0.0933
     - -0.0867, periods 2 to 4
     - -0.0066
   * - ff, N = 20, band 6, 3 ps
     - -0.0721
     - -0.0683, periods 2 to 32
     - -0.0039

The pulses do draw charge from vring. Its mean over a reference period is
0.58 mV lower with pulses at tt, but the droop lasts only through the
pulse and ring B's restart, which the lock phase already holds, so ring B
between pulses runs at its free-running frequency to within 0.007 %.

Fix
---

The offset that the search needs is the one that a gap reads, and the
spur's window against it is nearly the same at the three corners. The
table gives the spur against the offset that a gap reads, each run's
offset moved by the gap's frequency at its corner from the rows above.

.. list-table:: Spur (dBc) against the offset that a gap reads, N = 20, 3 ps step
   :header-rows: 1

   * - Read offset (%)
     - tt
     - ss
     - ff
   * - -0.14 to -0.12
     - -31.10 at -0.128
     - -30.00 at -0.144
     - -31.74 at -0.118
   * - -0.09 to -0.07
     - -35.20 at -0.078
     - -33.62 at -0.094
     - -36.08 at -0.068
   * - -0.05 to -0.02
     - -42.79 at -0.028
     - -39.20 at -0.044
     - -45.09 at -0.018
   * - 0
     - -51.23
     - -50.81
     - -49.77
   * - +0.01 to +0.03
     - -47.25 at +0.022
     - -52.19 at +0.006
     - -44.22 at +0.032
   * - +0.06 to +0.08
     - -37.12 at +0.071
     - -39.86 at +0.056
     - -36.15 at +0.082
   * - +0.11 to +0.13
     - -32.36 at +0.121
     - -33.84 at +0.106
     - -31.61 at +0.132
   * - least spur, read offset where ring B between pulses is at N times the reference (%)
     - +0.003
     - +0.005
     - +0.004
   * - -35 dBc window (%), interpolated in amplitude
     - -0.080 to +0.090
     - -0.079 to +0.093
     - -0.078 to +0.092

The three windows share -0.078 to +0.090 %, 0.168 % wide, and their
middles lie at +0.005, +0.007 and +0.007 %. The trim search's target is
therefore zero codes above the code where the reading flips, within a
sixth of a code at every corner, and trim_b keeps its 6 bits because no
shift has to fit into its reach. The register override of the target
stays.

The bands at the ends of the ratios hold the same target at tt. The runs
below are set against each band's gap frequency from the table of shifts
above, so their read offsets are -0.1, 0 and +0.1 % to within 0.001 %.

.. list-table:: Spur (dBc) against the offset that a gap reads at tt, 3 ps step
   :header-rows: 1

   * - Read offset (%)
     - N = 14, band 1
     - N = 24, band 14
   * - -0.1
     - -36.10
     - -31.46
   * - 0
     - -50.50
     - -51.65
   * - +0.1
     - -37.06
     - -32.45
   * - -35 dBc window (%), from none at the optimum
     - wider than -0.1 to +0.1
     - -0.065 to +0.076

At zero read offset the spur was -51.23, -50.81 and -49.77 dBc at tt, ss
and ff at N = 20 (the row at 0 above). Half a trim_b code either side, 0.022 % at
tt, the line through each side's outer run and the null gives -45.5 and
-47.9 dBc at tt, -44.7 and -49.4 dBc at ss and -45.1 and -48.5 dBc at ff.
These are estimates from the table, not runs, and leave out the reading's
own skew, which the track flop sets.

The injection bench now prints the spur against the offset that a gap
reads at N = 20 (benches/spur_offset.py). Ring B's frequency in a gap
comes from the end of its middle run, in the same deck and at the same
step as the spur, and the middle run also gives the optimum, where ring B
between pulses runs at N times the reference. The window is interpolated
in amplitude from none at the optimum to each outer run, because a middle
run that misses the null by 0.008 % narrowed a window interpolated through
it by as much. The print's functions, called at commit aedd8d7 with each
corner's header outside signoff, gave the figures below, and the
injection bench's own run at tt through ``signoff sim`` at commit 8f7b8ee
gave the same optimum, the same three runs and 157 CPU seconds.

.. list-table:: The injection bench's print, N = 20, commit aedd8d7
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - spur_optimum_read_pct
     - +0.003
     - +0.006
     - +0.003
   * - spur_window_low_pct, spur_window_high_pct
     - -0.081, +0.090
     - -0.079, +0.092
     - -0.081, +0.089
   * - least spur measured (dBc)
     - -50.79
     - -50.42
     - -49.53
   * - trimb_reach_up_pct, trimb_reach_down_pct
     - +1.279, -1.376
     - +0.995, -1.122
     - +1.603, -1.635
   * - spur_offset_cpu_s
     - 153
     - 140
     - 154
