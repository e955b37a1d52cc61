Jitter bench with doubled wires
===============================

Case
----

In the wirescale-2 run of make wires2x (build/wires2x/x2, commit 3cfa287,
signoff sim with wirescale=2.0) the jitter bench at ss stopped with "the
phase transfer crosses zero falling 0 times, not once". It printed no
jitter, so the jitter and jitter_stretch rows have no figure with the wires
doubled. At tt and ff the bench reads the cells only, as it does at
wirescale 1.

Cause
-----

The bench plans ring B's setting and its single pulses from the committed
model/params/ss.txt, which the model bench fitted at wirescale 1. It picks the
band and vctrl from that file and spaces its pulses by 4 plus the offset
periods of ring B as the file predicts it. With the wires doubled, ring B at
that band and vctrl runs 2.1 % slower, 204.0 ps against the 199.7 ps of the
same deck at wirescale 1 (clkout's free-running period before the first
pulse in each run's pulses.raw). Four periods of that error move every pulse
about 0.085 cycle early against its plan, so all six offsets of at most
0.10 cycle fall on the advance side of the lock phase.

The phases and steps read from the two runs' clkout edges show it.

.. list-table::
   :header-rows: 1

   * - run
     - ring B period
     - phases of pulses 2 to 8
     - steps, cycles
   * - wirescale 1 (clean-clone sign-off run at 402cd52)
     - 199.7 ps
     - 0.158 to 0.342
     - +0.070 to -0.084, changing sign at about 0.25
   * - wirescale 2 (build/wires2x/x2)
     - 204.0 ps
     - 0.004 to 0.165
     - +0.020 to +0.134, all advances

Fix
---

The bench takes its parameter file from TALRING_PARAMS, as the loop bench
does, and make wires2x runs it at ss after the model bench, on that run's
fit at doubled wires (build/wires2x/x2/spec/model/ss_wirescale_2.0/params.txt).
The circuits were not at fault.

The rerun then stopped at the .noise of ring stage 1 held at the sixteenth
instant of the cycle, where the operating point gave 5e7 A into outp with
outp held at -13.4 mV. The same deck gives 134 uA with outp at -13.0 mV, and
135 uA at -13.4 mV with ``.option noopiter`` or a nodeset on the stage's
inner nodes, so Newton from the held voltages had found a false point. A
stage that fails the bench's 5 mA check now runs once more with
``.option noopiter`` and is held to the same check. With that, the jitter
bench at ss with doubled wires gave 1.164 ps (estimate from impulse
sensitivity and .noise device noise), against 1.212 ps at wirescale 1
(build/wires2x/jitter_ss at commit c068d58).
