Transistor run not steady from the settling run's start
=======================================================

Case
----

The ten transistor cycles of the whole top started from the settling run's
lock voltage with the reference 10 ps ahead of the first divider edge. Over
the window vctrl fell by 0.9 mV at tt and 2.2 mV at ff, ring B's free period
walked from 199.80 to 200.19 ps at ff, and the level of each single reference
period rose in every period, at ff from -39 dBc to -32.0 dBc in the last.
The row read -36.97 dBc at ff, an average over a moving window of clkout's
rising edges alone, where the falling edges of the same waveform gave
-34.8 dBc and its spectrum -34.4 dBc.

Cause
-----

The settling run's end is not the whole top's lock point. Its ring A is a
fitted law, and ring B and the pulses are absent, so at ff it was 0.11 % of
ring A's frequency away. The 10 ps start error also lay 5 to 6 ps from the
detector's static lag, and every picosecond of error holds vctrl about
0.08 mV above vc1 at trim 0. The replica loop's slow mode (about 126 ns)
takes both out far slower than the ten cycles last, so vctrl and with it
ring B's offset moved through the window.

Fix
---

Two open-loop runs of the whole top, with vctrl and vc1 held through 1 ohm
at 2 mV either side of the predicted lock voltage and the pulses on, give
ring A's drift against the reference at each level and the charge that the
filter gets in each reference period. The lock voltage comes from the line
through the drifts, each taken as the limit of its geometric settling over
the run's last three periods, and the static lag from the line through the
charges against the detector error. The transistor run holds the filter at
the lock voltage through three reference edges, releases it with the
reference moved so that the next detector error is the lag, and reads count,
lock, spur and steadiness over the eight periods after the release. The spur
comes from the spectrum of clkout over the last four of those whole periods,
and the bench fails when their single-period levels spread 0.5 dB or more or
vctrl's period means 0.1 mV or more.

Two held edges and the last period's drift alone were not enough at ss
(loop bench at commit c79795d). The rings were still warming up, so the lock
voltage came out 0.26 mV low, vctrl rose 0.06 mV over the last four periods,
and ring B's own period grew from 200.108 to 200.151 ps over the first five
periods of the window while the single-period level rose from -41.8 to
-35.6 dBc. The spectrum over all eight periods then read -36.65 dBc, 1.0 dB
under the last four's -35.62 dBc.

At tt the open-loop runs at 0.3451 and 0.3491 V put the lock point at
0.34586 V, 1.24 mV under the quadratic's 0.3471 V, with a static lag of
3.96 ps and a pump current of 19.9 uA against 20 uA. In the transistor run
the detector error at the release was 0.13 ps from the lag, the last four
levels spread 0.05 dB and vctrl's means 0.008 mV, and the spectrum over the
eight periods read -35.73 dBc (loop bench at tt at commit efe2813, with two
held edges).

With three held edges and the settled drifts (bench code of commit e2054fb)
the last four levels spread 0.13, 0.16 and 0.18 dB and vctrl's period means
0.005, 0.013 and 0.016 mV at tt, ss and ff, and the transistor run started
within 0.05 mV and 0.2 ps of the lock point that its window holds.
