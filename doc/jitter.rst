Jitter at the slow corner
=========================

The specification holds the integrated jitter of clkout from 100 kHz to
100 MHz at 5 GHz, injection on, to 4.0 ps rms at ss, with a stretch of 3.0 ps
(rows jitter and jitter_stretch). In lock ring B runs free between pulses,
and each pulse takes back a share β of its phase error. Ring B's own noise is
therefore high-passed by the pulses, while the timing of the pulses, which
carries the reference and the pulse generator's own noise, is copied onto
ring B. The control path (filter resistor, pump, vtoi and the bias lines) moves
both rings alike, so the replica loop takes it back inside its bandwidth and
the pulses take back what is left. The buffer adds its edge noise after all
of this.

ngspice's devices are silent in transient, so a noiseless run shows no
random jitter. Every figure here is an estimate from sensitivities measured
in transient and device noise from .noise at bias points, by the impulse
sensitivity (ISF) method of Hajimiri. No figure of random jitter is taken
from a transient run.

All figures below come from the jitter bench at ss, commit b0a5e0e
(``signoff sim signoff/talring.toml jitter --corner ss``). The bench at
commit 016e770, with ring B at the model search's trim_b of +2 and the
sample clock from ref, gave 1.193 ps in all (control path 1.049, pulse
generator 0.430, ring B 0.280, reference 0.244, buffer 0.038 ps). At commit
36c0fb5, with the 9.6 kohm filter and the pump at the model's trim of 4, it
gave 1.198 ps (control path 1.053, pulse generator 0.430, ring B 0.280,
reference 0.245, buffer 0.038 ps), which ``doc/jitter_ss.txt`` records. The sensitivities
and the device noise come from the schematic with the wire loads of the
netlist conventions, and the replica loop's transfer from the model's
parameters at ss. Only ss was run, as the
specification states jitter at ss alone. The run's figures are recorded in
``doc/jitter_ss.txt``, which ``make budget`` reads.

Estimate
--------

.. list-table:: Jitter at ss, 100 kHz to 100 MHz, estimate from ISF and .noise, jitter bench at commit b0a5e0e
   :header-rows: 1

   * - Source
     - Plan, ps rms
     - Estimate, ps rms
     - Share of the variance
   * - ring B between pulses (its own stage and source devices)
     - 2.0
     - 0.29
     - 5.6 %
   * - control path (bias, vtoi, filter R, pump, ring A through the loop)
     - 1.5
     - 1.07
     - 78.3 %
   * - pulse generator (the chain that times the end of inj)
     - not budgeted
     - 0.42
     - 12.1 %
   * - buffer
     - 0.5
     - 0.04
     - 0.1 %
   * - reference at -150 dBc/Hz, times N
     - 1.0
     - 0.24
     - 3.9 %
   * - total, root sum of squares
     - 2.7
     - 1.21
     -

The estimate meets the 4.0 ps row and its 3.0 ps stretch. The share that one
pulse takes back is β = 0.841 at offsets within 0.12 cycle, from this bench's
single-pulse run. trim_b is held once the search has found it, so it adds
no wander, and what it leaves is given apart (see Held trim).

.. list-table:: Each source, ps rms in the band, estimate, jitter bench at commit b0a5e0e
   :header-rows: 1

   * - Source
     - ps rms
     - Source
     - ps rms
   * - control, bias block on pbias
     - 1.058
     - pulse generator, timing node
     - 0.397
   * - reference
     - 0.240
     - ring B, latch nMOS
     - 0.144
   * - ring B, inverter pMOS
     - 0.121
     - ring B, latch pMOS
     - 0.118
   * - ring B, inverter nMOS
     - 0.107
     - ring B, coarse legs
     - 0.103
   * - control, vtoi
     - 0.102
     - control, filter R
     - 0.099
   * - pulse generator, sb
     - 0.099
     - control, ring A through the loop
     - 0.097
   * - ring B, offset legs
     - 0.084
     - pulse generator, ss
     - 0.064
   * - pulse generator, nand
     - 0.057
     - ring B, fine leg
     - 0.054
   * - pulse generator, first taper stage
     - 0.042
     - buffer
     - 0.038
   * - control, pump
     - 0.029
     - pulse generator, second taper stage
     - 0.018
   * - pulse generator, driver
     - 0.015
     - ring B, trim
     - 0.011
   * - ring B, injection switches (off)
     - 0.007
     -
     -

.. list-table:: Phase noise, estimate, jitter bench at commit b0a5e0e
   :header-rows: 1

   * - Figure
     - 1 MHz
     - 10 MHz
   * - ring B's own devices, free-running, dBc/Hz
     - -87.7
     - -107.8
   * - clkout in lock, every source, dBc/Hz
     - -113.7
     - -108.8

.. image:: img/jitter_phase_noise.png

