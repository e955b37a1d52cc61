Rings, bias and vtoi
====================

Each ring is three pseudo-differential stages that run from their own supply
node, vring, which ring_source feeds with a current. The ring therefore runs
at the frequency where its average current equals the source current, and
vring settles wherever that happens. ring_source sums an offset, a 5-bit
binary coarse DAC, a fine leg that mirrors pfine and a signed trim. bias
turns the 20 uA reference into the pbias and nbias gate lines, with a share
that rises with temperature, and vtoi turns vctrl into the fine current,
which reaches both rings and the pulse generator as the pfine gate line.

Ring stage
----------

Each side of a stage is an inverter of two stacked devices from vring to
vss, and outp is the inverse of inp (outn of inn). A cross-coupled pair of
inverters holds outp and outn apart, and one nMOS from each output to vss
takes the injection pulse. The three stages of ``ring`` are connected
straight, outp to inp and outn to inn, and the last stage closes the loop
onto the first. Stage 1 is the one whose injp is driven by inj. All other
injection gates are tied to vss inside ``ring``, so both rings carry the same
load. Every net between the instances of ``ring`` carries 1 fF x wirescale.

.. list-table:: ring_stage devices
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - inverters
     - two-device stacks, 256 fins a device
     - about 1 mA a ring at 5 GHz, which the stack's extra gate load sets
       at vring near 0.37 V, and area for matching (still short of the
       budget, see Mismatch)
   * - latch
     - two-device stacks, 64 fins a device
     - holds the two sides in antiphase at a quarter of the strength of
       single 128-fin devices with the same gate load, which quarters its
       share of the spread between the rings (see Mismatch)
   * - injection switches
     - 64 fins
     - holds outp low against the stage for the whole pulse

Ring source
-----------

The LSB is 2.5 units of pbias, 50 uA when pbias carries its 20 uA unit.
Every source is a stack of eight pMOS devices with four times the fins of
each device of the stack of two that the first revisions used. It carries the
same current at the same pbias (within 2 %) with a quarter of the threshold
spread. The offset is 6.5 LSB, eight devices of 260 fins, and coarse bit k
is eight devices of 40 x 2^k fins.

The gates of all the stacks stay on pbias, and each coarse leg steers its
current at the top of its stack. A pMOS of 32 fins an LSB, driven from the
bit by a local inverter, passes the current to vring when the bit is high.
A pMOS of 12 fins an LSB with its gate on the bit takes it to vss when the
bit is low. The gate-source voltage of that dump device holds the top of an
idle stack at about 0.34 V, near vring, so a band step moves neither the
gate charge nor the drain of any stack much, and pbias stays put
(doc/notes/ring-source-top-switch.rst). The pass device drops about 25 mV
and takes 0.3 % of a leg's current at tt and 2 % at ss (DC, vring held at
0.37 V). Each ring_source therefore draws its offset, all 31 LSB of its
coarse legs and its fine current at every code, about 1.7 mA at ss, and the
code decides only how much of it reaches vring.

The fine leg is a copy of the pfine diode in a stack of eight devices of 280
fins, 3.5 LSB at full fine current. Its gate load barely moves the pole of
pfine, 151 MHz with the stacks of two and 146 MHz with the stacks of eight
(AC run of bias, vtoi, pulsegen and two ring_sources with vring held at
0.37 V, tt, outside CI).

The trim adds 0.4545 uA a step (5 uA over 11, derived from one 5 uA leg of
pbias), 0.05 % of the ring current at 5 GHz. Positive steps are switched nMOS
legs summed into a stacked pMOS mirror into vring, and the sign bit sinks
32 steps from vring. Code 000000 draws no trim current, so ring A, whose trim
inputs are tied to vss, carries no trim mismatch. Higher codes run faster.

.. list-table:: Trim current at band 16, DC, vring held at 0.38 V, first revision (8 LSB offset, 2.5 LSB fine leg, fixed bias)
   :header-rows: 1

   * - Corner
     - Current at 000000
     - Range, 100000 to 011111
     - Smallest and largest step
   * - tt
     - 1141 uA
     - -1.35 % to +1.27 %
     - 0.37 to 0.66 uA
   * - ss
     - 988 uA
     - -1.40 % to +1.30 %
     - 0.32 to 0.69 uA
   * - ff
     - 1220 uA
     - -1.36 % to +1.32 %
     - 0.26 to 0.59 uA

The largest step is always the one from 111111 to 000000, where the sink and
the mirror change over. It stays positive for vring of 0.33 to 0.43 V at
every corner (0.01 uA at ff and 0.33 V, the least).

Bias
----

The iref pin is a pMOS diode of 96 fins, which runs in weak inversion at
20 uA. Two legs on its gate feed the nbias diode (two nMOS units): a fixed
leg of 80 fins, about 18 uA, and a PTAT leg of 384 fins whose source sits on
rpt, 2.4 kohm x rscale, to vdd. The PTAT leg carries four times the fins of
the diode, so it settles where the difference of the two gate voltages, a
few thermal voltages, drops across rpt. It carries about 19 uA at 25 C and
rises about 22 % from 0 to 100 C, against 5 % for the fixed leg, so the
nbias unit rises about 12 % over the range. An nMOS stack on nbias would
feed the pbias diode (two pMOS units) with only pbias, 0.21 V at ss, across
it, and would lose part of that rise (doc/notes/ring-pbias-mirror-ss.rst).
A second copy of both legs therefore feeds nloc, an nMOS diode at a quarter
of the unit density (0.36 V at ss), and a stack of the same density on nloc
feeds the pbias diode.

