Output duty on the ring with stacked sources
============================================

Case
----

In the clean-clone run at commit f7d3785 the buffer bench gave duty_min_pct
46.60 % at ss against 47 % (47.66 % at tt, 48.25 % at ff) over 64 seeds. With
the former ring it was 48.03 % at ss in the run at 21fc19e. The run at ss was
repeated at commit 1689541 before any change, with the same figures (46.60 and
51.62 %).

Cause
-----

The seeded decks of that run were split at the buffer input, over the bench's
window of 0.45 to 1.2 ns, for all 128 clocks at ss.

.. list-table:: Duty split at ss, buffer of f7d3785, 64 samples of both rings
   :header-rows: 1

   * - Share
     - Mean
     - Sigma
     - Range
   * - ring, crossing of outp and outn
     - 49.75 %
     - 0.08 %
     - 49.57 to 49.95 %
   * - buffer, output less input, ring A
     - +0.30
     - 0.69
     -
   * - buffer, output less input, ring B
     - -0.43
     - 0.73
     -
   * - output
     - 49.68 %
     - 0.79 %
     - 46.60 to 51.62 %

The ring loses a quarter of a point on its own. At its own mid level outp
is high for 49.2 % of the period and outn for 49.7 %, and outn falls 0.4 ps
before outp rises and rises 1.8 ps after outp falls, so their crossing sits
at 49.75 %, and it moves little from sample to sample. The buffer carries
nearly all of the spread, uncorrelated with the ring's share (correlation
-0.10). Ring B's buffer sits 0.7 points below ring A's because its 8-fin
driver pulls its heavier load (5 fF, 1 fF of wire and the second divider)
up more slowly than down, and ring B's nominal duty fell from 49.88 % on
the former ring (sign-off bench at 791f964) to 49.31 %.

The buffer alone, driven at ss by one period of the nominal ring B outputs
repeated and loaded as on the bench, gave each device's share by moving its
threshold by one sigma at a time. The nominal output and the root sum of the
shares, 49.12 % and 0.73 % on ring B's load, match the bench (49.31 % and
0.73 %). The pair and the mirrors each give about a third of the
variance, the restoring inverters a sixth, the driver a tenth and the
cross-coupled pair the rest, and the half that takes ``oa`` outweighs the
other: pair half ``na`` +0.34, mirror output device ``mira_o1`` -0.31 and
the nMOS of the restoring inverter A +0.23 points a sigma.

The lowest clock, ring B of seed 5, instance 4, has a ring share of 49.71 %
and loses 3.12 points in its buffer. The sum of the shares with this
sample's own draws, read from ngspice's expanded deck, gives -2.70 points
from the nominal against -2.71 on the bench, so the buffer responds
linearly and the sample is a 3.7-sigma draw, mainly ``mira_o1`` at
+2.4 sigma, the restoring nMOS at -2.1 sigma and ``na`` at -1.6 sigma. The
new ring changed the number of draws ahead of each buffer, so the samples
are not those of the run at 21fc19e.

Fix
---

The tail went from 8 to 16 fins, each mirror device from 4 to 8 fins, still
stacked in twos, and the driver pull-up from 8 to 10 fins. The input pair
keeps its 8 fins a half, so the load on the ring is unchanged. The larger
mirrors lower their share, the stronger tail makes the mirror nodes faster,
which lowers the share of every threshold after them, and the driver
pull-up centres ring B, whose duty follows the driver ratio about twice as
closely as ring A's. On ring B's load at ss the 8-fin mirrors alone took
the sigma to 0.66 %, the tail to 0.63 % and the driver left it there.

.. list-table:: Buffer alone on the nominal ring waveform, ring B's load
   :header-rows: 1

   * - Corner
     - Buffer of f7d3785, nominal A / B, sigma B
     - This buffer, nominal A / B, sigma B
   * - tt
     - 50.03 / 49.59 %, 0.58 %
     - 50.16 / 50.35 %, 0.51 %
   * - ss
     - 50.05 / 49.12 %, 0.73 %
     - 50.30 / 50.31 %, 0.63 %
   * - ff
     - 50.19 / 49.98 %, 0.57 %
     - 50.16 / 50.40 %, 0.48 %

Other changes were tried on the buffer alone at ss and dropped. An output
that averaged the two halves, through an extra inverter after ``yb`` and a
driver split between ``ya`` and it, cut ring B's sigma only to 0.70 % and
took its duty to 48.31 %. A cross-coupled pair of 3 or 4 fins raised the
sigma to 0.76 and 0.84 %, and removing it raised it to 0.94 %. Mirror
stacks of four, or of three with the 16-fin tail, made ``oa`` slower, and
the sigma rose to 1.03 and 0.99 %. Restoring inverters of 6 fins moved both rings up by
half a point with the same sigma.

The sign-off bench then gave the figures below at commit 26a6273, with the
bench's window of 0.45 to 1.2 ns, and at commit cd80d12, whose shorter
seeded runs (doc/notes/ci-cpu-time.rst) move no figure by more than
0.03 points.

.. list-table:: Sign-off bench buffer, 64 samples of both rings, schematic
   :header-rows: 1

   * - Corner
     - duty_min_pct, 26a6273 / cd80d12
     - duty_max_pct, 26a6273 / cd80d12
     - Sigma, 26a6273
     - Nominal A / B, 26a6273
   * - tt
     - 48.51 / 48.49 %
     - 51.16 / 51.18 %
     - 0.51 %
     - 50.07 / 50.29 %
   * - ss
     - 47.93 / 47.93 %
     - 51.51 / 51.51 %
     - 0.61 %
     - 50.25 / 50.29 %
   * - ff
     - 48.77 / 48.77 %
     - 51.21 / 51.18 %
     - 0.50 %
     - 50.09 / 50.34 %

At ss the ring's share is unchanged (49.75 %) and the buffer's is +0.45
points with a sigma of 0.61 %. The lowest clock at every corner is still
ring B of seed 5, instance 4, now 2.3 points below the mean at ss. The
block bench without seeds gives the same input capacitance as before and
ring B's buffer supply up from 93.5 to 129.4 uA at ss (doc/divider_buffer.rst).

Status
------

Met at tt, ss and ff with at least 0.93 points to 47 % and 1.49 points to
53 %, after the second attempt.
