Premise of the ratio-write case
===============================

Case
----

In the clean-clone run at commit 67b750c the logic bench's case
ratio_write_20_21 failed its premise: the band kept at N = 20 was band 9,
which tops out 3.28 % above 21 x fref, so the write to 21 would not have
needed a new band.

Cause
-----

The case shifted the band whose mid lies nearest 20 x fref at no offset, so
that its top ends 0.27 % short of 21 x fref. With the parameter files of the
stacked ring sources, that shift moved a neighbouring band nearer to
20 x fref, and COARSE kept that one.

Fix
---

The case now looks at every band, shifts it so that its top ends 0.27 % short
of 21 x fref, and keeps the least shift under which that band is still the
one whose mid lies nearest 20 x fref. The premise check stays. The logic
bench then gave 0 failures in 43 cases (``signoff sim signoff/talring.toml
logic``, and the clean-clone run at f7d3785).
