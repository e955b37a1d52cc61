Model and settling run part at ff
=================================

Case
----

At ff the loop bench's settling run (band 9, pump trim 0, 100 ps reference
step) and the real-number model, started the same way, parted by 28.44 % of
the step against the 20 % limit (loop bench at ff, commit 8151df6, with the
cells of commit 4f8ba42). The settling run's detector error
fell faster than the model's after the step and overshot to 36.9 ps against
the model's 17.1 ps. At tt and ss the gap was 6.90 % and 3.79 %.

Cause
-----

The settling run did not start in lock. Its ring A follows a quadratic in
v(pfine), which fits the five fine runs of band 9 to 0.14 MHz, and vtoi gives
v(pfine) against vctrl as an S. The start voltage came from a second
quadratic, straight in vctrl through the same five runs, whose residuals reach
7 MHz because it cannot follow the S. At the start voltage of 0.3448 V the
run's v(pfine) was 0.4319 V, where its ring ran at 4.9946 GHz, 5.4 MHz
(0.11 %) under 20 times the reference, and the run settled at 0.3463 V. The
step therefore came with a frequency step that added 4.3 ps a reference cycle
to the detector error, which the model, started at its own lock point, did not
have. Started 1.8 mV under its lock point in its step testbench, on the same
parameter file, the model came within 8.5 % of the same settling run.

The same S put the model's kv, the slope at 0.50 vdd of the quadratic in
vctrl, 8 % under the slope of the fine runs at 0.50 vdd (2.98 against
3.24 GHz/V), so the model's loop was slower than the circuit's.

Three other causes were looked at and are small. A pump pulse after the
100 ps step moves vctrl by 5 to 6 mV within the cycle (its charge on C2), not
by Icp R, so vtoi stays in its linear range. vtoi's response to vctrl falls
from 0.585 V/V at low frequency to a plateau of 0.39 V/V above 100 MHz (AC run
of the model bench), but a linear response keeps the area of each kick of
vctrl and so the phase that ring A gains from it, and it adds about a
nanosecond of delay. The pump's charge a cycle, taken from C1 and C2 between
pulses, is 18.4 to 19.6 uA times the detector error against the model's
20.6 uA, with a net charge of about -0.1 fC a cycle at zero error, which holds
the settling run about 5 to 6 ps late in lock. The model has no pump offset,
and that offset is most of the gap that is left.

Fix
---

The loop bench now starts the settling run where the fine law crosses N times
the reference. The fine law is the ring's pfine quadratic of a cubic through
the five runs' v(pfine) against vctrl, and it also gives the model's kv at
0.50 vdd, the loop gain at lock for the bandwidth figures and ring A's
frequency under ring B in ringb_ratio. The whole top's transistor run keeps
the quadratic's start, because from the fine law's start at ff its divider
gave an extra edge eight ring cycles after its first and the loop fell out
of lock.

.. list-table:: Attempts, step_error_pct of the loop bench (model against the settling run)
   :header-rows: 1

   * - Attempt
     - Change
     - Commit
     - tt
     - ss
     - ff
   * - 1
     - the model and bench as they were
     - 8151df6
     - 6.90 (clean-clone run at 21fc19e)
     - 3.79 (clean-clone run at 21fc19e)
     - 28.44
   * - 2
     - settling run started at the fine law's lock point
     - 3c120cd
     - not run
     - not run
     - 9.20 (compared after the bench stopped in the transistor run)
   * - 3
     - kv, the gain at lock and ringb_ratio from the fine law
     - ee202e1
     - 7.63
     - 4.62
     - 5.73

Status
------

Closed. model_agreement is met at every corner at commit ee202e1 (loop bench
at tt, ss and ff, 26.2, 27.7 and 28.2 CPU minutes). The model's pump still has
no offset, which is now the largest part of the gap at ff (see the closed-loop
document).