.. list-table:: Bias, DC, a unit leg of pbias held at 0.30 V, vdd of the corner
   :header-rows: 1

   * - Process, vdd
     - pbias unit at 0 C
     - pbias unit at 100 C
     - Rise
   * - tt, 0.70 V
     - 18.5 uA
     - 21.0 uA
     - 13.3 %
   * - ss, 0.665 V
     - 16.3 uA
     - 18.3 uA
     - 11.9 %
   * - ff, 0.735 V
     - 21.5 uA
     - 24.4 uA
     - 13.7 %

rpt follows rscale, so the PTAT leg carries about a sixth less at ss
(rscale 1.2) and a fifth more at ff (rscale 0.8). The power-up settling of the first bias (11 ns
at every corner) was not run again on this one.

vtoi
----

vtoi is an nMOS pair with vctrl on one gate and vmid on the other. Each side
has its own tail of 1.75 LSB, and an 11-fin nMOS with its gate on vdd joins
the two sources as the degeneration. The tails are single 112-fin devices on
a local line that a 3.5 LSB leg of pbias feeds, so they stay in saturation
down to about 0.1 V. The vctrl side draws its current from the pfine diode, a
stack of two pMOS of 70 fins at half the unit density, and the vmid side from
an identical diode, which keeps both drains at the same voltage and the
middle of the fine range at vctrl = 0.50 vdd. With vctrl at vss the vctrl
side is off and the fine current is zero. With vctrl at vdd the degeneration
lifts the vmid side's source far enough to cut that side off, so the fine
current is the whole tail at every corner. Every device of the first 2.5 LSB
vtoi grew by 7/5, so the voltages at each fine share are those of the first
revision and the pulse generator's copy of pfine carries 1.4 times its
former current at full fine current. The half density leaves pfine 0.13 V
higher than a unit diode would, which the vctrl side needs to stay out of
triode at full current. vmid comes from a divider of two 1 Mohm resistors and
is held by 0.5 pF x cscale inside vtoi, as a full step of vctrl would
otherwise kick it by about 70 mV and the fine current would creep for
nanoseconds after it (doc/notes/ring-vmid-step.rst).

Temperature
-----------

At a fixed code and fixed current the ring slows as it warms, because the
stage delay rises as the mobility falls. The first revision mirrored every
current from the fixed 20 uA reference and lost 5.5 % from 0 to 100 C at tt
(doc/notes/ring-temperature-drift.rst). The PTAT share of bias now raises
the ring currents about 12 % over the range, and the fine span of 3.5 LSB
leaves room for the rest.

The share was set from runs of ring A at bands 0, 16 and 31 at vctrl =
0.50 vdd, at 0 and 100 C, at each process at its own supply. The drift is
not the same in every band. Band 0 runs at a vring of 0.30 to 0.34 V, near
the point where the stage current at a fixed gate voltage hardly changes with
temperature, so the PTAT share makes it faster when warm. Band 31 runs at
0.42 to 0.46 V, where mobility rules and the sources lose some current to the
smaller headroom, so it still slows. One share on one bias line can only
centre the bands near 5 GHz, which calibration uses at N = 20, and it was
chosen so that a band chosen at either end holds at the other at tt and ss
(doc/notes/ring-drift-band-spread.rst).

At ff it does not hold for every band that calibration can keep. There
5.0 GHz lies near the middle between bands 6 and 7 at 0 C, and COARSE,
which compares whole counts of its 128-cycle windows, keeps band 7 on some
cold starts, by the phase of its windows. Band 7 does not come down to
5.0 GHz at 100 C even with vctrl at vss, so a part calibrated cold at ff and
warmed to 100 C cannot hold ring A in lock: it leaves LOCKED and calibrates
again from COARSE. temp_hold judges the band that the ring bench keeps at
ff, band 6, alone; its ring A carries no top-level wire on outpa and outna
and reads slightly fast of the top, which moves its choice to band 6.

The ring bench checks the requirement directly. At its corner's process and
supply, with the temperature set after the corner header (ngspice keeps the
last ``.temp`` line), it steps ring A at 0.50 vdd over the three bands either
side of the band nearest 5 GHz, at 0 C and at 100 C, and keeps for each
temperature the band that the coarse search keeps: of the two bands around
5.0 GHz, the one nearer. It then steps vctrl over 0, 0.25, 0.50, 0.75 and
1.0 vdd in that band at the other temperature, and interpolates the ring
current at 5.0 GHz. temp_hold_pct is that current above the current at vctrl
= vss, as a share of the fine span, printed once for each direction. At
ss and 0 C, a quarter of vdd is below the threshold of the vtoi pair, and a
setting whose frequency stays within 0.05 % of the one at vss is left out of
the interpolation (doc/notes/ring-temp-hold-dead-zone.rst). The
drift figures come from ring A alone at bands 0, 16 and 31 at 0.50 vdd.

