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
smp near the instant where ring B's edge would cross if ring B ran at
exactly N times the reference. A high sample means ring B came late, so ring
B is slow. The controller reads it after a gap in the pulses, which lets
ring B's edge drift far enough to outgrow the skew of that instant (see
Track flop and Tracking).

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

The sample clock smp has its own nand of ref and ss, followed by a 5/4-fin
inverter. It rises two gate delays after ref, ahead of rb and rd, and falls
with ss at the end of the timing ramp. Its nand carries no enable, so the
track flop samples ring B at every reference edge, whether the pulse is on,
off or skipped. Taking it from ref rather than rd moved it 12.1 ps earlier at
tt (11.6 against 23.6 ps after ref on the gating deck), which centres the
skew to ring B's lock-phase fall over the corners and ratios (see Tracking).
It also keeps smp clear of rd, whose edge moves by 0.75 ps when the enable
turns the pulse nand's stack on or off. A 2/4-fin gate load on rd stands in
for the nand that smp had there, and the pulse keeps its width (52.9 against
53.0 ps at tt). inj now rises 37.4 ps after ref against 36.9 ps, because ref
carries the sample clock's nand. The injection bench at ss with this
generator (commit 2b03663) gives injection_range 2.127 % against 2.119 % at
commit b187af0, injection_range_n24 1.601 % against 1.598 % and
ref_spur_mismatch -24.65 dBc against -24.66 dBc. injection_range_n14 reads
3.068 % against 2.830 %, 0.95 of a transfer bound of 3.23 %, and its least
share taken back (transfer_fraction_n14) 0.633 against -1.255. The cause of
that move at N = 14 was not traced. The bench's lock_fall_after_smp at N =
20, 14 and 24 went from -12.8, -26.0 and -7.6 ps to +5.2, -8.3 and +10.5 ps.

inj_en and skip pass through a latch that is open while ref is low. Its input
is inj_en and not skip, through a 1-fin inverter on skip. The enable can
therefore only change while no pulse is running, and a pulse is either whole
or absent. A change of inj_en or skip just after a reference edge, as the
controller makes it, acts on the next edge. While the reference is stopped
low, the latch follows its input, so the watchdog's clear holds off the
returning edge. While it is stopped high, the latch opens on the first
falling edge, before the next pulse. skip held high for M - 1 reference edges
after a pulse withholds their pulses while smp keeps sampling, and the sample
at the M-th edge, taken before that edge's pulse acts, is the gap's reading.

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
     - drives the taper
   * - skip inverter, latch devices on skipb
     - 1 fin; 1-fin pMOS beside inj_en's, 2-fin nMOS in series with it
     - skip is static across a pulse, and en's edge keeps its timing
   * - taper
     - 8/6, 24/16 and 64/40 fins (pMOS/nMOS)
     - 10 to 16 ps edges into the 768 fins of switch gate
   * - sample clock
     - nand of 2 and 4 fins on ref and ss, inverter of 5/4 fins
     - rises two gate delays after ref, into the 20-fin flop tail
   * - load on rd
     - gates of 2 and 4 fins
     - the sample clock's former load, so that the pulse keeps its timing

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

The sampling instant matters far more than the flop's resolution. In lock,
ring B's edge moves against the pulse by only ε T_ref a reference period,
2 ps at ε = 0.05 %, so the flop reads ring B's offset after a gap instead.
With skip high for M - 1 reference edges, ring B runs free and its fall
drifts by M ε T_ref before the sample at the M-th edge, 32 ps at ε = 0.05 %
and M = 16. A skew s from ring B's lock-phase fall to smp, plus the flop's
own offset o, moves the point where the reading flips to ε = (s + o) /
(M T_ref), and a fast ring B reads slow once its drift passes T/2 - s. The
plan holds |s + o| under 19 ps at N = 14, 20 and 24 at every corner. The
lock-phase fall sits W + d - T/2 after the start of the pulse, so a sample
clock timed from the reference edge sees every change of the width and of
ring B's period as skew (doc/notes/track-gap-skew.rst).

Interface
---------

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Load or drive
   * - pulsegen ref
     - a 2-fin inverter, two 1-fin latch gates and the sample clock's nand
       (2 and 4 fins); 0.27 to 0.36 fF before the nand, not measured since
   * - pulsegen inj_en
     - two 1-fin gates, latched while ref is high
   * - pulsegen skip
     - a 1-fin inverter, latched with inj_en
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

