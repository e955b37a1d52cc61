Pulses' shift switched by skip instead of by the pulse
======================================================

Case
----

The first cold start of the new TRIM search in the model (logic bench case
cold at tt, N = 20, test parameters, commit a688e3f with the first draft of
the model) ended with trim_b at +2, ring B +0.10 % free-running, although
ring B had no offset and code 0 should have read fast at the last stage. The
samples printed at each edge showed ring B's lag against its lock phase
falling by 2 ps a period through the gap of 32, as ring B at +0.05 % should,
and then rising by 10 ps in the gap's last period before the pulse came
back.

Cause
-----

The model applied the pulses' shift (inj_shift, -0.3 % in the test files)
whenever inj_en was high and skip low. skip falls one reference cycle before
the edge whose pulse ends the gap, so the model slowed ring B through that
last period of the gap, in which no pulse had been given. At N = 20 that
added 12 ps of lag to every reading, the same as a flop 12 ps early.

Fix
---

The shift now follows the pulses themselves: it applies from a reference
edge that gave a pulse to the next edge. A gap therefore runs free from its
first withheld edge, and only the period after the last pulse before the gap
carries the shift, as the charge that pulse took from ring B's supply does on
the circuit. The readings at code 1 now fall by 2 ps a period through the whole gap.
The same case still ends at +2, because the period after the last pulse
keeps 12 ps of the test files' shift, more than the tt skew of 10 ps, so code
0 reads late. The shift that the plan gives, 0.1 % at most, is 4 ps at
N = 20.

Later change
------------

The deck runs of doc/notes/spur-offset-time-step.rst showed that a gap
reads ring B at its frequency between pulses to within 0.007 %, and that
most of the fitted shift comes from the free run's time step. With the
shift after pulses only, the model's search at ss ended at trim_b 0, and
the loop bench's whole top at that code ran ring B 0.094 % slow between
pulses with a spur of -33.85 dBc (loop bench at ss, commit 87665f0's
model). The model now applies the shift whenever inj_en is high, gaps
included, so its search reads ring B as the circuit's gap does.