.. list-table:: Temperature runs of the ring bench, signoff sim at each corner, commit 68ce2ff
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band chosen at 0 C
     - 10
     - 13
     - 8
   * - band chosen at 100 C
     - 10
     - 14
     - 7
   * - temp_hold_pct, band chosen at 0 C, used at 100 C
     - 42.39
     - 66.92
     - 18.29
   * - temp_hold_pct, band chosen at 100 C, used at 0 C
     - 54.34
     - 21.61
     - 67.05
   * - drift_b0_pct, band 0, 0.50 vdd, 0 to 100 C
     - +6.93
     - +5.21
     - +7.91
   * - drift_b16_pct, band 16, 0.50 vdd, 0 to 100 C
     - +0.07
     - -1.74
     - +0.92
   * - drift_b31_pct, band 31, 0.50 vdd, 0 to 100 C
     - -3.08
     - -5.13
     - -1.98

In the same band at 0.50 vdd the fine sweep reads about 0.3 % below the band
search at ss (4.911 against 4.927 GHz in band 13 at 100 C). The cause was
not found. If the fine sweep is the one in error, each temp_hold_pct sits
about 3 points low.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Pin
     - Load or drive
   * - inj (ring)
     - gate of the 64-fin injection nMOS, 1.9 fC from 0 to 0.70 V at tt
       (2.7 fF), plus the 1 fF wire
   * - pbias (ring_source)
     - the offset stack (eight devices of 260 fins), every coarse stack
       (eight devices of 40 fins per LSB) whatever the code, and the trim
       reference (two devices of 1 fin)
   * - pfine (ring_source)
     - the fine stack, eight devices of 280 fins
   * - vctrl (vtoi)
     - gate of a 176-fin nMOS, no DC current
   * - vmid (vtoi)
     - gate of a 176-fin nMOS and 0.5 pF x cscale to vss, no DC current
   * - coarse, trim
     - coarse bit k drives an inverter of 2, 2, 4, 8 or 16 fins a side and
       the dump gate of 12 x 2^k fins; trim drives gates of 4 fins (trim0 to
       trim4) and 8 fins (trim5); logic from vss to vdd

bias draws about 130 uA and vtoi about 350 uA from vdd. ring_source draws
its whole source current at every code, whether it reaches vring or vss,
and a 5 uA trim reference.

Measured tuning
---------------

The ring bench (``benches/ring.py``) runs bias, vtoi and one ring in each
transient, ring A with its trim tied to vss and inj to vss, ring B with inj
held low by a kit inverter. The coarse code is driven through kit inverters
with 15 ps edges, and vctrl at vss, 0.50 vdd and vdd gives the fine settings
0, 1.75 and 3.5 LSB. Each output carries a buffer input stand-in of two 8-fin
inverters. Ring A runs in one transient up every band at no fine current,
down at mid fine current and up again at full fine current. Ring B runs up
every band at no fine current and at full fine current, each in a transient
of its own, since the rows read only those two settings. Every transient
starts its ring unbalanced and measures from 1 ns. After a band step the
bench waits 0.3 ns, or longer in the fast bands so that each band is held for
1 ns at least, and then counts 3 periods of a frequency below that of the
setting at every corner. After a step of vctrl it waits 2 ns. It fails when
the period drifts by more than 0.3 % across its window. The time step is 3 ps
at most (doc/notes/ring-bench-top-band-timestep.rst). kv_ghz_per_v comes from
a short transient of ring A in the band nearest 5 GHz, with vctrl at 0.45 and
0.55 vdd. band0_mid_ghz and band31_mid_ghz hold the range at the decision
point, and vring_5g_v the ring supply at 5 GHz, all three from ring A, the
ring that calibration searches. The temperature runs are described under
Temperature. The run with every wire doubled is held to band overlap alone,
so it sweeps both rings at no and at full fine current and makes no gain or
temperature runs. fine_span_lsb is the fine span over the local coarse step,
both counted in frequency, since a coarse leg that is off still draws its
current from the ring's supply.

A band step has a slow part. After a single step of ring A from band 10 to
11 or from 28 to 29 at no fine current (a deck of the bench run outside
signoff, ss, doubled wires, the band held for 8 ns) the period is 0.11 to 0.14 % long 0.4 ns after the step and 0.07 to
0.10 % long after 1 ns, and it returns with a time constant of about 2.5 ns.
A sweep therefore reads each band a little below its settled frequency, and
by more the shorter each band is held. The 1 ns hold of the fast bands keeps
band 31 within 0.14 % of the reading with the former 0.7 ns settle and 3.5
periods. With a 0.3 ns settle in every band, band 31 read 0.27 % lower at ss
with doubled wires (doc/notes/ring-bench-band-lag.rst).

The start and the band settle were cut from 3 ns and 0.8 ns after the
clean-clone run at 21fc19e. Its transients show every ring oscillating
within 0.01 % of its settled frequency from 0.8 ns, and windows 0.1 ns
earlier after each band step reading at most 0.06 % lower with a drift of at
most 0.16 % (ss with doubled wires is the worst). A settle of 0.6 ns would
have left drifts of up to 0.29 %, too near the bench's 0.3 %. Those were the
sources switched at their gates. The present sources settle faster, and the
settle, the window and ring B's sweep at mid fine current were cut after the
clean-clone run at f7d3785, where the six runs took 94.4 CPU minutes. The
table gives the runs at commit 5ae7b85 (schematic), ``signoff
sim signoff/talring.toml ring --corner CORNER --at wirescale=1`` and ``=2``,
one at a time with ``TALRING_WORKERS=2``, with the clean-clone figures in
brackets. Every frequency that a row reads lies within 0.13 % of the
clean-clone run, the overlap and temp_hold within 0.3 points, and the largest
drift across a window is 0.16 % (ring A, band 31 at full fine current, ff),
against 0.10 % at ss with doubled wires in a run before the cut (commit
1689541, the bench and cells of f7d3785). A run at tt at that commit printed
the same band0_mid_ghz, band31_mid_ghz, vring_5g_v and kv_ghz_per_v from
both rings as ring A gives alone after the cut. The six runs took 46.7 CPU
minutes, and a run at one corner about 6 minutes on two cores
(doc/notes/ci-cpu-time.rst).

