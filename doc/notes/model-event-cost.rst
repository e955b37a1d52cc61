Cost of the model's events in Icarus
====================================

Case
----

The first form of the model took 10.7 s of CPU for a 60 us cold start at tt
in Icarus Verilog 13, more than twice the few seconds that a cold start may
take. Icarus spends about 0.2 us on each real operation, and the model did
21 closed-form steps and four event-loop passes a reference cycle: a
reference edge, an injection pulse 20 ps later, the detector's reset 40 ps
after its second input, and each divider edge, with Newton's method run for
both dividers at every pass.

Fix
---

The coefficients of an interval are computed once and kept until the state
changes, so each step of Newton's method costs two exponentials. The
detector's reset is taken at once, because up and down together carry no net
current. The pulse and the track sample act at the reference edge on inj_en as
it was before that edge, which is what the pulse generator sees. Ring B's
divider edges, which only feed a counter, are extrapolated from the present
frequency, and the phase left over at the edge is kept so that no edge is lost.
A cold start of 40 us now takes about 2 s.