The plot is drawn by ``benches/plot_jitter.py`` from the same run. Ring B's
own noise falls by about 35 dB at 1 MHz when the pulses are on. The control
path peaks near 10 MHz, above the replica loop's 4.89 MHz crossover, where
the loop no longer takes it back and the pulses take back only part of it.
The reference sits at -124 dBc/Hz, -150 dBc/Hz raised by 20 log 20.

For comparison, "1.2-17.6 GHz Ring-VCO-Based PLL with Injection Locking in
65 nm CMOS" (section 3, Fabrication Results) reports a 16 dB reduction with
injection and -94 dBc/Hz at 1 MHz from 7.2 GHz, measured on silicon.

Largest source
--------------

The bias block's noise gives 1.06 of the 1.21 ps. pbias holds the gates of
every ring source leg, which carry about 0.8 mA into each ring, so the bias
block's noise reaches both rings' currents multiplied by the mirror ratio.
In the control run at 10 MHz it is white noise, not flicker. The largest
parts come from the weak-inversion input diode Nri (24 % of the density into
vring), the pbias mirror input Nrp1 (17 %), the local diode Nln1 (15 %), the
fixed-share leg Nrf2 (12 %) and the pbias diode Nbp1, the mirror Nrp2 and the
PTAT resistor Rpt2 (7 % each). The loop removes this noise below its
bandwidth and the pulses remove it above only in part, which leaves the hump
near 10 MHz. The row is met, so no attempt is listed, but the cuts are
known. The gate load on pbias already filters it: with ring A's source
added to the control run beside ring B's, as in the top, the bias share fell
from 1.20 ps (commit d3a3d57) to 1.02 ps. A capacitor from pbias to vdd at
the ring sources, large enough to put the pole of the bias block's output
resistance below about 1 MHz, would remove most of it. A larger share of
the ring current in the bias block lowers the mirror ratio. A stronger
correction per pulse lowers every free-running source by ((1 - β)/β + 1/2)^2
at low offsets. This estimate uses the tapered pulse driver of commit
b0a5e0e. On the earlier driver, with inj edges of 30 to 41 ps, the same
bench gave 1.187 ps with the pulse generator at 0.46 ps (commit 90771be).

Method
------

.. list-table:: Runs of the jitter bench at ss
   :header-rows: 1

   * - Run
     - Deck
     - Gives
   * - kicks
     - ring B free-running with its bias, vtoi, track flop, buffer and 5 fF at clkout, band 10, vctrl 0.3251 V,
       trim_b +1,
       40 kicks of 0.5 fC at outp and 10 of 2 fC at vring, trap at 1 ps (200 steps a cycle)
     - ISF at outp and vring, period, bias points
   * - kicks at twice the charge
     - the same with every kick doubled
     - linearity of the kicks
   * - single pulses
     - ring B with the pulse generator, one pulse at an unknown phase, then pulses at ±0.03, ±0.06 and ±0.10
       cycle from the lock phase, four periods apart
     - β and the pulse generator's bias instants
   * - stage noise, 24 runs
     - stage 1 with inp, inn, outp, outn and vring held at one of 24 instants of the cycle, default solver
     - each device's thermal and flicker noise into outp
   * - source noise, 25 runs
     - ring B's source with pbias, pfine and vring held at each instant and at the cycle's mean
     - each device's noise into vring
   * - control noise
     - bias, vtoi and both rings' sources, each vring held, vctrl as the input
     - bias and vtoi noise into vring, gain from vctrl
   * - pump noise
     - the pump with both legs steered into vctrl, at the model's pump trim
     - the pump's noise while the detector resets
   * - pulse generator noise, 7 runs
     - each node from the timing node to inj held at its own crossing at the pulse end
     - each node's noise current and charging current
   * - buffer noise, 3 runs
     - oa, ya and clkout held at their own crossings before a rising edge of clkout
     - each node's noise current and charging current

The band is the one whose mid frequency in ``model/params/ss.txt`` is
nearest 5 GHz (band 10), and vctrl is the model's lock point there (0.3251 V,
talring.system.model_lock). Pump trim 4 and trim_b +2 are the model bench's
controller outcome at ss (doc/model_bench.rst). Ring B then runs free at
5.0017 GHz.

**ISF.** Each kick is a 2 ps triangle of current into the node. The bench
reads clkout's rising edges (talring.clkout.edges) and fits them as a smooth
drift plus one step for each kick, leaving out the edges within 1.5 periods
of a kick (talring.jitter.kick_steps). The drift is a polynomial of order 8
in the edge count, because ring B's bias nodes still settle over the run
(doc/notes/jitter-kick-drift.rst). The step over the charge is the timing
sensitivity h in s/C, and 2π f0 h is Γ/q_max. Kicks of twice the charge
move the ISF's rms and dc terms by 2.2 % of its rms, and the bench fails
above 10 %. The vring sensitivity checks itself against the model: its dc
term times the gain from vctrl to ring B's current gives 1.93 GHz/V against
the model's 2.01 GHz/V.

.. image:: img/jitter_isf.png

