Dummy charge load on ring B's supply during a gap
=================================================

Case
----

A dummy load on ring B's vring that draws the pulse's charge only while
skip holds the pulses off was proposed, so that ring B's supply carries
the same load in a gap as in lock and the gap reads ring B as it runs with
pulses.

Trial
-----

The injection bench's ``single`` deck at tt, N = 20, band 8, with ring B
0.08 % fast of the bench's free run, ran five locked periods and then a gap
of four with inj_en low, at a 3 ps step. The dummy was a capacitor
switched from vringb to vss by an nMOS on the nand of smp and a gate that
rises with the gap, and discharged by another nMOS between pulses. It was
placed in the deck alone, not in the cells.

.. list-table:: Single deck, tt, N = 20, against the bench's free run of ring B
   :header-rows: 1

   * - Dummy on vringb in the gap
     - Ring B between pulses (%)
     - Ring B in the gap, periods 2, 3 and 4 (%)
   * - none
     - -0.0811
     - -0.0782, -0.0779, -0.0781
   * - 20 fF, 16-fin switches
     - -0.0813
     - -0.0867, -0.0857, -0.0847
   * - 100 fF, 64-fin switches
     - -0.0820
     - -0.1228, -0.1018, -0.0920

Without the dummy the gap already reads ring B's frequency between pulses
to within 0.003 % at this point (doc/notes/spur-offset-time-step.rst). The
dummy slows ring B in the gap by its own load, 0.007 to 0.008 % for 20 fF
and 0.014 to 0.045 % for 100 fF, and that slowing fades over the gap, so
its reading would also depend on the gap's length.

Result
------

The dummy moves the spur's least point away from zero in the offset that
a gap reads, by about its own shift, since the pulses' own shift against a
gap is under 0.007 %. The route is not taken, and pulsegen needs no output
for skipped pulses.
