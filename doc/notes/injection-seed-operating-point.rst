Seeded pairs without an operating point at ss
=============================================

Case
----

In the injection bench at ss, the free-running pair of seed 21 found no
operating point: dynamic and true gmin stepping and source stepping all
failed, with a singular matrix reported at the pulse generator's timing
capacitor, and the transient stopped at its first point with the bias input
node iref at nan. Starting the ring outputs apart (outp at 0, outn at 0.3 V)
and a 2 ps step let seed 21 run, but seed 52 failed the same way with that
start, with gmin raised to 1e-10, and with more gmin and source steps. tt ran
all 64 seeds, and one seed there needed the 2 ps rerun.

Cause
-----

Not found. The failing seeds draw their offsets for the whole pair, bias and
vtoi included, and the failure sits at the bias input, a stack of two 4-fin
pMOS diodes taking the 20 uA from a 1 MOhm Norton source at 0.665 V and
100 C, where its headroom is least.

Fix
---

Every deck of the injection bench now starts its ring outputs apart with
``.ic`` (outp at 0, outn at 0.3 V), which holds them there while the
operating point is found, and the seeded pairs run without the pulse
generator, which is held off in them. With both, all 64 seeds at ss found an
operating point at the first try (injection bench, ss, commit c4ed415),
seeds 21 and 52 included. A pair that still finds none after the shorter
step runs once more from zero (uic) with its outputs apart and 1.5 ns
longer, and the bench names it. The cause at the bias input was not found,
and its headroom at ss under mismatch has no bench of its own.
