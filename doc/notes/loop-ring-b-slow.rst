Ring B out of injection lock at mid-scale trim
==============================================

Case
----

In the closed loop at tt with ``trim_b`` at mid-scale (000000), ring B lags
each injection pulse by 3 to 5 ps more every reference cycle and slips a whole
cycle about every 13 reference cycles, so the spur is about -22 dBc (81 ns
check run of the whole top, 4 ps step). Without pulses the ring bench gives
ring A and ring B within 0.01 % of each other at band 10.

Cause
-----

Two effects add. The pulse draws charge from ring B's supply node that ring A
never loses, so ring B runs about 0.4 % slow with pulses on. The single nMOS
on outp of the first stage corrects only a ring that is fast: a pulse that
holds outp low through its rising edge retards ring B by up to half a period,
but a pulse that pulls outp down early is undone by the stage latch and
advances the ring by 0.016 period at most (single pulses at 24 phases, tt,
doc/ring.rst). A slow ring B is therefore not pulled in at all.

Status
------

The loop bench now presets ``trim_b`` at the code that the model's tracking
loop settles on at the corner, which holds the ring B to ring A ratio
measured with the track flop's load (see the note on ring B's track load).
At tt at commit 3227379 that is +3, and in the ten-cycle transistor run ring B's
count was exactly 160 with a spur of -32.5 dBc, still short of -35 dBc with
the one-sided pull-down. At ff (+7) the count was 160 and the spur -28.0 dBc.
At ss (+3) ring B lost one edge in the last eight reference periods (count
159) and the spur was -20.6 dBc; that run's waveforms were not kept, so
whether ring B ran slow there is not shown. The switch on outn that corrects a slow ring B is
part of the injection path's next revision.
