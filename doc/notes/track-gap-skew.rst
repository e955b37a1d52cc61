Sample clock skew for the gap reading
=====================================

Case
----

The trim search reads ring B's free-running offset after a gap of M
reference periods without pulses. A gap reads late only where ring B is
slower than (s + o)/(M T_ref), s being the skew from ring B's lock-phase
fall of outp to smp and o the track flop's own offset, and it aliases on the
fast side once the drift passes T/2 - s. The plan requires |s + o| under
19 ps at N = 14, 20 and 24 at tt, ss and ff. With the sample clock of commit
204120b, a nand of rd and ss through a 5/4-fin inverter, s + o reached
28.6 ps at ss and N = 14.

Measurement
-----------

The track bench (benches/track.py, commit 51d1efe) locks ring B 0.05 % fast
and slow for four pulses and then holds skip high for the last stage's gap,
32 periods at N = 14 and 20 and 16 at N = 24. smp runs through the gap and
the flop samples ring B at every reference edge, so each run gives M - 1
samples at drifts of 1 to M - 1 times ε T_ref before the reading. At each
sample the bench takes smp's rise at vdd/2 less outp's nearest fall through
its mid swing. That time less the drift, k ε T_ref at the k-th sample with ε
measured on clkout in the gap itself, is s, averaged over the samples. The
flop reads late where that time is below -o, so o comes from where the
readings flip, bracketed by the 2 ps between two samples, with both runs of
a ratio pooled. o therefore holds the flop's threshold against outp's mid
swing as well as its decision time.

Attempt 0: sample clock from rd
-------------------------------

The circuit of commit 204120b, on the bench of commit 51d1efe run outside
signoff on the same cells (build/exp, ss), read every case right
(track_errors 0 at ss) but missed the skew at N = 14. A single slow run at tt
and N = 20, on an earlier form of the bench with the same skew measurement,
gave s = +8.9 ps and o = +1.1 ps.

.. list-table:: Skew with smp from rd, ss, schematic, circuits of commit 204120b
   :header-rows: 1

   * - N, band
     - s ps
     - o ps
     - s + o ps
   * - 14, 1
     - +26.0
     - +2.6
     - +28.6
   * - 20, 10
     - +12.8
     - -0.9
     - +11.9
   * - 24, 18
     - +7.6
     - -1.6
     - +6.0

smp came after ring B's fall at every ratio, and 18.4 ps later at N = 14
than at N = 24, since the fall sits W + d - T/2 after the start of the pulse
while smp keeps a fixed delay from the reference edge.

Attempt 1: sample clock from ref
--------------------------------

smp now comes from a nand of ref and ss (commit 2b03663), so it rises two
gate delays after ref instead of four. On the gating deck it rises 11.6 ps
after ref at tt against 23.6 ps before. A gate load of 2 and 4 fins on rd
keeps the pulse's width, 52.9 against 53.0 ps at tt, and inj rises 0.5 ps
later against ref because ref carries the new nand.

.. list-table:: Skew with smp from ref, schematic, circuits of commit 2b03663, bench of commit e4dad67, signoff sim track
   :header-rows: 1

   * - corner
     - N, band
     - s ps
     - o ps
     - s + o ps
   * - tt
     - 14, 1
     - +3.7
     - +1.2
     - +4.9
   * - tt
     - 20, 8
     - -3.4
     - -1.4
     - -4.9
   * - tt
     - 24, 14
     - -6.7
     - -0.4
     - -7.1
   * - ss
     - 14, 1
     - +9.5
     - +2.5
     - +12.1
   * - ss
     - 20, 10
     - -3.7
     - -1.3
     - -5.0
   * - ss
     - 24, 18
     - -9.0
     - -2.2
     - -11.2
   * - ff
     - 14, 0
     - -8.2
     - +1.2
     - -7.0
   * - ff
     - 20, 6
     - -8.9
     - +0.0
     - -8.9
   * - ff
     - 24, 12
     - -10.0
     - +1.0
     - -8.9

The injection bench's single-pulse transfer gives the same skew another
way, as ring B's fall at the lock phase less smp (lock_fall_after_smp,
which is -s). At ss it read -12.8, -26.0 and -7.6 ps at N = 20, 14 and 24
at commit b187af0, the s of attempt 0 to the tenth of a picosecond, and
+5.2, -8.3 and +10.5 ps at commit 2b03663, within 1.5 ps of s above.

The runs of the bench of commit e4dad67 at tt, ss and ff gave the same
figures as the earlier runs of commits 51d1efe (ss) and 4ded703 (tt and ff)
to the tenth of a picosecond. At N = 14 at tt and ff the free run's step
collapsed and that ratio ran at 2 ps. Every reading was right at every
corner (track_errors 0), and
|s + o| is at most 12.1 ps, at ss and N = 14. The flop's offset lies within
-2.2 to +2.5 ps.

Status
------

Met at tt, ss and ff without mismatch. The earlier clock moved every skew by
16.5 ps at ss, and the spread over the ratios stays as it was, 18.5 ps
at ss, 10.4 ps at tt and 1.8 ps at ff, because smp still follows the
reference edge and not ring B's period. A clock timed from ring B's own
phases was not built. The flop's offset under mismatch, about 12 mV one
sigma at its input pair, was not run, and at N = 14 and ss it has 6.9 ps
left against the 19 ps.
