Pump unit from a pump held down
===============================

Case
----

On the pump with the 2.5 uA unit and the balance loop, the model bench gave
an icp_unit of 5.64 uA at tt with an 11.7 % departure from unit x (4 + trim),
and a loop bandwidth of 10.4 MHz at N = 20. The pump bench's pulsed runs give
about 2.4 uA.

Cause
-----

The bench held six pumps up or down into 0.50 vdd in one operating point and
fitted the mean of the up and down currents. The up currents were 9.53,
16.34 and 25.41 uA at trims 0, 3 and 7 (2.31 to 2.38 uA a unit), but the
down currents were 40.9, 66.4 and 94.4 uA. The balance loop holds the dump
node at vctrl by setting the down legs to what the up legs deliver between
pulses. With a pump held down nothing feeds the dump node, so the loop drives
the down legs to their limit, a state that the pump never reaches in use.

Fix
---

The unit is fitted to the up currents alone. The down currents are still
read and must flow the right way, and the balance loop makes them equal to
the up currents between pulses.
