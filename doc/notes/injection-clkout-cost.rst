Injection bench cost with the clkout confirmation
=================================================

Case
----

The injection bench took about 21 to 24 CPU minutes a corner. With the
counts on clkout, the buffer seeds and a second slow run with the buffer
of the worst duty at every ratio, its first run at ff took 2049 CPU
seconds, and a run of the final circuits with every locked run at the
transfer's bound took 1965 seconds at ff (1161 at tt and 1344 at ss).

Cause
-----

The locked runs dominate: each covers nine reference periods at a 3 ps
step, 80 to 136 CPU seconds, and ff needs the most. At ff four of them
failed at the bound and stepped in, the worst buffer ran at N = 14 and 24
as well, and every single-pulse deck collapsed at 2.5 ps and ran again
at 2 ps. The 64-buffer deck takes 66 seconds and the trimmed spur run
about 100.

Fix
---

Every locked run now starts from 0.95 of the transfer's bound, at the
offset that the transfer gives for that error, so it needs no run-in and
rarely a step in, and the buffer of the worst duty runs at N = 20 alone,
the ratio of the specification's row. The 64-buffer deck runs 0.55 ns. ff
then took 1512 CPU seconds (commit 34de87c), about 25 minutes, with one step in
at N = 14 and two locked decks rerun at 2 ps. The track bench adds 320 to
431 CPU seconds a corner.
