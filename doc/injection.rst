Injection pulse and track flop
==============================

The pulse generator turns each rising reference edge into a pulse on inj,
which drives the injection nMOS on outp of ring B's first stage. The pulse
width is set by a delay that runs on a scaled copy of the ring current, so it
follows the ring period across bands, fine current and corners. The track flop
samples ring B's outp at the rising edge of each pulse. A high sample means
that outp was still high when the pulse came, so the pulse pulled ring B
forward and ring B is slow.

Pulse generator
---------------

ref is buffered by two inverters into rd. The pulse is the nand of rd, a
delayed and inverted copy of rd, and the latched enable, followed by a
driver of 16 and 12 fins. The width is the time from the rise of rd to the
fall of the delayed copy.

The delay is a starved stage. A timing node with a 144-fin nMOS gate is
precharged while ref is low and is discharged from the rise of rd by an nMOS
mirror. The mirror carries twice the current of a local diode (nrep), and the
diode takes the sum of seven pMOS legs that copy the ring_source legs. Each
leg is a stack of four devices with a tenth of the fins of the matching
ring_source leg, so the replica carries about a twentieth of the ring current.
The offset leg sits on pbias, the coarse legs on gates that are switched
between pbias and vdd by the coarse bits exactly as in ring_source, and the
fine leg on pfine. The legs run continuously. A mirror switched at each edge
would kick pbias, and with it both rings, once a reference period.

The starved delay scales as the inverse of the ring current, while the ring
period grows more slowly than that, because vring rises with the current. Four
inverters behind the timing node and the nand add a fixed part of about 40 ps
at tt. Its share grows toward band 31 and keeps the ratio of width to period
within the range below at every corner and band.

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
     - nMOS gate, 8 fins by 18
     - width near 0.4 of the ring period
   * - fixed delay
     - inverters of 2, 2, 1 and 1 fins
     - flattens the ratio over the bands
   * - nand, driver
     - 4 and 12 fins, 24 and 16 fins
     - edges under 15 ps into the injection gate and the track clock

Track flop
----------

outp swings only from vss to vring, 0.30 to 0.43 V over the bands, so the flop
starts with a sense amplifier rather than a CMOS input. The amplifier is
clocked by inj alone through a 20-fin nMOS tail, so no clock inverter delays
the decision. While inj is low its two pMOS inputs hold both outputs at vdd,
which needs no reset device and draws no current. When inj rises the tail
pulls both outputs down through a cross-coupled latch, and the side whose
input carries less current falls first. One input has its gate on outp and
7 fins, the other has its gate on vss and 5 fins, which puts the threshold
at 0.15 V at ss, 0.16 V at tt and 0.19 V at ff, near mid swing. A nand latch
holds the decision after inj falls, and an inverter drives late.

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
     - decision within a few ps of the inj edge
   * - nand latch, output
     - 1 and 2 fins, 2 fins
     - holds the sample for the whole reference period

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
     - 24 and 16-fin driver
   * - track inj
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
the next edge. late settles within 60 ps of the rising edge of inj and holds
until the next pulse, so the controller can take it on the next reference
edge.

Measured figures
----------------

The figures come from ``make bench BLOCK=pulsegen CORNER=<corner>`` and
``make bench BLOCK=track CORNER=<corner>``, which run
``benches/blocks/injection.py`` through ``benches/blocks/run_block.py``. All
are schematic figures with the wire loads of the netlist conventions and
without mismatch.

The pulsegen deck (``benches/blocks/pulsegen.sp``) runs bias, vtoi, ring B
with its trim at mid-scale, the pulsegen and the track flop, with vctrl at
0.50 vdd and ref and inj_en from kit inverters. Ring B runs free until inj_en
rises, which gives its period, and the width is taken at its injection gate at
vdd/2. The bench runs bands 0 and 31 and then walks to the band whose free
frequency is nearest 5 GHz. The gating deck (``benches/blocks/pulsegen_gate.sp``)
changes inj_en 30 ps after, 100 ps and 20 ps before reference edges, and while
the reference is stopped low and stopped high, and checks that each pulse is
either whole or absent as the latch dictates.

.. list-table:: Pulse width over ring period, at vctrl 0.50 vdd
   :header-rows: 1

   * - Corner
     - Band 0
     - Band nearest 5 GHz
     - Band 31
     - Edges (10 to 90 %)
     - Supply
     - Gating
   * - tt
     - 0.404 (3.113 GHz)
     - 0.420 (band 10, 4.981 GHz)
     - 0.465 (7.561 GHz)
     - 9.4 ps
     - 46.6 uA
     - pass, no runt
   * - ss
     - 0.363 (2.785 GHz)
     - 0.409 (band 15, 4.949 GHz)
     - 0.456 (6.387 GHz)
     - 12.6 ps
     - 51.3 uA
     - pass, no runt
   * - ff
     - 0.461 (3.231 GHz)
     - 0.457 (band 9, 5.061 GHz)
     - 0.480 (8.039 GHz)
     - 8.1 ps
     - 47.5 uA
     - pass, no runt

The track deck (``benches/blocks/track.sp``) drives outp from an inverter on a
fixed rail at 5 GHz, which stands in for ring B's first stage, and inj from a
kit inverter into the injection gate. Two stand-ins are run, 0.32 V with
edges of 50 to 85 ps as at band 0, and 0.43 V with edges of 15 to 48 ps as at
band 31. The period of inj is 1.25 ps longer than 20.5 periods of outp, so the
pulses alternate between rising and falling edges of outp and sweep their
offset in steps of 2.5 ps for each kind of edge. The offset is the crossing of
outp at half the rail minus the crossing of inj at vdd/2, and every sample
with an offset of 10 ps or more either way must be right.

.. list-table:: Track flop
   :header-rows: 1

   * - Corner
     - Wrong samples lie within (0.32 V)
     - Wrong samples lie within (0.43 V)
     - Clock to late
     - Supply
   * - tt
     - 0.9 to 2.1 ps
     - -2.6 to 5.9 ps
     - 37.6 ps
     - 3.8 uA
   * - ss
     - -2.8 to 11.0 ps, one wrong at +11.0 ps (missed)
     - -7.3 to 8.5 ps
     - 52.8 ps
     - 2.3 uA
   * - ff
     - -4.0 to 3.0 ps
     - -0.9 to 2.5 ps
     - 33.9 ps
     - 5.6 uA

At ss one sample of the 0.32 V stand-in is wrong beyond 10 ps, a rising edge
11.0 ps after the pulse that was sampled high. The sampling instant trails the
edge of inj by a few ps at ss, and the slow band 0 edge crosses the 0.15 V
threshold about 4 ps before its mid point. Every other sample beyond 10 ps is
right at every corner.

The ratio of width to period spans 0.36 to 0.48 over the corners and bands,
so its margin is 0.06 at the low end and 0.02 at the high end. A slightly
smaller timing capacitor would centre it, which has not been run.

Not run
-------

The crossings, the runs with doubled wire loads and seeded mismatch were not
run on either block. The offset of the track flop under mismatch is estimated
at 12 mV one sigma from the input pair alone, which moves its sampling instant
by about 3 ps on the slowest ring edges. The pulsegen deck carries one ring on
pbias and pfine, where the product has two.
