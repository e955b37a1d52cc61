Replica-loop bandwidth over the filter's spread
===============================================

Case
----

The specification holds the replica loop's bandwidth after trim to 3 to
8 MHz with at least 55 deg of margin at every corner (model), and lets the
ideal filter's R and C spread by 20 %. The sign-off corners tie that spread
to the process (ff with R and C 20 % low), so a fast ring with a high
resistor was never run. The model bench at ff (0.735 V, 0 C) with
rscale = cscale = 1.2, ``signoff sim signoff/talring.toml model --corner
ff --at rscale=1.2 --at cscale=1.2`` on commit 67d5619, printed 8.841 MHz
with 57.1 deg at N = 20 (band 8, GAIN's D about 96, pump trim 0). A linear
loop from transistor runs of the top's own blocks there (ring A 3.60 GHz/V
at 0.52 vdd in band 8, the pump's mean of up and down 18.7 uA at trim 0)
gave 8.76 MHz and 57.7 deg. The project rows loop_bandwidth_rc_high (ff,
R and C at 1.2) and loop_bandwidth_rc_low (ss, R and C at 0.8), with their
margin rows, now hold the whole spread in every run.

Cause
-----

The pump trim only adds to a base of four 5 uA units. The table
round(225 / D) - 4 asked for less than the base at ff (about -2 at
D = 100), so the trim sat at 0 and the fast corner ran at about twice the
current that the table aimed at. The trim reads Kv / N and cannot see R,
so the resistor's spread passed straight into the crossover, which above
the zero follows Icp R Kv / (2 pi N). At the ff corner R is 20 % low,
which hid it (7.69 MHz); with R and C 20 % high the crossover rose by
about 1.3 times.

Attempts
--------

1. Pump base of two units in place of four (Icp = 5 uA x (2 + trim)),
   with the table round(265 / D) - 2. The model met every loop row over
   the spread (N = 20: tt 5.13 MHz, ss 5.95, ff 4.07, ff with R and C at
   1.2 4.79, margins 61.8 deg or more). The pump block bench (``python3
   benches/blocks/pump.py cp CORNER --seeds 16 --jobs 1``) put the worst
   of 16 seeds' up and down mismatch at trim 3 at 40.86 / 36.26 / 42.27 %
   at tt / ss / ff against 33.85 / 30.28 / 35.87 % before (sigma 17.93 /
   16.39 / 19.36 % against 15.98 / 14.84 / 17.19 %): the listed miss
   cp_matching worsened by more than a tenth, as smaller legs carry the
   same threshold offsets. Left out.
2. The filter and the trim table re-centred together, with the pump as it
   was: R1 9.6 kohm, C1 16 pF and C2 0.72 pF (zero 1.04 MHz, pole
   24.1 MHz at tt), and the table round(440 / D) - 4. The smaller R gives
   the fast corner room at the least pump current, and the larger constant
   lets the trim raise the current at ss and at high ratios, where D is
   small. Kept.

Figures of attempt 2
--------------------

Runs at commit 36c0fb5: the model bench through ``signoff sim
signoff/talring.toml model --corner CORNER`` at tt, ss and ff (every
rscale and cscale setting of the configuration), the loop bench at each
corner, ``python3 benches/crossings.py --only model loop`` at ss_cold_rc and
ff_hot_rc, the logic bench, the jitter bench at ss and the lpf and preset
block benches. Bandwidth and margin are the model's, fitted to the
schematic blocks; the loop figures are the schematic's.

.. list-table:: N = 20, model
   :header-rows: 1

   * - Condition
     - Pump trim
     - Bandwidth (MHz)
     - Margin (deg)
   * - tt, R and C at 0.8 / 1 / 1.2
     - 1
     - 4.79 / 5.18 / 5.51
     - 63.8 / 66.3 / 64.0
   * - ss, R and C at 0.8 / 1.2
     - 4
     - 4.80 / 5.79
     - 63.8 / 63.4
   * - ff, R and C at 0.8 / 1.2
     - 0
     - 4.82 / 5.70
     - 63.9 / 63.7
   * - ss_cold_rc / ff_hot_rc
     - 1 / 2
     - 3.97 / 6.42
     - 61.6 / 62.2

Over N = 14, 20 and 24 the crossover spans 4.95 to 7.31 / 5.29 to 5.79 /
4.49 to 8.41 MHz at tt / ss / ff (before: 4.85 to 11.44 / 4.85 to 8.83 /
5.83 to 13.39), and 3.93 to 5.65 and 6.42 to 7.85 MHz at the two
crossings (before: 3.79 to 9.06 and 5.10 to 11.79), with at least 59.2 deg.
ff at N = 14 (8.41 MHz, trim 0) is the one ratio still over 8 MHz.

The loop bench holds at tt and ff (settling lock error 3.15 / 7.94 ps,
spur -43.64 / -42.56 dBc, model agreement 2.86 / 7.05 %, count 0) and at
both crossings (0.68 / 1.45 ps, -37.37 / -42.83 dBc, 3.35 / 1.43 %); at
ss it stops on the window's steadiness check as before (levels spread
0.56 dB), with a settling lock error of 1.91 ps. The slowest time
constant of the replica loop is 115 / 193 / 63 ns at tt / ss / ff. The
logic bench passes; the jitter bench at ss gives 1.198 ps (1.193 before).
C1 at 16 pF slows the preset: 81.7 ns at ss_cold and 81.2 ns at ss to
settle within 1 mV against the block's 100 ns (49.7 and 49.3 ns before), inside the
controller's 128 ns wait.

Fix
---

Attempt 2 (analog/lpf.sp, logic/talring_calib.sv, the filter's default
in talring/pll.py and the model's preset time constant;
benches/loop_behavioural.py includes analog/lpf.sp). The pump unit of cp_unit is still 5 uA.
