Planted faults
==============

Four slips that a designer could make are kept as patches under
``tests/faults/``, each with a ``[[fault]]`` entry at the end of
``signoff/talring.toml``. For each entry signoff applies the patch with
``patch -p1`` to a copy of the project and reruns the entry's row at every
corner of that row. The fault is caught only when the row misses with a clean
figure, so a crash or a failed run does not count. The first lines of each
patch say that it is a deliberate test bug and what it plants, and
``tests/test_faults.py`` checks that and that each patch applies to the tree.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 14 30 16 20 20

   * - Name
     - Slip and where
     - Row that catches it
     - Figure with the fault
     - Clean figure
   * - fault_circuit_model
     - The loop filter's resistor R1 in ``analog/lpf.sp`` entered as 19.2k in
       place of 9.6k (``tests/faults/filter_resistor.patch``).
     - loop_bandwidth, at most 8 MHz (model bench, tt, ss and ff)
     - 8.50 MHz and a phase margin of 50.8 deg at tt (clean-clone run at
       76fa34b)
     - 5.18 MHz and 66.3 deg at tt (the same run)
   * - fault_circuit
     - The pull-down of side a's restoring inverter in the output buffer,
       Nresa_n in ``analog/buffer.sp``, drawn with 1 fin in place of 4
       (``tests/faults/buffer_restoring_inverter.patch``).
     - duty_low, at least 47 % (buffer bench, tt, ss and ff)
     - 42.52 % at ss
     - 47.93 % at ss
   * - fault_logic
     - trim_forced left out of the reset branch of ``logic/talring_regs.sv``
       (``tests/faults/trim_register_reset.patch``).
     - reset_unknowns, at most 0 (logic bench, tt)
     - 3
     - 0
   * - fault_layout
     - The divider clocks div and divb of the controller's SDC,
       ``flow/constraint.sdc``, given the ring's 7 GHz period of 143 ps in
       place of the divided clock's 2000 ps
       (``tests/faults/layout_divider_period.patch``).
     - setup_slack, at least 0 ns (flow bench, once)
     - -0.422 ns at the slow library, -0.138 ns at the fast one
     - 1.331 and 1.668 ns

Runs
----

Each figure with the fault comes from ``signoff sim signoff/talring.toml
BENCH --corner C`` at the one corner shown, in a copy of commit a00b55d
with the patch applied, except where a later commit is named.
The clean figures come from the clean-clone
sign-off run at 6525576, whose circuits and logic are those of a00b55d.
The buffer figures are from the schematic. The bandwidth is the model's,
from the model bench's own block runs of the schematic at tt. The reset
test is an Icarus simulation of the controller.

The model bench reads R, C1 and C2 from the lpf netlist, and the loop's
crossover follows R above the zero, so R at twice its value moves the
bandwidth at N = 20 from 5.18 to 8.50 MHz at tt, from 5.79 to 8.52 MHz at
ss and from 4.82 to 8.44 MHz at ff, with margins of 50.8, 41.5 and
60.0 deg (the fault's rerun in the clean-clone run at 76fa34b, model;
1043, 917 and 1316 CPU s). The fault also moves
phase_margin, the stretch rows over the ratios and params_file, but its
entry reruns loop_bandwidth alone.

The first fault of this kind doubled the fins of the pump's always-on up
leg (``tests/faults/pump_up_stack.patch``, kept without an entry). It
was caught at tt (9.61 MHz) only while the model bench fitted the pump
unit from the up currents alone. Near lock the detector's static offset
leaves the weaker side's pulse the wider one, and only that width follows
the phase, so the loop's gain is the weaker side's current, and the bench
now fits each side and keeps the weaker one. With that fit the doubled up
leg leaves the unit and the bandwidth as they were, as it leaves the
small-signal gain of the loop near lock. Its real effect is a static phase offset at the detector of
tens of ps. ``signoff sim`` of the loop bench at tt in a copy of commit
3ea61ec with the patch found a static lag of -39.4 ps in its open-loop
runs, against 4.0 ps clean, and its settling run ended with a lock error
of 52.44 ps against the 20 ps of lock_corners. The bench then stops
before the transistor run, because that run needs a locked start, so the
row is failed by a stopped run and not by a figure, which signoff does
not count as a catch.

In the buffer the weak pull-down makes ya fall late, so the output's
rising edge comes about 10 ps late while its falling edge stays where it
was. The nominal sample's duty cycle at ss falls from 50.30 to 45.03 %
on ring B and from 50.24 to 45.21 % on ring A, and the least over both
rings of the 64 seeded samples is 42.52 %. The clocks swing fully in the nominal run and in sample 3 of
seed deck 1, the two that were plotted, and every seeded ring runs at
4.99 to 5.05 GHz with its single periods' duty spread at most 0.15 %. On the stand-in edges of
``benches/blocks/buffer_vring.sp`` at ss the same slip gave 45.8 % and the
pull-up at 1 fin 54.6 %, so duty_high would catch the other slip.

Without its reset, trim_forced holds unknowns until the TRIM register is
written. The pump trim output stays known, because trim_force resets to 0
and selects the calibrated trim. The reset test reads every register after
the release, and the read of address 3 returns ``00000xxx``. The logic
bench's own cases never write or read the TRIM register, so they give the
same 33 failures as the clean logic.

The layout fault constrains the ring A and ring B counters as if they ran on
the undivided ring. The flow then repairs and routes the controller for
that period and cannot close it: at the slow library the data of ring A's
counter arrives 604 ps after the divider edge, clock latency included,
against 182 ps required. The figures come from ``signoff sim
signoff/talring.toml flow --corner tt`` in a copy of commit 628275f with
the patch applied (803 CPU s). Hold slack (5.3 ps) and the route (no
violation) still pass there, so only setup_slack catches it. The clean
figures are those of ``make flow`` at 628275f.

A hold margin of the wrong sign in ``flow/config.mk`` (HOLD_SLACK_MARGIN
of -30 ps in place of 30) was tried first as the layout fault and is not
caught. The flow then repairs only hold paths worse than -30 ps, and the
routed block still had 1.9 ps of hold slack at the fast library. A reference period written in
ns (4 in place of 4000) was tried too. Its timing repair was still
iterating after about nine minutes, longer than the whole clean flow takes,
and the run was stopped.

Sign-off run
------------

The clean-clone ``.ci/run`` at commit 05798b2 caught every fault, in 570 s
and 48.4 CPU minutes on top of the spec step. The run at f8b7578 gave the
same figures in 501 s and 40.9 CPU minutes (model 21.2, buffer 10.1, flow
8.0, logic 1.6).

.. list-table:: Faults in the clean-clone run at 05798b2
   :header-rows: 1

   * - Fault
     - Row
     - tt
     - ss
     - ff
     - CPU minutes
   * - fault_circuit_model
     - loop_bandwidth (MHz, model)
     - 10.48
     - 7.54
     - 12.75
     - 24.6
   * - fault_circuit
     - duty_low (%, schematic)
     - 44.45
     - 42.52
     - 45.32
     - 12.6
   * - fault_logic
     - reset_unknowns
     - 3
     -
     -
     - 1.8
   * - fault_layout
     - setup_slack (ns, routed controller)
     - -0.4222
     -
     -
     - 9.4

The filter fault passes at ss, where the clean bandwidth is lowest, and is
caught at tt and ff. The buffer fault misses at every corner.
