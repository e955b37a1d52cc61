Real-number model
=================

``model/talring_analog.sv`` is a phase-domain model of the analog top in
SystemVerilog with real-valued state. It has the controller-facing ports of
``talring`` and reads one corner's fitted parameters from a text file.
``model/talring_system.sv`` joins it to the unchanged controller RTL and to a
reference source that can be stopped. The model does its work at reference
edges and divider edges, never at ring edges, so a 40 us cold start takes
about 2 to 3 s in Icarus Verilog 13.

Ports
-----

.. list-table:: talring_analog
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - refclk
     - input
     - the reference (``ref`` of the analog top, renamed because ``ref`` is a SystemVerilog keyword)
   * - coarse[4:0], trim[2:0], trim_b[5:0], preset[1:0], ratio[4:0], inj_en, skip
     - input
     - controller outputs
   * - div, divb, late
     - output
     - ring A and ring B divider outputs, track sample
   * - temp_c
     - input, real
     - temperature, deg C
   * - offset_pct
     - input, real
     - frequency offset of both rings, %
   * - offset_b_pct
     - input, real
     - ring B's own extra offset, %

.. list-table:: talring_system
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - rst_n, reg_write, reg_addr, reg_wdata, reg_rdata, status
     - as on the controller
     -
   * - ref_run
     - input
     - the reference runs while high; it stops low after the cycle under way and restarts with a rising edge
   * - temp_c, offset_pct, offset_b_pct
     - input, real
     - passed to the model

The filter and the fine control start at 0 V, a cold start, or at the
voltage given by the plusarg ``+vctrl0=V``, which a bench uses to start the
loop near its lock point. A bench steps the reference phase by setting the real ``ref_step_ps`` inside
``talring_system``. The next rising reference edge comes that much later, and
the variable is then cleared, so a positive value is a reference that lags.

The parameter file is named by the parameter ``PARAMS`` (default
``model/params/tt.txt``) or by the plusarg ``+params=PATH``. Its format is
that of the model bench: one ``name value`` pair a line, ``#`` lines ignored.
A missing or repeated name, an unknown name, a line that is not a name and one
number, a band whose ``fa_lo``, ``fa_mid``, ``fa_hi`` are not increasing
with a positive ``kv``, a share outside 0 to 1, a lock edge that is not
positive, a ``lock_range`` that is not the smaller of ``lock_fast`` and
``lock_slow``, or a skew that is not within half of ring B's period at its
ratio stops the simulation with ``$fatal``. The track flop's three skews
(``skew_n14``, ``skew_n20``, ``skew_n24``, seconds, signed) follow
``pfine_pole_hz``.

Equations
---------

Ring A in band K runs at

    f_A = s_A clamp(fa_mid_K + kv_K (v_f - vdd/2), fa_lo_K, fa_hi_K)

    s_A = (1 + tc_per_c (T - temp_c)) (1 + offset_pct / 100)

where T is the temperature input and v_f is vctrl through the vtoi pole,
dv_f/dt = 2 pi pfine_pole_hz (vctrl - v_f). Its divider rises when ring A has
turned N times since the last rise, and div reaches the controller 30 ps
later with a duty of one half.

The filter has C2 (c2_f) from vctrl to ground and R (r_ohm) in series with C1
(c1_f):

    C2 dvctrl/dt = I - (vctrl - vc1) / R,  C1 dvc1/dt = (vctrl - vc1) / R

with I = icp_unit (4 + trim) while up alone is set, its negative while dn
alone is set, and zero otherwise. The pump's current falls linearly to zero
over the last 50 mV before either rail, its output compliance. While a preset
is applied, vctrl and vc1 both approach the tap (0.40, 0.50 or 0.60 vdd) with
a time constant of 16 ns, the ladder's 1 kohm on C1.