.. list-table:: Ring bench after the cut, commit 5ae7b85, schematic, against the clean-clone run at f7d3785
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - fmin_ghz
     - 2.753 (2.753)
     - 2.681 (2.681)
     - 2.923 (2.923)
   * - fmax_ghz
     - 8.669 (8.674)
     - 7.426 (7.435)
     - 9.382 (9.387)
   * - overlap_pct
     - 70.06 (70.24)
     - 68.53 (68.50)
     - 71.36 (71.35)
   * - overlap_pct, wires doubled
     - 69.95 (70.25)
     - 68.60 (68.50)
     - 71.41 (71.36)
   * - fine_span_lsb
     - 3.285 (3.28)
     - 3.096 (3.09)
     - 3.410 (3.41)
   * - temp_hold_pct, each direction
     - 17.63, 74.35 (17.5, 74.4)
     - 38.62, 46.69 (38.7, 46.6)
     - 16.47, 75.68 (16.5, 75.7)
   * - band0_mid_ghz, band31_mid_ghz, ring A
     - 3.209, 8.460
     - 3.103, 7.296
     - 3.428, 9.132
   * - vring_5g_v, ring A
     - 0.3658
     - 0.3789
     - 0.3525
   * - kv_ghz_per_v
     - 3.014
     - 1.907
     - 3.825
   * - band chosen at 0 C and at 100 C
     - 8, 7
     - 10, 10
     - 6, 5
   * - drift_b0_pct, drift_b16_pct, drift_b31_pct
     - +8.61, +1.99, -1.80
     - +7.05, -1.02, -5.42
     - +9.35, +2.98, +0.32
   * - CPU minutes, wires as drawn and doubled
     - 10.0, 5.3 (17.5, 13.9)
     - 10.2, 5.2 (16.9, 12.9)
     - 10.3, 5.8 (18.6, 14.6)

.. list-table:: Ring bench, stacked and steered sources, schematic, commits 657c229 to e916701
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - fmin_ghz, band 0 at no fine current
     - 2.752
     - 2.681
     - 2.922
   * - band0_mid_ghz
     - 3.209
     - 3.102
     - 3.428
   * - band31_mid_ghz
     - 8.461
     - 7.300
     - 9.132
   * - fmax_ghz, band 31 at full fine current
     - 8.678
     - 7.437
     - 9.387
   * - overlap_pct, least over bands and rings
     - 70.21
     - 68.47
     - 71.31
   * - fine_span_lsb, in frequency
     - 3.281
     - 3.092
     - 3.405
   * - vring_5g_v
     - 0.366
     - 0.379
     - 0.352
   * - kv_ghz_per_v, ring A
     - 3.037
     - 1.951
     - 3.852
   * - band chosen at 0 C and at 100 C
     - 8, 7
     - 10, 10
     - 6, 5
   * - temp_hold_pct, each direction
     - 18.21, 74.47
     - 39.33, 47.15
     - 16.97, 75.81
   * - drift_b0_pct, drift_b16_pct, drift_b31_pct
     - +8.60, +1.92, -1.89
     - +7.05, -1.07, -5.42
     - +9.35, +2.94, +0.25
   * - cpu_s
     - 716
     - 976
     - 1022

The runs are ``signoff sim -j 1 signoff/talring.toml ring --corner CORNER``
with the third matching attempt's cells, each with its run at doubled wires. Every row of the ring
bench is met at tt, ss and ff, also at doubled wires, where the least overlap
is 70.22, 68.48 and 71.33 % and fmin is 2.703, 2.634 and 2.873 GHz. The
lighter latch lifts band 0 to 3.21, 3.10 and 3.43 GHz at mid fine current,
against 2.98, 2.81 and 3.22 GHz with the stacks of two, just under the
3.44 GHz decision point at ff. The drift at a fixed code widens: band 0 rises
8.6, 7.0 and 9.3 % from 0 to 100 C, and band 16 moves +1.9, -1.1 and +2.9 %.
temp_hold keeps 8 points above its floor at tt and 7 at ff. With doubled
wires at ff the band chosen at 0 C needs -2.2 % of the span at 100 C, which
no row judges (doc/notes/ring-latch-temperature.rst). Rings A and B agree to
0.1 %. The bench took 716, 976 and 1022 CPU seconds at tt, ss and ff against
545, 552 and 559 with the stacks of two.

