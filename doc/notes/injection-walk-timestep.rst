Phase walk at the locked runs' 3 ps step
========================================

Case
----

The first run of the inj margin bench (benches/wires2x.toml, inj_margin at ss,
commit 96922c1) ran ring B at N = 20 locked 2.0 % fast with no extra load on
inj, with the injection bench's own locked run (Bench.locked) at its 3 ps
largest step. clkout counted 160 edges over the 8 reference periods, as it
must, but the walk over the last four periods was 0.139 ps a period, so the
run did not hold. The injection bench at ss holds 2.119 % fast in the same
band (clean-clone sign-off run at 402cd52), and the same margin bench held
2.0 % fast with 60 fF on inj.

Cause
-----

clkout's delay after each reference edge jumps between two values 0.14 ps
apart, and not by a drift or a slip.

.. list-table::
   :header-rows: 1

   * - largest step
     - delay after the reference edge, periods 1 to 9
     - walk over the last four
   * - 3 ps (the bench's step)
     - 148.447, 148.134, 148.220, 148.215, 148.075, 148.074, 148.074, 148.213, 148.214 ps
     - 0.139 ps
   * - 1.5 ps (the same deck)
     - 147.887, 147.858, 147.779, 147.773, 147.774, 147.774, 147.774, 147.774, 147.774 ps
     - 0.0001 ps

At 1.5 ps the run settles within four periods and holds. The 3 ps step puts
an error of up to about 0.4 ps on the time of an edge, and that error changes
from one period to the next where the time points fall differently against
the reference's corners. The walk limit of 0.1 ps is smaller than that, so
a run at the 3 ps step can fail the walk on a lock that holds. The injection
bench's own runs at 0.95 of the transfer's edge happened to settle to within
0.001 ps, at both wirescales.

Fix
---

The margin bench runs its locked runs at a 1.5 ps step (Bench.locked takes a
step argument whose default is still the bench's 3 ps, so the injection
bench's figures are unchanged). The injection bench itself still runs at
3 ps, so one of its locked runs can fail the walk by this artefact. Running
its locked runs at 1.5 ps would cost about twice their CPU time and is not
done here.