inj_en and skip must be stable from about 20 ps before a rising reference
edge until the edge. A change made after the edge, as the controller makes
it, acts on the next edge. late settles within 60 ps of the rising edge of
smp and holds until the next sample, one reference period later whether or
not a pulse follows, so the controller can take it on the next reference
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
   free-running outputs at N = 20 into 5 fF each, copied by sources that
   keep only the corners that hold ring B's outputs within 0.5 mV. The seed
   with the lowest duty, the shortest high time, drops a narrow high edge
   first. In the nominal slow decks at N = 20, the ratio of the
   specification's rows, that buffer also counts on a copy of ring B's
   outputs beside clkout's own buffer, and the printed slow side is the
   smaller of the two (doc/notes/injection-worst-buffer-copy.rst).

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
pulsegen, track and buffer, with the injection bench's decks. Ring B carries
its own bias, vtoi, pulse generator, track flop and buffer, and the
generator's skip comes through a kit inverter like ref and inj_en. The bench
finds the bands nearest 3.5, 5.0 and 6.0 GHz as the injection bench does.

Free runs
   At each band ring B runs with its pulses off and ref running at 250 MHz,
   as in a gap, for 12.6 ns. Its frequency over the last two reference
   periods is the reference of the sign, because a gap reads ring B's
   free-running offset. The run takes the gap runs' 3 ps step, and where its
   step collapses it is rerun at 2 ps and the gap runs of that ratio take
   2 ps too, since the simulated period moves by about 0.035 % a picosecond
   of step (doc/notes/track-gap-reference.rst).

Gap runs
   Each ratio runs ring B locked 0.05 % fast and 0.05 % slow against that
   frequency over N(1 + ε) for four pulses, on the PWL grid. The first pulse
   meets ring B at any phase and each takes back most of the offset. skip
   then rises 0.3 ns after the fourth pulse and falls 0.3 ns after the
   (M - 1)-th edge after it, so that M - 1 pulses are withheld, with M = 16
   at every ratio, the gap of the search's last stage. late is read 0.4 ns
   after the M-th edge. The table below was run with M = 32 at N = 14 and 20
   before the last stage moved to 16; at M = 16 the bench gave track_errors
   = 0 at tt, ss and ff with the same skews to within 0.5 ps and drifts of
   31.6 to 33.8 ps (signoff sim track at commit 8ae65d6's bench and
   circuits, cpu_s 1068 / 900 / 1088).

Skew and offset
   smp samples ring B at every edge of the gap, at drifts of 1 to M - 1
   times ε T_ref. At each of those samples the bench takes smp's rise at
   vdd/2 less outp's nearest fall through its mid swing, and the skew s is
   that time less k ε T_ref at the k-th sample, with ε counted on clkout in
   the gap itself, averaged over the samples. The flop's offset o is minus
   the mid point between the largest of those times that read late and the
   least that read early, over both runs of a ratio, so it holds the flop's
   threshold against outp's mid swing and its decision time.

A case is wrong when its reading has the wrong sign (late high means slow),
when clkout does not count exactly 2N over the last two locked periods, or
when its s plus its ratio's o reaches 19 ps in size or o cannot be
bracketed. track_errors is the count of wrong cases of six. The bench prints
each case's drift over the gap (M ε T_ref), ε in the gap, s, s + o, the
reach T/2 - |s| and the steps, then s, o and s + o for each ratio, and
cpu_s.