The figures below come from the stacks of two, ``signoff sim
signoff/talring.toml ring --corner tt``, ``--corner ss`` and ``--corner ff``
at commit 68ce2ff (schematic), where the fine span was still counted in ring
current. With every
wire doubled (wirescale = 2, the same sign-off runs) the least overlap is
69.93 % at tt, 67.62 % at ss and 71.24 % at ff, and temp_hold_pct is 29.3 and
69.1 % at tt, 41.0 and 58.7 % at ss and 29.1 and 78.3 % at ff. cpu_s was 690,
539 and 524 in those runs. Rings A and B give the same table to four digits
in these nominal runs.

.. list-table:: Ring bench, nominal devices, stacks of two, commit 68ce2ff
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - fmin_ghz, band 0 at no fine current
     - 2.559
     - 2.425
     - 2.739
   * - band0_mid_ghz, band 0 at mid fine current
     - 2.983
     - 2.807
     - 3.218
   * - band31_mid_ghz, band 31 at mid fine current
     - 7.647
     - 6.643
     - 8.379
   * - fmax_ghz, band 31 at full fine current
     - 7.860
     - 6.785
     - 8.631
   * - overlap_pct, least over bands and rings
     - 69.92
     - 67.61
     - 71.22
   * - fine_span_lsb, least over bands
     - 3.556
     - 3.300
     - 3.724
   * - vring_5g_v
     - 0.367
     - 0.382
     - 0.353
   * - kv_ghz_per_v, ring A
     - 2.286
     - 1.414
     - 2.896
   * - cpu_s
     - 545
     - 552
     - 559

The limits at the decision point are band 0 at most 3.44 GHz and band 31 at
least 6.10 GHz at mid fine current. The fine span is counted in the local
coarse step of the ring current, so both are taken at the same vring. It is
within -6 % and +6 % of the 3.5 LSB tail; at ss the sources lose more of the
fine current than of the coarse step to the smaller headroom. The crossings
(ss at 0 C, ff at 100 C and 0.665 V) and the vtoi AC gain and pole were not
run again on this revision. The crossings were run later on the circuits of
commit 3cfa287 (see Crossings). Kv is 1.4 times that of the first revision, and
the pump unit must fall by as much to keep trim 3 near 5 MHz.

The tuning curves below are drawn by ``benches/plot_tuning.py`` from the
ring bench's ``ring_table.txt`` of the clean-clone sign-off run at commit
a00b55d, at tt, ss and ff (schematic).

.. image:: img/tuning_tt.png
.. image:: img/tuning_ss.png
.. image:: img/tuning_ff.png

Crossings
---------

The ring bench ran once at each of the four crossings of the
specification's ranges, outside CI, through ``make crossings``
(``benches/crossings.py``). Each run is ``signoff sim signoff/talring.toml
ring`` at the process corner with ``--at`` for vdd, temp, rscale, cscale
and wirescale=1, so the run with doubled wires was left out. The circuits
and the bench are those of commit 3cfa287, and the figures come from the
schematic. The bias's PTAT resistor follows rscale, so the crossings with
the passives reversed also move the ring currents.

.. list-table:: Ring bench at the crossings, schematic, circuits of commit 3cfa287
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot
     - ss_cold_rc
     - ff_hot_rc
   * - process, vdd, temperature, R and C
     -
     - ss, 0.665 V, 0 C, 1.2
     - ff, 0.665 V, 100 C, 0.8
     - ss, 0.665 V, 0 C, 0.8
     - ff, 0.665 V, 100 C, 1.2
   * - range_low, fmin_ghz
     - at most 3.5
     - 2.507
     - 3.068
     - 2.724
     - 2.839
   * - range_high, fmax_ghz
     - at least 6.0
     - 7.898
     - 8.841
     - 8.256
     - 8.438
   * - band_overlap, overlap_pct
     - at least 20
     - 68.56
     - 69.98
     - 68.39
     - 70.66
   * - temp_hold_pct, each direction
     - 10 to 90
     - 38.62, 46.69
     - 15.42, 83.78
     - 47.12, 49.01
     - 6.88 (missed), 78.95
   * - band0_mid_ghz, ring A
     - at most 3.44
     - 2.897
     - 3.573 (missed)
     - 3.136
     - 3.320
   * - band31_mid_ghz, ring A
     - at least 6.10
     - 7.724
     - 8.665
     - 8.085
     - 8.254
   * - ring B, band 0 at no fine current and band 31 at full fine current (GHz)
     - at most 3.5, at least 6.0
     - 2.507, 7.904
     - 3.068, 8.847
     - 2.724, 8.259
     - 2.839, 8.444
   * - fine_span_lsb
     - 3.5 (target)
     - 3.153
     - 3.244
     - 3.103
     - 3.321
   * - kv_ghz_per_v, ring A
     -
     - 2.799
     - 2.790
     - 3.008
     - 2.587
   * - vring_5g_v
     -
     - 0.391
     - 0.328
     - 0.391
     - 0.328
   * - band chosen at 0 C and at 100 C
     -
     - 10, 10
     - 7, 6
     - 8, 8
     - 9, 8
   * - drift_b0_pct, drift_b16_pct, drift_b31_pct
     -
     - +7.05, -1.02, -5.42
     - +10.88, +3.58, -0.15
     - +6.13, -2.68, -6.65
     - +11.45, +4.38, +1.16
   * - cpu_s
     -
     - 361
     - 498
     - 508
     - 436

