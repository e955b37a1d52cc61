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

Status
------

Open. The bench now finishes its other runs when a seed fails and then
fails itself, naming the seeds, so no mismatch figure is reported from fewer
than 64 seeds. The bias input's headroom at ss under mismatch needs a check
on its own bench.
