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
     - 128 fins a device
     - holds the two sides in antiphase without slowing the stage
   * - injection switches
     - 64 fins
     - holds outp low against the stage for the whole pulse

Ring source
-----------

The LSB is 2.5 units of pbias, that is a stack of two pMOS of 10 fins at the
unit density, 50 uA when pbias carries its 20 uA unit. The offset is 6.5 LSB,
a stack of two devices of 65 fins, and coarse bit k adds 2^k LSB. A coarse
leg is switched at its gates, which an 8-fin nMOS passes to pbias and a 2-fin
pMOS pulls to vdd, so no switch sits in the current path and the leg keeps
its full headroom. The fine leg is a copy of the pfine diode, a stack of two
devices of 70 fins, 3.5 LSB at full fine current.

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
triode at full current.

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
     - the offset stack (two devices of 65 fins), each coarse stack that is
       on (two devices of 10 fins per LSB) and the trim reference (two
       devices of 1 fin)
   * - pfine (ring_source)
     - the fine stack, two devices of 70 fins
   * - vctrl, vmid (vtoi)
     - gate of a 176-fin nMOS each, no DC current
   * - coarse, trim
     - gates of 8 and 2 fins (coarse), 4 fins (trim0 to trim4) and 8 fins
       (trim5), logic from vss to vdd

bias draws about 130 uA and vtoi about 350 uA from vdd. ring_source draws the ring
current and a 5 uA trim reference.

Measured tuning
---------------

The ring bench (``benches/ring.py``) runs bias, vtoi and one ring in each of
two transients, ring A with its trim tied to vss and inj to vss, ring B with
inj held low by a kit inverter. The coarse code is driven through kit
inverters with 15 ps edges and vctrl is stepped from vss to 0.50 vdd to vdd.
Each output carries a buffer input stand-in of two 8-fin inverters. After each
band step the bench waits 0.8 ns and counts 3.5 periods, and it fails when the
period drifts by more than 0.3 % across its window. kv_ghz_per_v comes from a
third short transient of ring A in the band nearest 5 GHz, with vctrl at 0.45
and 0.55 vdd.

The figures below come from ``benches/ring.py`` run with the sign-off
corner header (models, temperature, vdd, rscale, cscale, wirescale = 1) and
the four leaf cells. The tt row was also run through ``signoff sim`` with the
same result, and there at wirescale = 2 as well (overlap 59.65 %, fmin
2.811 GHz, fmax 7.618 GHz). Rings A and B give the same table to four digits
in these nominal runs.

.. list-table:: Ring bench, nominal devices
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - fmin_ghz, band 0 at no fine current
     - 2.865
     - 2.562
     - 2.962
   * - band 0 at mid fine current (GHz)
     - 3.141
     - 2.802
     - 3.267
   * - band 31 at mid fine current (GHz)
     - 7.592
     - 6.396
     - 8.084
   * - fmax_ghz, band 31 at full fine current
     - 7.738
     - 6.498
     - 8.255
   * - overlap_pct, least over bands and rings
     - 59.66
     - 57.79
     - 61.53
   * - fine_span_lsb, least over bands
     - 2.576
     - 2.454
     - 2.692
   * - coarse step (uA), over the bands
     - 41.4 to 45.6
     - 31.5 to 39.9
     - 46.2 to 48.8
   * - band nearest 5 GHz at mid fine current
     - 10
     - 15
     - 8
   * - ring current at 5 GHz, mid fine (uA)
     - 874
     - 963
     - 865
   * - vring_5g_v
     - 0.367
     - 0.382
     - 0.353
   * - vring over the table (V)
     - 0.310 to 0.438
     - 0.293 to 0.436
     - 0.308 to 0.423
   * - stage delay over the table (ps)
     - 21.5 to 58.2
     - 25.6 to 65.1
     - 20.2 to 56.3
   * - kv_ghz_per_v, ring A
     - 1.65
     - 0.99
     - 2.10
   * - cpu_s
     - 491
     - 492
     - 564

The coarse step is the current step measured at the ring's vdd pin. It falls
toward band 31 at ss, where vring leaves the sources about 0.23 V. The fine
span is counted in the local coarse step, so both are taken at the same
vring. It is within -2 % and +8 % of the 2.5 LSB tail.

An AC analysis from vctrl to the current of a ring_source at band 20, with
vring held at 0.37 V, gives the gain of vtoi at 0.50 vdd and its pole. pfine
carries two ring_sources and a stand-in for the pulse generator's fine leg.

.. list-table:: vtoi at vctrl = 0.50 vdd
   :header-rows: 1

   * - Corner
     - Gain
     - Pole
   * - tt
     - 532 uS
     - 202 MHz
   * - ss
     - 388 uS
     - 273 MHz
   * - ff
     - 642 uS
     - 171 MHz

Kv follows from this gain and the slope of the ring near 5 GHz, so it spreads
by 2.1 between ss and ff and sits above the 1.1 GHz/V of the plan at tt.
The pump trim, which is chosen from the measured fine gain, takes up the
spread.

The same bench was run once at the crossings, outside sign-off, with a header
written by hand in the same form.

.. list-table:: Ring bench at the crossings
   :header-rows: 1

   * - Figure
     - ss, 0 C, 0.665 V
     - ff, 100 C, 0.665 V
   * - fmin_ghz
     - 2.703
     - 2.841
   * - band 0 at mid fine current (GHz)
     - 2.944
     - 3.125
   * - band 31 at mid fine current (GHz)
     - 7.166
     - 7.242
   * - fmax_ghz
     - 7.293
     - 7.373
   * - overlap_pct
     - 57.66
     - 60.26
   * - fine_span_lsb
     - 2.440
     - 2.620
   * - vring_5g_v
     - 0.393
     - 0.330
   * - kv_ghz_per_v
     - 1.56
     - 1.36

.. image:: img/tuning_tt.png
.. image:: img/tuning_ss.png
.. image:: img/tuning_ff.png

Mismatch
--------

Seeded runs of one free-running ring near 5 GHz at mid fine current, with the
threshold offsets of the ring on (``mismatch`` = 1) and bias and vtoi kept
nominal because both rings share them, give the spread below. Each corner
used seeds 1 to 16 and 5 ns transients, with the frequency taken from 2 to
5 ns. The difference between two rings is the single-ring sigma times the
square root of two.

.. list-table:: Free-running frequency spread, 16 seeds
   :header-rows: 1

   * - Corner, band
     - Devices with offsets
     - sigma(f)/f, one ring
     - sigma(df/f), two rings
   * - tt, 10
     - all of ring
     - 0.45 %
     - 0.63 %
   * - tt, 10
     - ring_stage only
     - 0.22 %
     - 0.31 %
   * - tt, 10
     - ring_source only
     - 0.46 %
     - 0.65 %
   * - ss, 15
     - all of ring
     - 0.35 %
     - 0.49 %
   * - ff, 8
     - all of ring
     - 0.60 %
     - 0.85 %

Both shares miss the 0.25 % budget for the pair, the sources by the most. The
sources run at the unit density of 5 uA a fin, where gm/I is near 8 /V, so
their spread depends only on the total ring current and not on how the legs
are split. Reaching the budget at about 1 mA needs sources at a lower density
with deeper degeneration (longer stacks on their own gate line), and larger
or longer stage devices. That change is not made in this revision.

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