Between two events the pump current is constant, so vctrl has the form
a + b t + c exp(-t/tau), v_f follows in closed form, and so does the phase of
ring A while v_f stays inside the band's linear range. The next edge of div
is found by Newton's method to 1e-6 of a ring cycle. Where vctrl comes within
50 mV of a rail or v_f leaves the linear range, the interval is taken in steps
of 100 ps, each exact for its own start, with Simpson's rule on the clamped
frequency.

The phase detector sets up at each rising reference edge and dn at each rise
of ring A's divider. When both are set they are cleared at once, because the
pair carries no net current during the reset delay. While preset is not 00
both are held clear, and setting a preset clears them.

Ring B runs at f_B = s_B f_A with

    s_B = ringb_ratio (1 + trimb_step trim_b) (1 + inj_shift [inj_en]) (1 + offset_b_pct / 100)

and trim_b taken as two's complement. [inj_en] is 1 while inj_en is high,
gaps included. inj_shift (a negative number) is ring B between pulses
against the model bench's free run of ring B without its pulse path. A gap
of withheld pulses reads ring B at its frequency between pulses to within
0.007 % on transistors (doc/notes/spur-offset-time-step.rst), so the shift
holds through a gap as well. Most of the fitted shift is the time step of
the free run against that of the locked runs, not charge taken by the
pulses. theta, ring B's phase against the
injection pulse in ring B cycles, lies in -0.5 to 0.5 and is positive when
ring B is ahead. Between pulses it grows by N eps a reference period, where
eps = f_B / (N fref) - 1. At each rising reference edge with inj_en high and
skip low the pulse moves theta back by

    d(theta) = s_K abs(theta) + (1 - s_K) theta^2 / C_K  for abs(theta) < C_K, C_K beyond

with the sign of theta, where C_K = R_K = N_K lock_fast_K on the fast side
(theta > 0), C_K = A_K = N_K lock_slow_K on the slow side, and
N_K = round(fa_mid_K / fref). s_K, lock_fast_K and lock_slow_K come from the
model bench (see its document): the share share_K that one pulse takes back at
small offsets, and the largest offsets on each side that a locked run of the
transistors held on clkout. The step rises from the share at small offsets
to the whole offset at C_K, as the transfer of the transistors rises toward a
full reset at large offsets, and it never passes C_K. A locked ring B settles
where d(theta) = N eps, so it stays locked while N eps is within R_K fast and
A_K slow, which is lock_fast_K and lock_slow_K at the band's own ratio.
A single share s with no limit would hold ring B to s/(2N), 2.38 % at N = 20
for s = 0.95, beyond what clkout holds. Outside the range theta runs round,
and a phase that passes half a cycle between two pulses counts as a slipped
cycle in ``slips_b``. A ring B more than half a cycle a period off runs at
(N + 1) or (N - 1) times the reference, and either shows in its divided count.

The track flop samples ring B at every rising reference edge, with or
without pulses, before that edge's pulse acts. With x = -theta T, the time by
which ring B's outp fall lags its lock-phase fall (positive when ring B is
late) and T ring B's period,

    late = 1  exactly when  (x - skew) modulo T  lies in (0, T/2)

where skew is the time of the sample after the lock-phase fall plus the
flop's offset, interpolated linearly in N between ``skew_n14``, ``skew_n20``
and ``skew_n24`` and held beyond them. late changes 50 ps after the edge. A
ring B locked with pulses sits at x of about eps T_ref / share, so a plain
sample reads late only where that exceeds the skew. After a gap of M periods
ring B has drifted by about M eps T_ref, so the reading gives the sign of eps
once the drift passes the skew, until a fast ring B's drift passes
T/2 - skew and the reading aliases.

The pulse generator latches inj_en and skip as they were just before the
reference edge, so skip only takes effect between pulses. Ring B's
divider rises every N cycles of ring B. Its edge time is extrapolated from
the frequency at the last event, and the phase left over at the edge is
kept, so no edge is lost or counted twice.

