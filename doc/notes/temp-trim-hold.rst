trim_b held across temperature
==============================

Case
----

The controller finds trim_b once, in TRIM, and holds it in LOCKED while the
part warms or cools. The replica loop carries both rings over temperature, so
trim_b has to absorb only what moves ring B against ring A: the rings' own
drift apart and the drift of the pulses' shift. The spur window left after
the search is about ±0.03 to 0.04 % of ring B's offset. ``make temp-trim``
measures that drift at tt and N = 20 by finding trim_b at 0 °C and holding
it at 100 °C, and the reverse. It runs outside CI.

The figures below come from one run of ``make temp-trim`` at commit 55526ac,
schematic, tt process at 0.70 V, nominal devices (mismatch off), band 8, the
injection bench's pick for N = 20 at 25 °C. The run took 2670 CPU seconds.

Bench
-----

Every deck holds the injection bench's pair: ring A and ring B on one bias
and one vtoi, ring B's pulse generator, track flop and buffer, with ring A's
trim at 0. skip is a port of the pair and is driven through a kit inverter
from a PWL with 15 ps edges. At each temperature the bench takes these
steps:

1. Ring A without activity (reference held low, pulses off) at vctrl of 0.40
   and 0.60 vdd, and the vctrl that brings it to 5.0 GHz on the line through
   the two.
2. Two pairs at that vctrl with trim_b at 0 and +8, run 3.2 ns, read over
   the last 2 ns. Ring B against ring A gives the step per code and the code
   at which ring B's free-running offset crosses zero. The free-running
   offsets in the tables are this line.
3. One pair with pulses at six reference edges and then skip high over the
   next four. Ring A's frequency over the last periods of each part sets the
   reference. The gap runs take N times ring A with skip high, the spur runs
   N times ring A with the pulses on, as the replica loop would hold them.
4. The last stage of the search. A run gives four pulses to lock, raises
   skip halfway through the low half of the period after the fourth, so the
   pulses of the next 31 edges are withheld, and lowers it in the low half
   before the 32nd, whose sample is the reading (late read half a period
   later). The first code read is the one above the zero of the line from
   step 2, moved by ring B's offset under activity from step 3. A code is
   read only while the lowest code read fast has no slow reading one code
   below it. The search ends at that lowest fast code plus 1.
5. Ring B locked with its pulses for ten periods at the held code, and the
   spur of clkout over the last four whole periods (``clkout.spur_dbc``), with
   the window started between two clock edges as the loop bench does. Every
   single-period level of those four must lie within 0.5 dB and clkout must
   count exactly 80 edges, or the bench fails.

The search was not run from its first stage. Its last stage was started at
the code predicted from the free-running line, as described in step 4, and
every reading was taken with the track flop.

Each gap run also counts ring B's falls of outp from the locked fall nearest
the sample that starts the gap to the one that the last sample reads, so a
drift of more than half a period is not aliased. The pulse at the end of the
gap forces outp low just after its sample, which cuts a late ring's last
fall short. The offset over the gap is therefore taken between the fall after
the locked one and the fall before the last, and the last fall is placed one
mean period after the fall before it.

Results
-------

.. list-table:: Ring A and ring B at each temperature, make temp-trim, commit 55526ac
   :header-rows: 1

   * - Figure
     - 0 °C
     - 100 °C
   * - vctrl for ring A at 5.0 GHz (V)
     - 0.3650
     - 0.2758
   * - ring A without activity (GHz)
     - 5.00664
     - 4.99956
   * - trim_b step (% a code)
     - 0.0435
     - 0.0446
   * - code of zero free-running offset
     - 2.77
     - 2.37
   * - ring A with the pulses on, against without activity (%)
     - -0.0293
     - -0.0510
   * - ring A with skip high, against without activity (%)
     - -0.0292
     - -0.0507
   * - ring B against ring A with skip high, at code (%)
     - +0.0142 at 3
     - -0.0119 at 2
   * - the same without activity, from the line (%)
     - +0.0101
     - -0.0165