range_low, range_high and band_overlap hold at every crossing, on both
rings. Two rows miss, both at ff with the supply at 0.665 V and 100 C.
band0_mid_ghz at ff_hot is 3.573 GHz against the frequency plan's 3.44 GHz,
because R at 0.8 raises the bias current and band 0 rises 10.9 % from 0 to
100 C there. 3.5 GHz stays inside band 0's fine range
(doc/notes/crossings-band0-ff-hot.rst).
temp_hold misses at ff_hot_rc by 3.1 points, because ring A near 5 GHz
runs 6.5 % faster at 100 C than at 0 C there and the band chosen cold sits
1.0 % below 5.0 GHz (doc/notes/crossings-temp-hold-ff-hot-rc.rst). The
fine span stays under the 3.5 LSB target, as at the corners (fine_span).
band_overlap_wires2x and the vtoi AC runs were not run at the crossings.

Mismatch
--------

The spread that matters is the one between ring A and ring B, which share
bias, vtoi and the coarse code. The injection bench draws it over 64 seeds
at each corner, and the lock range must stay at least twice its 3 sigma
(injection_vs_mismatch). Three attempts have been recorded. The first two
are described under Earlier sources below, the third is the present design.

.. list-table:: Recorded attempts at injection_vs_mismatch
   :header-rows: 1

   * - Attempt
     - Sources
     - Result
   * - 1
     - stacks of two, gates switched between pbias and vdd (commit 4f8ba42)
     - range_to_mismatch 1.004 / 1.408 / 0.799 at tt / ss / ff, sigma
       0.72 / 0.51 / 0.91 % (injection bench, 64 seeds)
   * - 2
     - offset in a stack of eight, coarse legs in stacks of four with
       switched gates, 48,000-fin capacitor on pbias
     - sigma 0.32 / 0.23 / 0.40 % (16 to 32 seeds), ring bench passed at
       ss only, not kept (doc/notes/ring-source-gate-charge.rst)
   * - 3
     - every source in a stack of eight, gates always on pbias, coarse
       current steered to vring or vss, latch at a quarter strength, vmid
       capacitor
     - see Stacked and steered sources

Stacked and steered sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The third attempt attacks every group that the shares of the stacks of two
named. The offset, the coarse legs and the fine leg are stacks of eight,
which needs a pbias line that no band step disturbs, so the legs no longer
switch their gates. Each coarse leg runs all the time and steers its current
either to vring or to vss (Ring source). A first version that only
disconnected an idle leg at the top of its stack still failed the ring
bench's settling at ss (doc/notes/ring-source-top-switch.rst).

With the sources stacked, the stages carried most of what was left, and
most of that came from the latch. Its devices are single, with half the fins
of the inverter devices, and they fight every transition. Stacks of two
with the same 128 fins of gate each carry a quarter of the current of the
former device and quarter the latch's share. Stacks of two with twice the
fins (the former strength) cut the spread as well but slowed the ring to
three fifths, and stacks of two of 128 fins slowed it by a tenth, so neither
was kept. The lighter latch makes the ring about 13 % faster at a given
current, so the band nearest 5 GHz moves down by two to five bands.

A full step of vctrl kicks vmid, the 1 Mohm divider that the top and the
benches share, and the fine current then creeps for nanoseconds. With the
stiffer sources this pushed ring B past the ring bench's settling limit at
ss in band 0 after the step to full fine current, and vtoi now holds vmid
with a capacitor (doc/notes/ring-vmid-step.rst).

.. list-table:: Trials of the third attempt, schematic, the pair deck of benches/mismatch_shares.py run outside CI on edited cells, seeds 1 to 16 unless noted
   :header-rows: 1

   * - Sources and stage
     - Corner, band
     - sigma(df/f), all devices
     - Shares
   * - stacks of eight (bit 0 in four), steered, fine leg of two, former
       latch
     - tt, 10
     - 0.420 %
     - stages 0.261 % (latch 0.208 %, inverters 0.155 %), fine 0.254 %,
       coarse 0.181 %, offset 0.095 %
   * - the same with the fine leg in a stack of eight and the latch in
       stacks of two of 64 fins
     - tt, 10
     - 0.154 %
     - not run
   * - the same
     - ff, 5, seeds 1 to 32
     - 0.300 %
     - stages 0.153 %, coarse 0.178 % (16 seeds)

The shares were taken by removing the mismatch from every device outside a
group, as ``benches/mismatch_shares.py`` does. The seeds are the same
numbers as in the shares of the stacks of two, but the draws differ, as
every cell holds more devices. The sweep of ring A of the ring bench at ss
was also run outside signoff on each version: the steered sources settled
within 0.08 % after every band step, the top-switched ones moved by up to
0.59 %.

The third attempt was run through the injection bench and the ring bench at
each corner, schematic, with ``signoff sim -j 1 signoff/talring.toml
injection --corner CORNER`` and the same for ``ring``. The injection run at ff
was made at commit d93773a, the others at commits 657c229 to e916701. All of
them hold the same devices; the commits between them changed the temperature
hold's interpolation, the order of the wire loads, comments and documents.
The figures of the first attempt come from the injection bench at commit
4f8ba42.

