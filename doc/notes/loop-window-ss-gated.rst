Loop bench window at ss after the gated search
==============================================

Case
----

In the clean-clone run at commit 7899a03 the loop bench at ss stopped on
its steadiness check after printing its figures. The transistor window at
the model search's trim_b of +2 read clkout's single-period levels -45.39,
-45.09, -44.91 and -44.84 dBc over its last four periods, a spread of 0.56
dB against the 0.5 dB that the window needs, with vctrl drifting 0.016 mV.
tt and ff gave spreads of 0.14 and 0.13 dB and drifts of 0.005 and 0.003
mV at the same code. The rows lock_corners, ref_spur, model_agreement and
transistor_count therefore have no value at ss, and are listed.

Cause
-----

The replica loop is still moving at ss. The raw file of the transistor run
(loop/loop.raw of the clean-clone run, read period by period) gives exactly
20 clkout edges in every reference period at every corner, and clkout's
first rising edge after each reference edge at 139.00 ps at tt and 138.68
to 138.70 ps at ff over periods 3 to 10, with vctrl's period means within
0.01 mV at tt and 0.03 mV at ff. At ss that edge walks from 151.23 to
151.32 ps and vctrl's period means fall from 323.875 to 323.817 mV over the
same periods, about 7 uV a period, so the start at ss (0.049 mV from the
interpolated lock point, which itself moved 0.28 mV with the settled drifts)
is not the whole top's lock point closely enough for a -45 dBc level. Ring B's period across the pulse falls steadily over the
window at ss (196.88, 196.77, 196.69, 196.63, 196.61, 196.58, 196.57 and
196.56 ps over its eight periods), while at tt and ff it holds within 0.1
ps, so ring B or its supply is still settling from the start when the
window begins at 12.3 ns. At trim_b +2 ring B runs only 0.022 % slow
between pulses, so the spur is near the pulse's own disturbance (about -45
dBc), and a level change of 0.5 dB there is a far smaller change of ring
B's state than at the -24 dBc of the tracked design, for which the window
rule was first set.

Status
------

Open. A start nearer the whole top's lock point at ss (a third open-loop
run closer to it, or the drift of these periods used to correct it), or a
longer run-in before the window, are the candidates; neither was tried. A run
with LAST_CYCLES at 12 in a scratch copy gave the same window, because that
constant sets the settling run's count and not the transistor window.
