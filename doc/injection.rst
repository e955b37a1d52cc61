Injection, pulse generator and track flop
=========================================

A pulse at each rising reference edge resets ring B. The pulse drives four
nMOS switches on ring B's first two stages at once: on stage 1 one pulls outp
to vss and one pulls outn up to vring, and on stage 2 the same two switches
pull n2 down and p2 up. With both stages forced, the ring's whole state at the
end of the pulse is nearly the same whatever its phase was when the pulse
came, so a pulse takes back most of the phase error on either side. Ring A
carries the same switches with their gates at vss, as does ring B's third
stage, so both rings carry the same load. The pulse generator also gives the
track flop its sample clock smp, and the track flop samples ring B's outp on
smp, which is meant to be the instant where ring B's edge would cross if ring
B ran at exactly N times the reference. A high sample means ring B came late,
so ring B is slow. That instant is met within 2.5 ps at ff, and comes 5 to
26 ps after ring B's edge at tt and ss (see Tracking).

Injection switches
------------------

Each ring_stage holds an nMOS from outp to vss, gate injp, and an nMOS from
outn to vring, gate injn. The ring instances stage 2 with both its input and
output pairs swapped (inp on outn, outp on n2), which is the same logic, so
that its own two switches pull n2 to vss and p2 to vring while stage 1's pull
outp to vss and outn to vring. In ring B the pulse inj drives all four gates
of stages 1 and 2, and stage 3's gates are at vss. In ring A every gate is at
vss.

.. list-table:: Switch sizes
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Nip, outp to vss
     - 32 fins by 4
     - overpowers the stage's pMOS stack and latch within the pulse at ss
   * - Nin, outn to vring
     - 32 fins by 8
     - its gate drive is only vdd - vring, so it is twice the pull-down

The four driven switches are 768 fins of gate on inj. The pulse generator
drives them through a taper, and the edges at the switch gates are 12 to
16 ps (10 to 90 %) at tt and 10 to 13 ps at ff in the injection bench's
single-pulse decks at commit b187af0, against 29 to 41 ps with the earlier
24 and 16-fin driver (doc/notes/pulsegen-taper.rst). A slow inj edge
matters beyond the width: the instant at which the switches take over then
follows the generator's own noise and the switches' threshold, which
becomes timing jitter of the forced state.

Timed pulse end or forced second stage
--------------------------------------

Forcing stage 1 alone advances a slow ring B at once, but a fast ring B,
whose stage 1 has already fallen, is only held, and a lead smaller than
T/2 - W is never taken back (W the pulse width, T the ring period). Two
cures were open: end the pulse at half the ring period within about 3 ps at
every band and corner, or force stage 2 as well. The second was chosen on
the single-pulse phase transfer, because a timed end would have needed the
width to follow half the ring period to about 1.5 %, while the generator
spans about 0.1 of the period over the bands and corners.