.. list-table:: Injection bench, 64 seeds, first attempt against the third
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band at N = 20, ring B GHz, pulse over period, third attempt
     - 8, 5.010, 0.419
     - 10, 5.019, 0.421
     - 6, 4.934, 0.439
   * - lock_range_pct, first / third
     - 2.175 / 2.185
     - 2.145 / 2.170
     - 2.183 / 2.037
   * - mismatch_sigma_pct, first / third
     - 0.722 / 0.285
     - 0.508 / 0.202
     - 0.911 / 0.329
   * - range_to_mismatch, first / third
     - 1.004 / 2.552
     - 1.408 / 3.581
     - 0.799 / 2.066
   * - lock_range_n14_pct, first / third
     - 3.123 / 3.133
     - 2.842 / 3.100
     - 3.123 / 2.921
   * - lock_range_n24_pct, first / third
     - 1.808 / 1.621
     - 1.783 / 1.615
     - 1.814 / 1.327
   * - spur_3sigma_trimmed_dbc, first / third
     - -20.35 / -19.41
     - -17.56 / -21.82
     - -17.54 / -35.93
   * - trimb_step_pct, first / third
     - 0.0335 / 0.0444
     - 0.0261 / 0.0369
     - 0.0402 / 0.0511
   * - cpu_s, first / third
     - 906 / 1107
     - 763 / 1124
     - 917 / 1180

The spread between the rings falls to 0.285 % at tt, 0.202 % at ss and
0.329 % at ff, and range_to_mismatch is 2.55, 3.58 and 2.07, so
injection_vs_mismatch is met at every corner, at ff by 3 %. The worst seed
of the 64 lies at -0.76 % at ff. The ff figure stands on the thinnest ground:
the shares at ff (16 seeds) put 0.15 % on the stages and 0.18 % on the coarse
legs, and 64 seeds give the sigma to about 9 %.

The lock range moved too. The lighter latch runs the ring at 5 GHz in a
lower band and on less current, and the pulse generator's replica copies the
code, so its pulse is longer against the period, 0.44 at ff against about
0.40 before. The range at N = 20 fell from 2.18 to 2.04 % at ff, still above
the 2 % of injection_range, and held at tt and ss. At N = 24 (a stretch row,
missed before) it fell to 1.33 % at ff, where a fast ring B now gains an
edge from 0.44 cycle ahead (transfer_fraction_n24 is -1.29). The 3-sigma
seed at ff now lies within the reach of the trim, so ref_spur_mismatch
(stretch) reads -35.9 dBc there, and it is still missed at tt and ss, -19.4
and -21.8 dBc.

The benches cost more CPU. ring_source holds 95 devices against 43 and
ring_stage 18 against 14. The injection bench took 1107, 1124 and 1180 CPU
seconds against 906, 763 and 917, and the ring bench is given with its own
table under Measured tuning. Each ring also draws its whole coarse current at
every code, about 1 mA more a ring at 5 GHz, which the power row (1.89 mW at
tt against 12 mW) has room for. The loop, model and buffer benches were not
run on these cells before the clean-clone run at 67b750c.


Earlier sources
~~~~~~~~~~~~~~~

 ``benches/mismatch_shares.py`` (run outside
CI) builds both rings on one bias and one vtoi, free-running at vctrl =
0.50 vdd in the band nearest 5 GHz, with ring B's injection input held low by
a kit inverter and both trims at 000000. Each run is one seed of ngspice's
random draw (``.option seed`` in its header, fixed per run), and the figure
is ring B's frequency over ring A's, less one, from 1.2 ns to 3.2 ns. Seed 1
is run twice in every study and must repeat to the last digit. To find the
share of one device group, the study writes edited copies of the four leaf
cells into its own run folder, with ``mismatch`` removed from every device
outside the group, so the product netlists are never changed.

.. list-table:: Shares of the spread between the rings, tt, band 10 (4.98 GHz), commit 68ce2ff, seeds 1 to 16 (trim, vtoi and bias 1 to 6)
   :header-rows: 1

   * - Group
     - Devices
     - sigma(df/f)
     - Share of the variance
   * - stages
     - every device of ring_stage
     - 0.204 %
     - 7.3 %
   * - offset
     - Nof1, Nof2
     - 0.486 %
     - 41.2 %
   * - coarse legs
     - coarse stacks, pass devices and pull-ups
     - 0.503 %
     - 44.2 %
   * - fine leg
     - Nf1, Nf2
     - 0.206 %
     - 7.4 %
   * - trim
     - every trim device
     - 0.000 %
     - 0.0 %
   * - vtoi
     - every device of vtoi
     - 0.000 %
     - 0.0 %
   * - bias
     - every device of bias
     - 0.000 %
     - 0.0 %
   * - all
     - every device
     - 0.755 %
     -

The trim draws no current at 000000, and bias and vtoi are shared, so those
three groups move both rings alike. The offset and the coarse legs carry 85 %
of the variance. They run at the unit density of 5 uA a fin in stacks of
two, where gm/I is near 8 /V.

A stack of k devices of k/2 times the fins carries the same current as the
stack of two (within 2 %, DC, tt, ss and ff, 0 and 100 C) with 2/k of its
threshold spread. Three stacked versions of the sources were tried. The
first two cut the spread at tt and failed the ring bench's band settling at
ss (doc/notes/ring-coarse-stack-settling.rst). The third holds pbias with a
pMOS gate capacitor of 48,000 fins in each ring_source and a pbias diode of
four units in bias. It passes every row of the ring bench at ss and at ss
with doubled wires, but it was not run through the ring bench at tt and ff
before the revision closed, and it took 722 CPU seconds at ss against 552, so
it was not kept either (doc/notes/ring-source-gate-charge.rst).

