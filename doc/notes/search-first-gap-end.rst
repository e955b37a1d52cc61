Search: the one-period gap at trim_b's end
==========================================

Case
----

The logic bench on the fitted parameter files (commit ddde3ca) failed seven
checks of one case, search_ss_n24: ring B 0.85 % slow at ss and N = 24 with
the track flop 5 ps earlier than its fit. The search ran trim_b to +31 in
its first stage, read late there, ended at the end of its reach and, after
the retry, raised CALFAIL. Every other case passed.

Cause
-----

The first stage reads a one-period gap, whose threshold sits at
(s + o) / T_ref from zero offset. The fitted skew plus offset at ss and
N = 24 is -8.6 ps, and 5 ps earlier it is -13.6 ps, so the first stage
reads late until ring B is 0.34 % fast. At 0.0364 % a code, ring B 0.85 %
slow then needs 23 + 9 codes, one more than trim_b reaches.

Fix
---

A first-stage reading that asks to go past either end now hands over to the
second stage at that end instead of ending the search. The two-period gap
halves the bias and reaches 0.87 % on either side at N = 24, so it reads a
ring B that the end still reaches correctly and walks back. Later stages
still end the search at an end, because after them the residual is not
bounded by a bias. The first try let every stage hand over, and the case
ring_b_beyond_trim_tt_n20 (ring B 1.9 % fast) then ended LOCKED at -27:
its residual of 0.46 % beyond -32 aliased in the eight-period gap. With the
hand-over from the first stage alone the logic bench gave failures = 0 (run
at commit 87665f0 on the fitted files).