Forcing both stages leaves the width one job. The ring restarts from the
forced state when the pulse ends, so the lock phase is set by the end of the
pulse. A fast ring B gains an edge when its next edge comes before the
switches act, which bounds the fast side near (W + d)/T of a cycle, where d
is the time from the end of the pulse to ring B's next rising edge
(doc/notes/injection-lock-phase.rst). A slow ring B rises just before the
pulse, and the switches pull it down again. That last high time is about
T - W - d + s - δT (s the delay to the switches' action, δ the offset), and
the buffer drops the edge once it is too short, which bounds the slow side
on clkout near 1 - (W + d)/T (doc/notes/injection-slow-side-clkout.rst). The
width is set so that both sides reach about 2.25 % at N = 20 at every
corner.

Pulse generator
---------------

ref is buffered by two inverters into rd. The pulse is the nand of rd, a
delayed and inverted copy of rd, and the latched enable, followed by a
taper of three inverters (8/6, 24/16 and 64/40 fins) into inj. The width
is the time from the rise of rd to the fall of the delayed copy.

The delay is a starved stage. A timing node with a 112-fin nMOS gate is
precharged while ref is low and is discharged from the rise of rd by an nMOS
mirror. The mirror carries twice the current of a local diode (nrep), and the
diode takes the sum of seven pMOS legs that copy the ring_source legs. Each
leg is a stack of four devices that carries about a twentieth of the current
of the matching ring_source leg. The offset leg sits on pbias, the coarse legs
on gates that are switched between pbias and vdd by the coarse bits, and the
fine leg on pfine. The legs run continuously. A mirror switched at each edge
would kick pbias, and with it both rings, once a reference period.

The starved delay scales as the inverse of the ring current. Two 2-fin
inverters between the timing node and the nand add a fixed part. Two 1-fin
inverters that followed them until commit b187af0 made the pulse 0.42 of the
period at tt and 0.44 at ff, too long for a slow ring B's last edge to reach
clkout, and were removed. The pulse is now 0.31 of the period at tt, 0.29 at
ss and 0.34 at ff at N = 20. The width follows vdd through the timing node's
swing while ring B's period follows vring, so it is longest at ff and
shortest at ss.

The sample clock smp is taken from the nand output through one light
inverter (5-fin pMOS, 4-fin nMOS) beside the taper, so it leads inj by the
taper's delay, about 9 to 14 ps. smp is gated by the enable exactly as inj
is, so the track flop samples only while injection is on.

inj_en passes through a latch that is open while ref is low. The enable can
therefore only change while no pulse is running, and a pulse is either whole
or absent. A change of inj_en just after a reference edge, as the controller
makes it, acts on the next edge. While the reference is stopped low, the latch
follows inj_en, so the watchdog's clear holds off the returning edge. While
it is stopped high, the latch opens on the first falling edge, before the next
pulse.

.. list-table:: Pulse generator sizes
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - replica legs
     - stacks of four, a tenth of the ring_source fins (8, 1, 2, 4, 8, 16, 5)
     - the same ratios as the ring current at a twentieth of it
   * - nrep diode, mirror
     - 8 and 16 fins
     - twice the replica current into the timing node
   * - timing capacitor
     - nMOS gate, 8 fins by 14
     - the starved part of the width
   * - fixed delay
     - two inverters of 2 fins
     - the rest of the width
   * - nand
     - 4 and 12 fins
     - drives the taper and the sample clock
   * - taper
     - 8/6, 24/16 and 64/40 fins (pMOS/nMOS)
     - 10 to 16 ps edges into the 768 fins of switch gate
   * - sample clock
     - inverter of 5/4 fins
     - leads inj by the taper, into the 20-fin flop tail

Track flop
----------

outp swings only from vss to vring, 0.30 to 0.43 V over the bands, so the flop
starts with a sense amplifier rather than a CMOS input. The amplifier is
clocked by smp alone through a 20-fin nMOS tail, so no clock inverter delays
the decision. While smp is low its two pMOS inputs hold both outputs at vdd,
which needs no reset device and draws no current. When smp rises the tail
pulls both outputs down through a cross-coupled latch, and the side whose
input carries less current falls first. One input has its gate on outp and
7 fins, the other has its gate on vss and 5 fins, which puts the threshold
at 0.15 V at ss, 0.16 V at tt and 0.19 V at ff, near mid swing. A nand latch
holds the decision after smp falls, and an inverter drives late.

.. list-table:: Track flop sizes
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - inputs
     - 7 fins on outp, 5 fins on vss
     - threshold near mid swing, 0.2 to 0.5 fF on ring B's outp
   * - latch and tail
     - 10 and 20 fins
     - decision within a few ps of the smp edge
   * - nand latch, output
     - 1 and 2 fins, 2 fins
     - holds the sample for the whole reference period

The sampling instant matters far more than the flop's resolution. Ring B's
edge moves against the pulse by only ε T_ref a reference period, 2 ps at
ε = 0.05 %, and the tracking loop settles where the samples balance, so a
skew s between the flop's decision and ring B's edge at the lock phase leaves
ring B off by s / T_ref, 0.025 % a picosecond. Because the lock phase is set
by the end of the pulse, that edge sits W + d - T/2 after the start of the
pulse, and a sample clock timed from the start of the pulse sees every
change of the width as skew.

Interface
---------

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Load or drive
   * - pulsegen ref
     - 0.27 to 0.36 fF (a 2-fin inverter and two 1-fin latch gates)
   * - pulsegen inj_en
     - two 1-fin gates, latched while ref is high
   * - pulsegen coarse4..0
     - two 1-fin gates each
   * - pulsegen pbias, pfine
     - gates only, no current (32 fins on pbias plus the selected coarse legs,
       up to 124 fins through 1-fin pass devices, and 20 fins on pfine)
   * - pulsegen inj
     - 64 and 40-fin driver after a taper of 8/6 and 24/16 fins, into 768 fins
       of switch gate in ring B
   * - pulsegen smp
     - 5 and 4-fin inverter
   * - track smp
     - 20-fin nMOS gate
   * - track outp
     - 0.19 to 0.50 fF (7-fin pMOS gate, charge of a rising edge over its swing)
   * - track late
     - 2-fin inverter

The pulse generator draws its replica current from vdd, about a twentieth of
the ring current, so its supply current follows the band. The track flop adds
its input to ring B's outp, which ring A does not carry. A 7-fin pMOS gate on
ring A's outp, with its source and drain at vdd, would balance the two rings;
without it, the trim of ring B absorbs the difference.

inj_en must be stable from about 20 ps before a rising reference edge until
the edge. A change made after the edge, as the controller makes it, acts on
the next edge. late settles within 60 ps of the rising edge of smp and holds
until the next pulse, so the controller can take it on the next reference
edge.

Injection bench
---------------

``signoff sim signoff/talring.toml injection --corner <corner>`` runs
``benches/injection.py`` on the corner's header and the leaf cells bias,
ring_source, ring_stage, vtoi, pulsegen, track and buffer, with ring.sp
included above them. Each deck instances ring B with its own bias, vtoi,
pulse generator, track flop and buffer (5 fF at clkout), and ring A where it
is needed, at vctrl = 0.50 vdd. The coarse and trim_b bits, ref and inj_en
arrive through kit inverters, and iref through 1 MΩ and 50 fF. Every count,
lock and spur is read on clkout with talring.clkout, where an edge counts only
after clkout crosses 0.2 and then 0.8 vdd (doc/notes/injection-clkout-count.rst).

Bands
   Ring B runs free at bands 6 and 26, and a power law in the ring current
   gives the band nearest 3.5, 5.0 and 6.0 GHz for N = 14, 20 and 24.

Single-pulse phase transfer
   At each of those bands ring B first runs free for 1.2 ns, which gives its
   period T and the clkout edges that later place a locked run's first
   pulse. A second deck then sends one pulse at an unknown phase, one at the
   lock phase and 24 pulses at offsets on both sides, four periods apart
   (the reset leaves the ring near the lock phase, so the spacing sets the
   next offset). The offsets run from 0.02 to 0.46 cycle, 0.02 apart from
   0.39 to 0.43, where the edges of 2.0 % at N = 20 and of N = 14 and 24 lie.
   The two clkout edges before each pulse give ring B's phase, and the two
   from 1.5 periods after it give the step, counted edge by edge so that a
   dropped or added edge shows as a step the wrong way. The lock phase is
   the falling zero of step against phase, and the share taken back is minus
   the step over the offset. The largest retard of a ring ahead and the
   largest advance of a ring behind, over N, bound the error on each side.
   The same deck gives the lock phase on outp - outn, which places ring B's
   fall against smp.

Locked runs
   Each side of each ratio runs one locked deck at 0.95 of its bound,
   against a reference at ring B's free-running frequency over N(1 + ε)
   for eight reference periods. The first pulse meets ring B at the offset
   from the lock phase at which the transfer's step equals the drift of one
   period, N ε (talring.injection.steady_offset), just inside the
   transfer's largest corrected offset. That is the phase at which a locked
   ring meets every pulse, so the run holds the edge from its first period
   and needs no run-in. The deck starts exactly as
   the free run did, whose clkout edges give the time of that phase
   (talring.injection.phase_time). A side holds where clkout's rising edges
   number exactly 8N over the eight periods, counted from a quarter period
   before ring B's first rising edge more than half a period after the first
   pulse, and where the delay from each reference edge to clkout's next
   rising edge moves by less than 0.1 ps a period over the last four
   (talring.clkout.phase_walk). A run at 0.85 and then 0.75 of the bound
   follows only where the one before it did not hold. Every run prints
   clkout's narrowest high and low time. The reference period and the first
   edge lie on the 0.1 ps grid of the PWL sources, so every period of the
   stimulus is the same (doc/notes/injection-reference-grid.rst).

Buffer of the worst duty
   The slow side's last edge before each pulse is narrow, 20 to 35 ps high
   on clkout at the edge of the range, so whether the buffer passes it hangs
   on the buffer's own offset. The buffer bench carries nearly all of its
   duty spread in the buffer, not the ring (doc/divider_buffer.rst), and its
   seeds are drawn by ngspice across 8 decks of 8 pairs, which a deck of one
   ring B cannot draw again. The injection bench therefore draws its own 64
   buffers under numpy seeds 1 to 64, with the cells' rule of 20 mV over
   sqrt(nfin m) for every device of a copy of the buffer cell taken from the
   netlist under test, and runs all 64 in one deck on ring B's own
   free-running outputs at N = 20 into 5 fF each. The seed with the lowest
   duty, the shortest high time, drops a narrow high edge first. The slow
   side at N = 20, the ratio of the specification's rows, runs again with
   that buffer on ring B while every other device stays nominal, and the
   printed slow side is the smaller of the two.

Seeds
   64 decks, each one pair of rings at the band nearest 5 GHz with the
   pulses held off, mismatch on, and its own seed 1 to 64 in a copy of the
   corner header (doc/notes/injection-seed.rst). Every device carries
   delvtrand = 20 mV / sqrt(nfin m) times a seeded normal draw. The pair is
   run without its pulse generator for 0.8 ns, and the frequencies are taken
   from 0.19 ns. The figure is 3 σ of (fB - fA)/fA.

Trim and spur
   A deck without mismatch runs three pairs at trim_b -8, 0 and +8, which
   gives ring B over ring A at mid-scale and the step per code. The seed
   with the largest |fB - fA| is run again with the pulses on, its trim_b at
   the code nearest to cancelling its error with the pulses' shift, and the
   reference at ring A's frequency over 20. Ring A runs free beside it, and
   the bench fails unless it is within 0.15 % of its seed run. The run must
   count 80 clkout edges over its last four periods, and the spur is the
   larger sideband in clkout's spectrum over those four whole reference
   periods (talring.clkout.spur_dbc). The level of each single period is
   printed beside it.

The decks use a 2.5 ps step for the single pulses, 3 ps for the locked and
spur runs, 2 ps for the free runs and the buffer seeds and 5 ps for the
pair seeds, and a deck whose step collapses is rerun at 2 ps
(doc/notes/injection-timestep.rst). The bench prints each transfer table,
each locked run, the buffer seeds' duty span, each pair seed, and cpu_s.

Results
-------

All figures are schematic figures with the wire loads of the netlist
conventions, from ``signoff sim signoff/talring.toml injection`` with the
circuits of commit b187af0 and the bench of commit 34de87c, one run a
corner. Every count, lock and spur is read on clkout.

.. list-table:: Injection bench, schematic, counted on clkout, circuits of commit b187af0, bench of commit 34de87c
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - band at N = 20 / 14 / 24
     - 8 / 1 / 14
     - 10 / 1 / 18
     - 6 / 0 / 12
   * - ring B free-running at N = 20 (GHz)
     - 5.0095
     - 5.0184
     - 4.9267
   * - pulse / period at N = 20 / 14 / 24
     - 0.308 / 0.299 / 0.314
     - 0.288 / 0.270 / 0.302
     - 0.343 / 0.340 / 0.344
   * - lock_fast_pct
     - 2.151
     - 2.119
     - 2.184
   * - lock_slow_pct
     - 2.165
     - 2.147
     - 2.19
   * - lock_range_pct
     - 2.151
     - 2.119
     - 2.184
   * - lock_fast_n14_pct
     - 3.099
     - 2.83
     - 3.134
   * - lock_slow_n14_pct
     - 3.109
     - 3.083
     - 2.807
   * - lock_range_n14_pct
     - 3.099
     - 2.83
     - 2.807
   * - lock_fast_n24_pct
     - 1.78
     - 1.756
     - 1.811
   * - lock_slow_n24_pct
     - 1.797
     - 1.598
     - 1.822
   * - lock_range_n24_pct
     - 1.78
     - 1.598
     - 1.811
   * - transfer_edge_n20_pct, fast / slow
     - 2.264 / 2.279
     - 2.231 / 2.260
     - 2.299 / 2.306
   * - transfer_fraction_n20
     - 0.701
     - 0.6662
     - 0.8661
   * - transfer_fraction_n14
     - 0.6965
     - -1.255
     - 0.899
   * - transfer_fraction_n24
     - 0.7043
     - 0.701
     - 0.843
   * - lock_fall_after_smp at N = 20 / 14 / 24 (ps)
     - -8.0 / -13.9 / -5.2
     - -12.8 / -26.0 / -7.6
     - 0.3 / 0.6 / 0.4
   * - mismatch_sigma_pct
     - 0.2853
     - 0.202
     - 0.3173
   * - mismatch_3sigma_pct
     - 0.8559
     - 0.6059
     - 0.952
   * - range_to_mismatch
     - 2.513
     - 3.498
     - 2.294
   * - spur_3sigma_trimmed_dbc
     - -21.81
     - -24.66
     - -33.69
   * - inj_shift_pct
     - -0.08792
     - -0.1631
     - -0.0777
   * - trimb_step_pct
     - 0.0444
     - 0.03697
     - 0.05063
   * - ringb_ratio
     - 0.9989
     - 0.9989
     - 0.9984
   * - trim_b_null
     - 5
     - 7
     - 5
   * - cpu_s
     - 1220
     - 1202
     - 1512

.. list-table:: Locked runs of the same runs, eight reference periods on clkout
   :header-rows: 1

   * - corner
     - N
     - side, buffer
     - ring B error %
     - count
     - walk ps
     - narrowest high / low ps
     - held
   * - tt
     - 20
     - fast
     - +2.151
     - 160
     - 0.000
     - 100.4 / 99.1
     - yes
   * - tt
     - 20
     - slow
     - +2.165
     - 160
     - 0.000
     - 31.2 / 74.7
     - yes
   * - tt
     - 14
     - fast
     - +3.099
     - 112
     - 0.000
     - 145.8 / 144.6
     - yes
   * - tt
     - 14
     - slow
     - +3.109
     - 112
     - 0.100
     - 42.6 / 115.1
     - yes
   * - tt
     - 24
     - fast
     - +1.780
     - 192
     - 0.000
     - 82.6 / 81.3
     - yes
   * - tt
     - 24
     - slow
     - +1.797
     - 192
     - 0.001
     - 25.2 / 59.1
     - yes
   * - tt
     - 20
     - slow, seed 23
     - +2.165
     - 160
     - 0.000
     - 29.0 / 77.5
     - yes
   * - ss
     - 20
     - fast
     - +2.119
     - 160
     - 0.000
     - 100.4 / 98.9
     - yes
   * - ss
     - 20
     - slow
     - +2.147
     - 160
     - 0.003
     - 39.1 / 64.5
     - yes
   * - ss
     - 14
     - fast
     - +2.830
     - 112
     - 0.000
     - 151.7 / 150.0
     - yes
   * - ss
     - 14
     - slow
     - +3.083
     - 112
     - 0.002
     - 61.6 / 104.2
     - yes
   * - ss
     - 24
     - fast
     - +1.756
     - 192
     - 0.000
     - 83.0 / 81.3
     - yes
   * - ss
     - 24
     - slow
     - +1.786
     - 192
     - 0.157
     - 28.6 / 50.0
     - no
   * - ss
     - 24
     - slow
     - +1.598
     - 192
     - 0.007
     - 37.1 / 50.1
     - yes
   * - ss
     - 20
     - slow, seed 23
     - +2.147
     - 160
     - 0.003
     - 35.6 / 68.5
     - yes
   * - ff
     - 20
     - fast
     - +2.184
     - 160
     - 0.000
     - 102.1 / 100.8
     - yes
   * - ff
     - 20
     - slow
     - +2.190
     - 160
     - 0.001
     - 18.5 / 88.8
     - yes
   * - ff
     - 14
     - fast
     - +3.134
     - 112
     - 0.000
     - 147.9 / 146.5
     - yes
   * - ff
     - 14
     - slow
     - +3.137
     - 112
     - 0.373
     - 23.7 / 135.1
     - no
   * - ff
     - 14
     - slow
     - +2.807
     - 112
     - 0.001
     - 38.1 / 134.6
     - yes
   * - ff
     - 24
     - fast
     - +1.811
     - 192
     - 0.000
     - 81.7 / 80.4
     - yes
   * - ff
     - 24
     - slow
     - +1.822
     - 192
     - 0.001
     - 15.6 / 67.5
     - yes
   * - ff
     - 20
     - slow, seed 23
     - +2.190
     - 160
     - 0.000
     - 16.6 / 91.3
     - yes

The lock range at N = 20 is now confirmed on clkout with a stationary
phase at every corner, against the 2.0 % of the specification, and 3σ of
the free-running mismatch leaves range_to_mismatch above 2.0 at every
corner. Each side of the lock range is the largest error that a locked run
held, from 0.95 of the transfer's bound in, so the figure sits up to 5 %
below the edge. At ff the buffer of seed 23 drops the narrow last edge
before the pulse where the nominal buffer passes it: in a run of the same
circuits from the bound itself (bench of commit b187af0), ring B 2.306 %
slow counted 160 on the nominal buffer with a 12.0 ps high pulse, and 152,
19 edges a period, with seed 23, which held at 2.190 %. That run gave
lock_range_pct 2.264, 2.231 and 2.190 % and range_to_mismatch 2.645, 3.682
and 2.301 at tt, ss and ff, in 1161, 1344 and 1965 CPU seconds.

The phase walk test turned one exact count away. At ff, N = 14, ring B
3.137 % slow counted 112 over eight periods, but the delay from the
reference edge to clkout alternated between 26.12 and 26.49 ps, a pulse
correcting more than the offset every other period, and the side held at
2.807 %. The same circuits held 3.303 % from the bound itself in the run
of the b187af0 bench. The test sits close to the simulator's own
resolution: at tt, N = 14, the last reference edge crossed 0.06 ps late
against the PWL grid and the walk read 0.0997 ps over periods that were
otherwise steady to 0.02 ps. The cause of that last-edge offset was not
found.

The bench took 1220, 1202 and 1512 CPU seconds at tt, ss and ff. The run
from the bound took 1965 s at ff, with the worst buffer at all three ratios
and three steps in, which is why the runs now start from 0.95 of the bound
and run the worst buffer at N = 20 alone
(doc/notes/injection-clkout-cost.rst).

The fast sides at N = 20 and 24 are bounded by the transfer's largest fast
offset, 0.43 to 0.45 cycle, which every corner still took back, so they
may reach further. N = 24 stays below its 2.0 % stretch row at every
corner. Its slow side at ss held only at 0.85 of its bound, because at 0.95
the phase walked 0.157 ps a period with the last clkout edge before the
pulse 28.6 ps high.

The shorter pulse takes back 0.87 to 1.05 of a fast offset, but of a slow
offset under 0.21 cycle only 0.70 to 0.90 at tt and 0.67 to 0.78 at ss,
where it no longer sets the whole ring state before it ends. The trim steps 0.037 to 0.051 % a code
against the 0.05 % aimed at. The worst of the 64 seeds, 0.54 to 0.76 % off,
stays inside trim_b's reach, yet its trimmed spur on clkout's spectrum is
-22 to -34 dBc against the -35 dBc stretch row. Its cause was not
analysed here.

Earlier figures of this bench counted ring B on outp - outn and are
superseded (doc/notes/injection-clkout-count.rst).

Tracking
--------

``signoff sim signoff/talring.toml track --corner <corner>`` runs
``benches/track.py`` on the leaf cells bias, ring_source, ring_stage, vtoi,
pulsegen, track and buffer, with the injection bench's decks. Ring B runs
free at the band nearest 3.5, 5.0 and 6.0 GHz, found as in the injection
bench. It is then locked at N = 14, 20 and 24 against a reference 0.05 %
slow and 0.05 % fast against its measured frequency, with its own pulse
generator, track flop and buffer, for six reference periods on the PWL grid.
The first pulse meets ring B at any phase and each pulse takes back most of
the offset, so late is read half a reference period after the third,
fourth and fifth pulses, where ring B carries only its locked offset of
about 2 ps. A case is wrong when any of its three samples has the wrong
sign (late high means slow) or when clkout does not count exactly 2N over
the last two periods. track_errors is the count of wrong cases out of six,
against the project row of zero. The bench also prints ring B's outp fall
nearest the last rising edge of smp, against it. It takes about 6 CPU
minutes a corner.

.. list-table:: Track bench, late after pulses 3, 4 and 5, schematic, circuits of commit b187af0
   :header-rows: 1

   * - corner
     - N, band
     - ring B error
     - late
     - expected
     - fall after smp ps
     - result
   * - tt
     - 20, 8
     - +0.050 %
     - 0,0,0
     - 0
     - -9.4
     - pass
   * - tt
     - 20, 8
     - -0.050 %
     - 0,0,0
     - 1
     - -5.0
     - fail
   * - tt
     - 14, 1
     - +0.050 %
     - 0,0,0
     - 0
     - -18.2
     - pass
   * - tt
     - 14, 1
     - -0.050 %
     - 0,0,0
     - 1
     - -14.1
     - fail
   * - tt
     - 24, 14
     - +0.050 %
     - 0,0,0
     - 0
     - -4.4
     - pass
   * - tt
     - 24, 14
     - -0.050 %
     - 1,1,1
     - 1
     - 0.4
     - pass
   * - ss
     - 20, 10
     - +0.050 %
     - 0,0,0
     - 0
     - -10.2
     - pass
   * - ss
     - 20, 10
     - -0.050 %
     - 0,0,0
     - 1
     - -5.0
     - fail
   * - ss
     - 14, 1
     - +0.050 %
     - 0,0,0
     - 0
     - -28.7
     - pass
   * - ss
     - 14, 1
     - -0.050 %
     - 0,0,0
     - 1
     - -24.1
     - fail
   * - ss
     - 24, 18
     - +0.050 %
     - 1,1,1
     - 0
     - 0.7
     - fail
   * - ss
     - 24, 18
     - -0.050 %
     - 1,1,1
     - 1
     - 6.5
     - pass
   * - ff
     - 20, 6
     - +0.050 %
     - 0,0,0
     - 0
     - -1.7
     - pass
   * - ff
     - 20, 6
     - -0.050 %
     - 1,1,1
     - 1
     - 2.3
     - pass
   * - ff
     - 14, 0
     - +0.050 %
     - 0,0,0
     - 0
     - -4.2
     - pass
   * - ff
     - 14, 0
     - -0.050 %
     - 0,0,0
     - 1
     - -0.2
     - fail
   * - ff
     - 24, 12
     - +0.050 %
     - 1,1,1
     - 0
     - 0.3
     - fail
   * - ff
     - 24, 12
     - -0.050 %
     - 1,1,1
     - 1
     - 4.7
     - pass

track_errors is 2 at tt, 3 at ss and 2 at ff, against the project row of
zero, from ``signoff sim signoff/talring.toml track`` with the circuits of
commit b187af0, in 431, 320 and 371 CPU seconds. The row is listed as
pending with its analysis.

The flop decides within about half a picosecond of smp, so it reads the
sign right only where the lock-phase fall, the mean of a case's fast and
slow falls, lies within about 2 ps of smp. At ff the sample clock from the
nand puts it within that at N = 20, and 2.2 ps before and 2.5 ps after at
N = 14 and 24. At tt and ss the pulse ends earlier against ring B's period,
because the timing node's swing follows vdd while the ring period follows
vring, and the fall comes before smp (doc/notes/track-sign-corners.rst).
The loop bench's ten transistor cycles and the model's tracking loop use
the same flop, so a tracking loop on this flop would settle with ring B
off by the skew over T_ref, 0.025 % a picosecond, or run to the end of
trim_b where both samples read the same sign.

The track flop's vernier decks (``make bench BLOCK=track``) give its
aperture on stand-in edges. They were last run at commit bcc1322, before
the taper, and are not repeated here (doc/notes/track-aperture.rst).

Figures for the loop bench and the model
----------------------------------------

The model takes inj_shift, trimb_step and ringb_ratio from its own block
runs, and the loop bench presets trim_b at the code that the model's
tracking loop reaches. inj_shift_pct is counted from 1.5 periods after
each pulse, so that ring B's restart belongs to the pulse's phase step.
With the shorter pulse the share of a small slow offset that one pulse
takes back fell to 0.70 at tt and 0.67 at ss (0.90 to 0.95 before), which
the model's small-offset share should follow. The model, loop and buffer
benches were not rerun with the pulse generator of commit b187af0.

Block runs
----------

The pulsegen block bench (``make bench BLOCK=pulsegen``) ran at tt, ss and
ff at commit 2930f15, with the taper and the ring started at outn 0.3 V.
Its criteria are still those of the first cut's timed pulse end, a width of
0.3 to 0.5 of the period and edges under 15 ps at the injection gate.

.. list-table:: pulsegen block bench, schematic, commit 2930f15
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - width over ring period, bands 0, near 5 GHz and 31
     - 0.3 to 0.5
     - 0.298 to 0.340
     - 0.269 to 0.323
     - 0.343 to 0.358
   * - edge at the injection gate, 10 to 90 %, largest (ps)
     - under 15
     - 15.1
     - 16.4
     - 12.3
   * - failures, with the gating run
     - 0
     - 1
     - 3
     - 0

Before the taper, at commit 2d5a2a2, the edges were 29.6 to 33.9 ps at tt
and 34.9 to 41.0 ps at ss. The shorter pulse misses the width criterion at
band 0 and, at ss, at every band, and the edges miss 15 ps by up to 1.4 ps
at tt and ss (pulsegen_edges). The injection bench's lock range on clkout
holds with this pulse at every corner and crossing.

Crossings
---------

The injection path ran once at each of the four crossings, outside CI,
through ``make crossings`` (``benches/crossings.py``), on the circuits of
commit 3cfa287, and every figure comes from the schematic. Its injection
bench is the command bench ``crossing_injection`` of
``benches/crossings.toml``, which uses the Bench class of
``benches/injection.py`` at N = 20 alone: the free runs that choose the
band, the single-pulse transfer, the 64 buffer seeds on ring B's outputs,
then ring B locked with its free-running frequency 2.0 % above and 2.0 %
below N times the reference, with the nominal buffer, and 2.0 % below
again with the buffer seed of the shortest high time. A run holds where
clkout counts exactly 160 edges over the eight reference periods and its
phase walks under 0.1 ps a period over the last four.

.. list-table:: Injection at N = 20 at the crossings, schematic, circuits of commit 3cfa287
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
     - ss_cold_rc
     - ff_hot_rc
   * - band, ring B free-running (GHz)
     - 11, 5.117
     - 6, 5.001
     - 9, 5.119
     - 8, 5.059
   * - pulse, share of ring B's period
     - 0.299
     - 0.310
     - 0.298
     - 0.312
   * - transfer's largest correction over N, fast and slow (%)
     - 2.235, 2.259
     - 2.269, 2.282
     - 2.238, 2.262
     - 2.266, 2.280
   * - buffer seeds' duty on ring B's outputs (%), worst seed
     - 49.12 to 51.27, 23
     - 48.82 to 51.80, 23
     - 49.12 to 51.27, 23
     - 48.83 to 51.80, 23
   * - +2.0 %, nominal buffer: count, walk (ps), high and low (ps)
     - 160, 0.000, 98.2 and 97.0
     - 160, 0.000, 100.9 and 99.0
     - 160, 0.000, 98.2 and 96.9
     - 160, 0.000, 99.8 and 97.8
   * - -2.0 %, nominal buffer
     - 160, 0.007, 42.2 and 66.9
     - 160, 0.002, 38.7 and 74.2
     - 160, 0.002, 42.9 and 66.6
     - 160, 0.001, 37.5 and 73.6
   * - -2.0 %, buffer seed 23
     - 160, 0.002, 40.0 and 69.8
     - 160, 0.003, 35.5 and 78.3
     - 160, 0.004, 40.7 and 69.4
     - 160, 0.001, 34.5 and 77.6
   * - held, all three runs
     - yes
     - yes
     - yes
     - yes
   * - cpu_s
     - 430
     - 553
     - 566
     - 467

Ring B holds 2.0 % on both sides at every crossing, with the worst-duty
buffer on the slow side, so the lock range at N = 20 is at least the
specification's 2.0 % there. The slow side's narrowest high time on clkout
is 34.5 to 42.9 ps, and each of those edges swings fully. The locked run
with seed 23 at ss_cold was read from its raw file. The pulse cuts outp's
high short before each forced fall, and clkout still passes it as a
full-swing edge.

The track bench (``signoff sim signoff/talring.toml track``) ran at the
same four crossings.

.. list-table:: Track bench at the crossings, schematic, circuits of commit 3cfa287
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot
     - ss_cold_rc
     - ff_hot_rc
   * - track_errors
     - 0
     - 2
     - 2
     - 2
     - 2
   * - cases read wrong
     -
     - N = 20 and 14 slow read fast
     - N = 20 and 14 slow read fast
     - N = 20 and 14 slow read fast
     - N = 20 and 14 slow read fast
   * - ring B's fall after smp at N = 20, fast and slow (ps)
     -
     - -11.0, -6.0
     - -8.1, -3.7
     - -11.4, -6.5
     - -7.4, -3.0
   * - at N = 24, fast and slow (ps)
     -
     - -3.6, +2.1
     - -2.2, +2.4
     - -3.3, +2.3
     - -1.9, +2.9
   * - cpu_s
     -
     - 466
     - 577
     - 524
     - 451

track_errors misses at every crossing as at tt, with the same two cases.
In every case the flop reads slow only where ring B's fall comes after
smp, which at N = 20 and 14 it does not even 0.05 % slow. The cause is
the one of track_errors (doc/notes/track-sign-corners.rst), and the
crossings add no new case.

The pulsegen block bench (``benches/blocks/run_block.py pulsegen``) ran
at the four crossings. At ss_cold and ss_cold_rc its band 0 deck first
stopped in its operating point, because the deck started outn at the full
supply while the ring runs from vring (doc/notes/crossings-pulsegen-start.rst).
With outn started at 0.3 V (commit 2930f15) the bench ran whole at both.

.. list-table:: pulsegen block bench at the crossings, schematic, circuits of commit 3cfa287 (ss crossings rerun at 2930f15)
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot
     - ss_cold_rc
     - ff_hot_rc
   * - width over ring period, bands 0, near 5 GHz and 31
     - 0.3 to 0.5
     - 0.277 to 0.337
     - 0.309 to 0.340
     - 0.278 to 0.339
     - 0.310 to 0.334
   * - edge at the injection gate, 10 to 90 %, largest (ps)
     - under 15
     - 16.5
     - 14.0
     - 16.5
     - 13.1
   * - failures, with the gating run
     - 0
     - 3
     - 0
     - 2
     - 0

At the ss crossings the injection bench's single-pulse transfer gives the
pulse as 0.299 and 0.298 of ring B's period at N = 20, under the 0.3 of the
pulsegen bench's criterion, which dates from the first cut's timed pulse
end (pulsegen_edges).

Not run
-------

The runs with doubled wire loads were not run on the injection path, and
at the crossings only N = 20 was run, without the seeded pairs and the
trimmed spur. The edges of inj at ss were not measured with the taper.
The seeded pairs run without the pulse generator, so its mismatch and the
flop's are in the trimmed spur run only, and the flop's offset under
mismatch was not measured; the input pair alone gives about 12 mV one
sigma, which on ring B's slow outp fall is several picoseconds of sampling
instant. The trimmed spur was run on the single worst seed of the 64 only.
The fast sides at N = 20 and 24 held at the largest offset that the
transfer holds, 0.43 to 0.44 cycle, and no larger offset was run, so they
may reach further.