.. list-table:: Track bench, reading after the last stage's gap, schematic, circuits of commit 2b03663, bench of commit e4dad67
   :header-rows: 1

   * - corner
     - N, band
     - M
     - drift ps, +0.05 / -0.05 %
     - readings, fast / slow
     - s ps
     - o ps
     - s + o ps
     - reach ps
     - track_errors
     - cpu_s
   * - tt
     - 20, 8
     - 32
     - +64.0 / -63.9
     - 0 / 1
     - -3.4
     - -1.4
     - -4.9
     - 96.3
     - 0
     - 1636
   * - tt
     - 14, 1
     - 32
     - +65.1 / -65.0
     - 0 / 1
     - +3.7
     - +1.2
     - +4.9
     - 141.1
     -
     -
   * - tt
     - 24, 14
     - 16
     - +31.5 / -31.5
     - 0 / 1
     - -6.7
     - -0.4
     - -7.1
     - 75.3
     -
     -
   * - ss
     - 20, 10
     - 32
     - +63.9 / -63.8
     - 0 / 1
     - -3.7
     - -1.3
     - -5.0
     - 95.9
     - 0
     - 1476
   * - ss
     - 14, 1
     - 32
     - +67.6 / -67.5
     - 0 / 1
     - +9.5
     - +2.5
     - +12.1
     - 140.9
     -
     -
   * - ss
     - 24, 18
     - 16
     - +31.6 / -31.6
     - 0 / 1
     - -9.0
     - -2.2
     - -11.2
     - 73.0
     -
     -
   * - ff
     - 20, 6
     - 32
     - +65.0 / -65.0
     - 0 / 1
     - -8.9
     - +0.0
     - -8.9
     - 92.4
     - 0
     - 1713
   * - ff
     - 14, 0
     - 32
     - +66.0 / -65.9
     - 0 / 1
     - -8.2
     - +1.2
     - -7.0
     - 138.5
     -
     -
   * - ff
     - 24, 12
     - 16
     - +31.2 / -31.1
     - 0 / 1
     - -10.0
     - +1.0
     - -8.9
     - 71.2
     -
     -

Every case reads the right sign with an exact count, so track_errors is 0
at tt, ss and ff, and |s + o| is at most 12.1 ps (ss, N = 14) against the
plan's 19 ps. s moves by 18.5 ps over the ratios at ss, 10.4 ps at tt and
1.8 ps at ff, because smp follows the reference edge while ring B's
lock-phase fall follows W + d - T/2. The readings' margin, the drift less
|s + o|, is at least 20.4 ps (ss, N = 24), and the reach, at least 71.2 ps,
lies above the drift of 31 to 68 ps at every ratio. The reach column is the
smaller of the two cases'. At N = 14 the free runs at tt and ff were rerun
at 2 ps, so their gap runs ran at 2 ps too. The bench takes about six times
the CPU minutes of its form before the gap (doc/notes/track-gap-cost.rst).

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

The gating deck (``benches/blocks/pulsegen_gate.sp``, run alone by
``make bench BLOCK=pulsegen_gate``) drives the generator at band 16 with
inj_en and skip moved after, before, at and between reference edges and
while the reference is stopped, and runs a second time with skip held low.
A pulse must be whole (one pulse, at least 0.9 vdd, within 5 % of the median
width) or absent as each edge expects, no excursion may be a runt, every
edge from 69 ns must pulse once in the run with skip low, and no smp edge
may move by 0.5 ps or more against that run. skip
raised inside the pulse at 73 ns leaves that pulse whole, and the pulses at
77, 85, 93, 97, 101 and 109 ns are held off while smp keeps running. skip
released 20 ps before the edge at 89 ns held that pulse off at every corner,
and inj_en raised 20 ps before the edge at 61 ns gave a whole pulse at ff,
0.8 ps narrower than the median, and none at tt and ss. The largest smp
shift is at that edge at 89 ns, where skip moves 20 ps before ref.

.. list-table:: pulsegen gating deck, schematic, circuits of commit 2b03663, bench of commit e5e1f71
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - pulses wrong, cut or runt, of 23 edges
     - 0
     - 0
     - 0
     - 0
   * - pulse width, band 16 (ps)
     -
     - 52.9
     - 54.1 to 54.2
     - 53.2 to 54.0
   * - largest smp shift against skip low (ps)
     - under 0.5
     - 0.186
     - 0.168
     - 0.093
   * - gate_failures
     - 0
     - 0
     - 0
     - 0
   * - ngspice CPU s, two runs
     -
     - 516
     - 288
     - 283

The check that the run with skip low pulses at every edge from 69 ns came
after these runs, and their stored results pulse once at each of those
edges at tt, ss and ff.

With smp still taken from rd (commit 204120b) every smp edge whose pulse
skip held off came 0.73 to 0.75 ps early at tt, because rd's edge moved with
the pulse nand's stack, and the gating deck failed on it.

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
same four crossings, in its form before the gap, with six locked pulses and
the sample clock from rd.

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