.. list-table:: Trials at tt, 16 seeds, not kept
   :header-rows: 1

   * - Sources
     - Band near 5 GHz
     - sigma, all
     - offset
     - coarse legs
     - Ring bench at ss
   * - stacks of two, commit 68ce2ff
     - 10
     - 0.755 %
     - 0.486 %
     - 0.503 %
     - passes
   * - offset in a stack of eight, coarse legs in stacks of four, gate-switched
     - 11
     - 0.387 %
     - 0.080 %
     - 0.251 %
     - band 1 not settled (0.42 % against 0.3 %)
   * - offset in a stack of eight, coarse legs in stacks of eight with gates on pbias and 20-fin switches an LSB at the top
     - 13
     - 0.361 %
     - not run
     - 0.151 %
     - not run; with 64-fin switches band 0 not settled
   * - offset in a stack of eight, coarse legs in stacks of four, gate-switched, 48,000-fin gate capacitor on pbias, pbias diode of four units
     - 12
     - 0.315 %
     - 0.073 %
     - 0.191 %
     - passes, also with doubled wires; with a 16,000-fin capacitor band 4 not settled (0.37 %)

.. list-table:: Third trial, every device with its mismatch, stacked sources with the 48,000-fin capacitor, not kept
   :header-rows: 1

   * - Corner
     - Band (nominal frequency)
     - Seeds
     - sigma(df/f)
   * - tt
     - 12 (5.060 GHz)
     - 1 to 16
     - 0.315 %
   * - ss
     - 15 (5.044 GHz)
     - 1 to 16
     - 0.231 %
   * - ff
     - 9 (4.936 GHz)
     - 1 to 32
     - 0.404 %

The third trial cuts the spread to about two fifths of that of the
stacks of two at tt (0.755 % over the same 16 seeds) and at ff (0.967 % over the
same 32 seeds), still above the 0.25 % budget there, and to 0.231 % at ss
(16 seeds), within it. At tt the offset keeps
0.073 % and the coarse legs 0.191 %, so about 58 % of the variance now sits
in the stages and the fine leg, which the trial did not change. The runs were
``python3 benches/mismatch_shares.py`` with ``--corner tt --seeds 16 --groups
all,offset,coarse``, ``--corner ff --seeds 32 --groups all`` and ``--corner ss
--seeds 16 --groups all``. No 64-seed run and no shares at ss and ff were
made.

.. list-table:: sigma(df/f) between the rings, every device with its mismatch, commit 68ce2ff, seeds 1 to 32
   :header-rows: 1

   * - Corner
     - Band (nominal frequency)
     - sigma(df/f)
     - Budget
   * - tt
     - 10 (4.977 GHz)
     - 0.826 %
     - 0.25 %
   * - ss
     - 14 (5.050 GHz)
     - 0.447 %
     - 0.25 %
   * - ff
     - 8 (5.038 GHz)
     - 0.967 %
     - 0.25 %

The first revision gave 0.63, 0.49 and 0.85 % (16 seeds, one ring times the
square root of two). The 6.5 LSB offset and the wider fine leg of the
stacks of two move the same devices, and the sigma is still three to four times
the budget. Meeting it needs the sources stacked, which first needs a pbias
line that recovers within the band step, and then the fine leg and the
stages, which carry about 0.2 % each at tt. The fine leg shares pfine with
the pulse generator, and larger stages change the load on the injection
switches, so neither was changed then. The study was run with
``python3 benches/mismatch_shares.py --corner CORNER --groups all --seeds 32``
and, for the shares, ``--corner tt`` with its default groups and seeds. The
shares at ss and ff and a 64-seed run were not made.

Injection
---------

The injection switch was checked with single pulses on a free-running ring
at band 10 and mid fine current at tt (5.0 GHz, 199 ps period), outside the
ring bench. A kit inverter of 16 fins drove inj with pulses of 0.4 of the
period at 24 phases, each on a settled ring, and the phase of the ring was
read 1.6 ns after each pulse. The phase below is the time from the last
rising zero crossing of outp minus outn to the start of the pulse, in
periods.

.. list-table:: Single-pulse phase transfer, 64-fin switch, tt
   :header-rows: 1

   * - Phase before
     - Phase after
     - Action
   * - 0.50 to 1.00
     - 0.47 to 0.50
     - outp is held low through its rising edge, a full reset
   * - 0.33
     - 0.35
     - an advance of 0.016 period, the largest seen
   * - 0.17 to 0.26
     - 0.13 to 0.21
     - a delay of 0.04 to 0.08 period
   * - 0.06 to 0.10
     - scattered
     - the pulse meets the rising edge

The switch resets the ring fully when the pulse holds outp low through its
rising edge, so a fast ring B is pulled back by up to half a period a pulse.
A pulse that pulls outp down early barely moves the ring. The latch keeps
outn low against the pulled-down outp, and the other side of the ring then
restores outp's timing. At N = 20 this gives corrections of up to about
2.5 % of frequency for a fast ring B and under 0.1 % for a slow one. The
locked point sits near a phase of 0.4 to 0.5, where the track flop samples
outp at its falling edge. A 128-fin switch, and latches of a quarter, half and twice the size,
behaved the same way at band 16 (5.2 to 5.9 GHz).
