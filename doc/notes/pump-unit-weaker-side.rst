Pump unit from the weaker side
==============================

Case
----

A planted fault that doubled the fins of the pump's always-on up leg
(``tests/faults/pump_up_stack.patch``) raised the model's bandwidth at
N = 20 from 6.75 to 9.61 MHz at tt and failed loop_bandwidth, while the
down legs stayed at 18.97 uA against 37.93 uA up.

Cause
-----

The model bench took the pump unit from the up currents alone, under the
belief that a balance loop set the down legs to the up legs. The balanced
pump had been withdrawn (doc/notes/cp-balance-loop.rst), and the replica
amplifier of the present pump sets the down legs from a replica up unit,
so the two sides can differ. Near lock the detector's static offset makes
the weaker side's pulse the wider one, and only that width follows the
phase, so the loop's small-signal gain is the weaker side's current. A
doubled up leg therefore leaves the bandwidth as it was and shifts the
detector's phase instead, by 52 ps in the settling run at tt (doc/faults.rst).

Fix
---

The bench fits the unit of each side over trims 0, 3 and 7 and keeps the
smaller, and logs both currents at trim 0. With nominal devices the sides
differ by 0.4 % at tt and less elsewhere, so ``make params`` at commit
c7270ec moved icp_unit by 0.005 % at tt and 0.27 % at ss and not at ff.
The planted model fault is now the filter resistor at twice its value,
and the pump case is listed as fault_pump_offset (doc/faults.rst).