**Ring B's own devices.** The 24 bias points are spread over one settled
cycle of the kicked run, before its first kick. At each, .noise gives every
device's current density into outp or vring with the other terminals held
(ngspice's per-device noise, its flicker term apart). A device's white noise
counts through the mean over the cycle of h^2 S, and its flicker through the
square of the mean of h sqrt(S), which is Hajimiri's effective dc term for
noise whose level follows the bias. A pMOS stack's current goes from vring
into outp, so it counts with h_outp - h_vring, and an nMOS stack's with
h_outp. Stage 1's outp side stands for the outn side and for stages 2 and 3,
which run the same waveforms shifted in time, so it counts six times. The
one-sided phase density is S_φ = (2π f0)^2 S_τ with S_τ = (mean h^2 S +
(mean h sqrt S)^2) / (2π f)^2.

**Injection.** A pulse takes back β of the error, so the correction is
C(z) = β / (1 - (1 - β) z^-1), held for a reference period. The error left
is (1 - C H0) of ring B's free-running phase, with H0 the hold over one
period. Taken just ahead of each pulse this is the discrete high-pass
(1 - z^-1) / (1 - (1 - β) z^-1). Averaged over the period, as the ring's
edges see it, it is lower at low offsets by ((1 - β)/β + 1/2) against 1/β.
The free-running density at f ± m fref, m up to N/2, folds into f through
|C H0|^2 (talring.jitter.locked). For a full reset of a random walk this
gives 2c (1 - sin(2π f T)/(2π f T)) / f^2, which the unit tests hold.

**Control path.** The loop takes its parameters from ``model/params/ss.txt``
and the pump trim of 4 that the model bench's controller reaches at ss
(Kv 2.01 GHz/V, Icp = 8 units, 34.2 uA, R = 11.52 kΩ, C1 = 19.2 pF,
C2 = 0.864 pF, pfine pole 926 MHz), which gives a crossover of 5.74 MHz at commit 36c0fb5 (the
model bench prints 5.79 MHz with its own Kv at the lock point). Bias and vtoi noise move
both rings' currents alike, so their phase through vring's dc sensitivity is
high-passed by 1/(1 + G). The pump's noise reaches vctrl only during the
detector's reset pulse, 45 ps at ss (doc/pump.rst), so its white density is
weighted by that duty and its flicker by the duty squared. R's 4kTR is in
series with C1. Ring A's own noise, which the loop corrects through vctrl, is
copied onto ring B with G/(1 + G). Each then passes the pulses' high-pass.

**Pulse generator and buffer.** A node that a current I charges for a time t
before it crosses has a timing variance of S t / (2 I^2) from white noise,
independent from edge to edge, and a slow shift of t/I per A of flicker
(talring.jitter.edge_timing). The timing node's t is its ramp from the rise
of rd, 27.3 ps, at 82 uA. Every other node's t is half its swing over its
slew. The pulse end's timing reaches ring B through C H0, as the reference
does. The reference's own phase also reaches ring B through the replica
loop, so its path is C H0 + (1 - C H0) G/(1 + G). The buffer's edges come
at 5 GHz and add directly.

Held trim
---------

Between pulses ring B drifts by ε T_ref, and a pulse leaves (1 - β) of the
error, so ring B's mean timing over a period sits ε T_ref ((1 - β)/β + 1/2)
from the pulse. The search ends within half a code of its threshold and
LOCKED holds trim_b, so this offset is static and repeats at every
reference period. It is not random jitter and is not in the total. It is
the offset that the reference spur carries, and the loop bench measures
that spur on clkout. The bench prints it for half a code at the model's
step at ss (held_trim_ps). Before the gated search, the tracking loop
toggled trim_b by one code every 64 reference cycles, and that square wave
gave a wander of 0.50 ps rms in the band.

Not in the estimate
-------------------

The detector's and the dividers' own noise, supply and substrate noise, and
mismatch are left out (nominal devices only). The bias noise that reaches
the pulse generator's replica legs is correlated with the bias noise in the
rings and is counted as if it were not. The pulse generator's reference
buffer and enable latch, and the injection switches during the pulse, are not
counted. tt and ff were not run: there the bench reads the cells with one
operating point and prints no jitter, because the specification states
jitter at ss.

Bench cost
----------

The bench took 258 CPU seconds at ss (cpu_s) at commit b0a5e0e, 4.3 minutes,
of which the two kicked transients take most. The same decks took 393 s
beside other runs, with the same figures. At tt and ff it takes under a second
(0.37 s at tt at commit 90771be). It adds about 4 to 6 CPU minutes to a
whole run.

make budget
-----------

``make budget`` prints the plan's budget by source beside the figures of
``doc/jitter_ss.txt`` and the total against 4.0 and 3.0 ps, in under a
second, from committed code (talring.jitter.budget). The file is a copy of
the bench's ``jitter_figures.txt``, and its first line names the run and the
commit. After a change to the circuits, rerun the bench at ss and copy the
file again.