.. list-table:: Gap readings, M = 32
   :header-rows: 1

   * - Temperature
     - Code
     - late
     - Free-running (%)
     - Over the gap (%)
     - Locked fall after the sample (ps)
     - Last fall after the sample (ps)
   * - 0 °C
     - +2
     - 1
     - -0.0335
     - -0.0282
     - -8.30
     - +27.37
   * - 0 °C
     - +3
     - 0
     - +0.0101
     - +0.0159
     - -9.83
     - -28.86
   * - 100 °C
     - +2
     - 1
     - -0.0165
     - -0.0114
     - -12.01
     - +2.89
   * - 100 °C
     - +3
     - 0
     - +0.0282
     - +0.0350
     - -13.96
     - -56.58

At both temperatures the lowest code read fast is +3 with +2 read slow, so
the search ends at +4 either way. On the line through the last falls of the
two codes, ring B's fall meets the sample at code 2.49 at 0 °C and 2.05 at
100 °C, a drift of 0.44 code (about 0.02 %). In every gap run exactly five
pulses reached inj (four before the gap and one at its end), and the step of
clkout's first edge after each lock pulse fell from at most 0.46 ps to at
most 0.05 ps by the fourth. Ring A ran within 0.0014 % of N times the
reference over each gap.

.. list-table:: Ring B's spur with trim_b held, clkout's spectrum over the last four of ten periods
   :header-rows: 1

   * - Found at
     - Code
     - Free-running there (%)
     - Held at
     - Free-running there (%)
     - Between pulses (%)
     - Spur (dBc)
     - -35 dBc
   * - 0 °C
     - +4
     - +0.0536
     - 0 °C
     - +0.0536
     - +0.0540
     - -38.85
     - met
   * - 0 °C
     - +4
     - +0.0536
     - 100 °C
     - +0.0728
     - +0.0771
     - -36.11
     - met
   * - 100 °C
     - +4
     - +0.0728
     - 0 °C
     - +0.0536
     - +0.0540
     - -38.85
     - met
   * - 100 °C
     - +4
     - +0.0728
     - 100 °C
     - +0.0728
     - +0.0771
     - -36.11
     - met

Both searches end at the same code, so each held case is the same run as the
found case at the other temperature. The single-period levels of each window
lie within 0.01 dB (-38.84 to -38.85 and -36.10 to -36.11 dBc), after a run-in
from -37.2 and -33.7 dBc in the first periods. clkout counted 80 edges in each
window and its phase walked under 0.001 ps a period.

With trim_b held at +4, ring B between pulses moves from +0.054 % at 0 °C to
+0.077 % at 100 °C, +0.023 %, inside the ±0.03 to 0.04 % that the spur
window leaves. Of that, +0.019 % is the rings' own free-running drift and
+0.004 % the drift of the pulses' shift. The spur moves from -38.85 to
-36.11 dBc and keeps 1.1 dB to the limit at 100 °C.

Reference activity
------------------

The first version of the bench (commit 7c71050) ran ring B alone on its own
bias and took the reference from ring A without activity. In its gap runs
ring B's period, read over blocks of four reference periods, lay 0.015 %
(0 °C) and 0.027 % (100 °C) below its free-running frequency at the same
code in a deck without activity, at every code read. The search there ended
at +5 at 0 °C and +4 at 100 °C, and the spur at +4 read -43.55 dBc at 0 °C
where the present bench reads -38.85 dBc.

The cause is the reference's own activity. The reference buffer, the sample
clock and the pulses kick pbias and pfine, which both rings share, and slow
ring A by 0.029 % at 0 °C and 0.051 % at 100 °C (table above, with the pulses
on or with skip high alike). Ring B slows almost as much, so against ring A
it moves by only +0.004 to +0.005 %. The replica loop takes ring A's share
out, and a bench that leaves ring A out of the deck, or takes the reference
from ring A without activity, reads that slowdown as an offset of ring B.
The present bench keeps ring A in every deck and takes the reference from
ring A under the same activity (step 3).

Not covered
-----------

Only tt at N = 20, band 8 and nominal devices ran. The ss and ff corners,
N = 14 and 24, mismatch seeds and the earlier stages of the search did not.
vctrl is held by a source in every run, not by the loop, and the reference
is set once from ring A's frequency, so the loop's own response during a
gap is not in these figures. At 100 °C the flip lies 0.05 code (0.002 %)
above +2, so a ring B that much faster against ring A would read +2 fast
there and end the search at +3, about 0.045 % slower than +4. The run does
not cover that case or its spur at either temperature.
