Gate charge of stacked coarse legs on pbias
===========================================

Case
----

A third stacked version of ring_source was tried for the matching between
the rings. The offset is a stack of eight devices of 260 fins and each
coarse leg a stack of four devices of twice the fins of the stack of two,
switched at their gates as before. The pass devices of bits 3 and 4 grew to
16 and 32 fins and their pull-ups to 4 and 8 fins, so that the larger gates
switch as fast as those of the small bits. A pMOS gate capacitor on pbias in
each ring_source and a pbias diode of four units in bias were added to hold
the line.

With a capacitor of 16,000 fins the ring bench at ss (``signoff sim
signoff/talring.toml ring --corner ss``, commit f42b425) failed at ring A band 4
with no fine current, the period moving 0.37 % across its window. Read from
the same run, 12 windows of ring A moved by more than 0.3 %, each in the
first or second band after a step that turns bit 2, 3 or 4 on. The worst
were band 16 by 0.76 % with no fine current, band 15 by 0.73 % on the way
down at mid fine current and band 8 by 0.68 % at full fine current. Band 16
read lower than band 15 with no fine current (4.833 against 4.854 GHz).

Cause
-----

A leg that turns on takes its gate from vdd to pbias, and the charge comes
from pbias. The gate of bit 4 is 1,280 fins, about a sixteenth of all the
gate on the line with the 16,000-fin capacitor, so by charge sharing pbias
dips by some 25 mV and recovers through the pbias diode with a time constant
of about 3 ns (1.7 pF on 0.6 mS, estimated, not measured). The earlier
failures of stacked legs (doc/notes/ring-coarse-stack-settling.rst) had the
same cause with less capacitance on the line.

Fix
---

A capacitor of 48,000 fins in each ring_source, about ten times the gates of
the sources, cuts the dip and slows its recovery enough that the period
moves at most 0.29 % across any window at ss, against the 0.3 % the bench
allows. That worst window is ring B in band 0 just after vctrl steps to vdd,
where vring rises and the drains of the stacks couple the step into pbias.
The ring bench then passes every row at ss and at ss with doubled wires, but
it took 722 and 646 CPU seconds there, against 552 before, and band 16 still
reads only 1 % above band 15 at ss, so the line has not fully recovered when
the window starts. The ring bench at tt and ff was not run before the
revision closed, so the stacked sources are not in this revision (Mismatch
in doc/ring.rst). A settling margin of 0.01 % at ss is too thin to keep in
any case. The next step would be a lower line impedance rather than more
capacitance, a local pbias diode in each ring_source that carries a few
times the 20 uA unit. Its own spread moves every leg of its ring, so it needs
a stack of the same length as the sources.

.. list-table:: Ring bench with the 48,000-fin capacitor, signoff sim at ss, schematic, the trial sources of commit f42b425
   :header-rows: 1

   * - Figure
     - ss
     - ss, doubled wires
   * - fmin_ghz
     - 2.348
     - 2.304
   * - band0_mid_ghz
     - 2.721
     - 2.671
   * - band31_mid_ghz
     - 6.516
     - 6.414
   * - fmax_ghz
     - 6.639
     - 6.535
   * - overlap_pct
     - 64.42
     - 64.75
   * - fine_span_lsb
     - 3.031
     - 3.031
   * - band chosen at 0 C and at 100 C
     - 14, 14
     - 15, 16
   * - temp_hold_pct
     - 50.05, 58.76
     - 11.82, 50.11
   * - largest period drift in a window, ring A and ring B
     - 0.23 %, 0.29 %
     - 0.25 %, 0.26 %
   * - cpu_s
     - 721.8
     - 646.3