Quantities for benches
----------------------

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - vctrl, vc1, vlag
     - filter node voltages and v_f, V
   * - freq_a, freq_b
     - ring frequencies at the last reference edge, Hz
   * - eps_b
     - ring B's error against N fref at the last reference edge, with the pulses' shift if it then applied
   * - eps_b_free
     - ring B's free-running error against N fref, without the pulses' shift
   * - sample_lag
     - x of the track flop's last sample, s
   * - gap_edges
     - reference edges whose pulse skip held off
   * - fine_position
     - v_f within the band's linear range, 0 to 1
   * - detector_error
     - time of ring A's divider edge less that of the last reference edge, s
   * - pinned, t_pinned
     - v_f outside the linear range with the loop closed, and the time that began, s
   * - pulses, edges_a, edges_b, ref_edges
     - event counts
   * - slips_b, t_slip
     - ring B's slipped cycles under the pulses, and the time of the last, s
   * - assertion_failures
     - total of the assertions below

Assertions
----------

.. list-table::
   :header-rows: 1

   * - Assertion
     - Checked
   * - The detector is idle while a preset is on (DR9)
     - at every rise of up or dn, and 1 ps after every change of preset to a value other than 00
   * - vctrl and vc1 stay within 0 and vdd
     - after every step of the state
   * - No injection pulse after a lost reference (DR11)
     - a reference gap of more than four periods forbids pulses for the next 64 reference edges

Each failure prints an ``ASSERTION`` line through ``$error`` and counts in
``assertion_failures``, which the logic bench checks in every case.

Limits of the model
-------------------

The model has no noise, no pump mismatch and no detector dead zone, so the
detector error settles to zero and the track flop never meets a sample near
its threshold that could read either way. On transistors the pump leaves a net charge of about -0.1 fC each
reference cycle at zero error, which holds the loop bench's settling run 5 to
6 ps late in lock at ff, and that offset is most of what parts the model from
the settling run after a step (see the note on the model and the settling run
at ff). The fine law is a line, the tangent at 0.50 vdd of the measured curve
in the fine band, so away from 0.50 vdd the model's gain departs from the
ring's by the bend of vtoi's S, under 1 % at the N = 20 lock point at ff.
It does not model locking of ring B at N +/- 1/2, which the injection bench
judges on transistors; a ring B outside its lock range slips instead. The
pulse's share and lock edges are measured in one band at N = 20 and carried
to the others, so a band whose pulse sits differently against its ring
period is not shown. The flop's skew is fitted at three ratios and does not
depend on band or offset, and the pulses' shift is one number for every band
and ends at the next reference edge. A runt that the buffer passes at the slow edge counts as an edge
in the transistor runs that set the edge, and the model has no runt.
Temperature acts on both rings through one coefficient, so ring B's trim does
not drift against ring A. Ring B's divided edge keeps a fixed place after the
reference edge while injected, and the simulation has no synchroniser
aperture, so the controller's count of ring B never reads one off as silicon
can (see the controller's synchronisers).

Test parameters
---------------

Until the model bench writes ``model/params``, the logic bench runs on
``tests/cases/logic_params``. These are test inputs, not fits. Their bands
follow f = A I^p in the ring current I, with A and p set by the first loop's
band 0 and band 31 at mid fine current (ring bench, schematic) and with the
plan's 3.5 LSB fine span, Kv scaled from the first loop's Kv at 5 GHz by the
wider span, tc_per_c of -1.5e-4 per deg C (the residual drift of the plan),
a lock range of 2.2 % at N = 20 in every band on both sides, a pulse that
takes back 0.9 of a small offset, pulses that slow ring B by 0.3 %, and a
track flop whose skew is the same at every ratio: +10 ps at tt, +18 ps at ss
and +4 ps at ff. The pulses' shift is three times the largest that the plan
gives, so the first stages of TRIM meet a larger bias than on the circuits.
