Replica loop at N = 14 at the crossings
=======================================

Case
----

The model bench at the crossings ss_cold_rc (ss, 0.665 V, 0 C, R and C at
0.8) and ff_hot_rc (ff, 0.665 V, 100 C, R and C at 1.2), run with the
signoff command lines of ``make crossings`` on the circuits of commit
3cfa287, meets loop_bandwidth
and phase_margin at N = 20 (5.14 MHz and 64.3 deg, 7.04 MHz and 61.0 deg).
At N = 14 the crossover is 9.06 MHz at ss_cold_rc and 11.79 MHz at
ff_hot_rc, against the 8 MHz of the stretch row
loop_bandwidth_high_all_ratios, and the margin at ff_hot_rc is 50.7 deg
against the 55 deg of the stretch row phase_margin_all_ratios. These
figures come from the model, fitted to the bench's own runs of the
schematic blocks at each crossing. The same
bandwidth row already misses at tt, ss and ff (11.44, 8.85 and 13.39 MHz
at N = 14), while the margin there held, at 57.0 deg or more.

.. list-table:: Model bench at the crossings, model fitted to the schematic blocks, circuits of commit 3cfa287
   :header-rows: 1

   * - N
     - ss_cold_rc Kv, fc, margin
     - ff_hot_rc Kv, fc, margin
   * - 14
     - 3.80 GHz/V, 9.06 MHz, 65.8 deg
     - 3.56 GHz/V, 11.79 MHz, 50.7 deg
   * - 20
     - 2.92 GHz/V, 5.14 MHz, 64.3 deg
     - 2.69 GHz/V, 7.04 MHz, 61.0 deg
   * - 24
     - 2.48 GHz/V, 3.79 MHz, 60.7 deg
     - 2.24 GHz/V, 5.10 MHz, 64.7 deg

Cause
-----

Calibration leaves the pump trim at 0, its least setting (4 units of the
pump unit, 4.34 uA at ss_cold_rc and 4.84 uA at ff_hot_rc), at every
ratio, so nothing in the loop lowers the pump current where Kv over N is
largest. At N = 14 the loop runs in band 1, where Kv is 1.3 times that at
N = 20, and N is 0.7 times as large, so the crossover is about 1.8 times
that at N = 20. With R and C both at 1.2 the filter's upper pole falls
by 1.44 while the crossover rises with R, so at ff_hot_rc the crossover
moves close to that pole and the margin falls to 50.7 deg. At ss_cold_rc
R at 0.8 lowers the crossover and raises the pole, so the margin holds. The
model bench at ff_hot, with R and C at 0.8 and the same devices, gives
11.25 MHz with 64.5 deg at N = 14, so the margin falls with the filter's
spread at ff_hot_rc and not with the crossover alone.

Fix
---

The crossover scales about as the pump current. At ff_hot_rc N = 14 needs
0.68 of trim 0's current, 13.2 uA against 19.4 uA, for 8 MHz, which also
moves the crossover away from the upper pole (at N = 20, 7.04 MHz gives
61.0 deg there). At ss_cold_rc 0.88 of it suffices. The trim
cannot give that back, because it starts at 4 units and only adds. A
pump unit of 2.5 uA, the cp_unit target, would put 8 MHz at ff_hot_rc
N = 14 near trim 1 (5.3 units) and the present 5.14 MHz at ss_cold_rc N = 20 near trim 3,
so that the controller's trim could hold every ratio and crossing. That is
the cp_unit item, whose balanced pump was withdrawn; no circuit was changed
here.
