`timescale 1ps/1fs

module talring_analog #(
  parameter PARAMS = "model/params/tt.txt"
) (
  input  logic       refclk,
  input  logic [4:0] coarse,
  input  logic [2:0] trim,
  input  logic [5:0] trim_b,
  input  logic [1:0] preset,
  input  logic [4:0] ratio,
  input  logic       inj_en,
  input  logic       skip,
  output logic       div,
  output logic       divb,
  output logic       late,
  input  real        temp_c,
  input  real        offset_pct,
  input  real        offset_b_pct
);
  // fixed delays of the blocks, ps
  localparam real TRACK_PS     = 50.0;
  localparam real DIVIDER_PS   = 30.0;

  // preset ladder through 1 kohm onto C1, and the pump's output compliance
  localparam real PRESET_TAU_S = 16.0e-9;
  localparam real COMPLIANCE_V = 0.05;
  localparam real SUBSTEP_S    = 100.0e-12;
  localparam real PHASE_TOL    = 1.0e-6;

  // a reference gap longer than this many periods counts as lost
  localparam real LOST_PERIODS   = 4.0;
  localparam int  RETURN_EDGES   = 64;

  // fitted parameters
  real vdd, temp_fit, fref, tc_per_c, ringb_ratio, inj_shift, trimb_step;
  real icp_unit, r_ohm, c1_f, c2_f, pfine_pole_hz;
  real fa_lo [0:31];
  real fa_mid [0:31];
  real fa_hi [0:31];
  real kv [0:31];
  real lock_range [0:31];
  real share [0:31];
  real lock_fast [0:31];
  real lock_slow [0:31];

  // skew of the track flop's sample after ring B's lock-phase fall, plus its offset, at N = 14, 20, 24
  real skew [0:2];

  // pulse correction limits at the band's own ratio, ring B cycles a pulse
  real retard_max [0:31];
  real advance_max [0:31];

  // ring B's free-running turns, and its phase after the last pulse
  real turns_b, turns_b_last, theta_after, t_pulse_last;
  bit  pulsed_last;

  // state at t_state, s, V and ring cycles
  real t_state;
  real vctrl, vc1, vlag;
  real pos_a, pos_b;
  logic up, dn;

  // conditions of the present interval
  real  f_offset, f_gain, f_lo, f_hi, lin_lo, lin_hi;
  real  c_alpha, c_alpha1, c_slope, c_gamma, c_gamma1, c_tau, c_lag_gain, c_lag, c_vl0;
  bit   c_pumping;
  int   band, ratio_n;
  real  scale_a, scale_b, scale_b_free;
  real  tau_lag;
  logic held;
  logic pulses_on;
  logic skipped;

  // next divider edges, s
  real t_edge_a, t_edge_b;
  bit  edge_a_due;
  real t_last_ref;
  int  returning;

  // observed by the testbench
  real     freq_a, freq_b, eps_b, eps_b_free, fine_position;
  real     theta_b, sample_lag;
  integer  gap_edges;
  integer  slips_b;
  real     t_slip;
  real     detector_error;
  logic    pinned;
  real     t_pinned;
  integer  pulses;
  integer  edges_a, edges_b, ref_edges;
  integer  assertion_failures;
  integer  detector_during_preset;
  integer  pulses_after_loss;
  integer  rail_violations;

  integer  external_events = 0;
  integer  external_seen;
  bit      ref_rise = 1'b0;

  function automatic real clamp(input real x, input real lo, input real hi);
    return x < lo ? lo : (x > hi ? hi : x);
  endfunction

  // parameter file
  task automatic fail_params(input string path, input string message);
    $display("MODEL PARAMS ERROR %s: %s", path, message);
    $fatal(1, "talring_analog: bad parameter file %s: %s", path, message);
  endtask

  task automatic load_params(input string path);
    integer fd, fields, index;
    string  line, name, extra, tail, prefix;
    real    value;
    bit     seen_scalar [0:14];
    string  scalar_names [0:14];
    string  table_names [0:7];
    bit     seen_band [0:7][0:31];
    int     kind;

    scalar_names = '{"vdd", "temp_c", "fref_hz", "tc_per_c", "ringb_ratio", "inj_shift", "trimb_step", "icp_unit",
                     "r_ohm", "c1_f", "c2_f", "pfine_pole_hz", "skew_n14", "skew_n20", "skew_n24"};
    table_names = '{"fa_lo", "fa_mid", "fa_hi", "kv", "lock_range", "share", "lock_fast", "lock_slow"};
    for (int i = 0; i < 15; i++) seen_scalar[i] = 0;
    for (int j = 0; j < 8; j++)
      for (int k = 0; k < 32; k++) seen_band[j][k] = 0;

    fd = $fopen(path, "r");
    if (fd == 0) fail_params(path, "cannot open");
    while ($fgets(line, fd)) begin
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0) continue;
      if (name.substr(0, 0) == "#") continue;
      if (fields != 2) fail_params(path, {"not a name and a number: ", line});
      index = -1;
      kind = -1;
      for (int i = 0; i < 15; i++)
        if (name == scalar_names[i]) index = i;
      if (index < 0) begin
        for (int j = 0; j < 8; j++) begin
          prefix = table_names[j];
          if (name.len() == prefix.len() + 3 && name.substr(0, prefix.len() - 1) == prefix &&
              name.substr(prefix.len(), prefix.len()) == "_") kind = j;
        end
        if (kind < 0) fail_params(path, {"unknown name ", name});
        tail = name.substr(name.len() - 2, name.len() - 1);
        index = tail.atoi();
        if (index > 31 || $sformatf("%02d", index) != tail) fail_params(path, {"bad band in ", name});
      end
      if (kind < 0) begin
        if (seen_scalar[index]) fail_params(path, {"twice: ", name});
        seen_scalar[index] = 1;
        case (index)
          0:  vdd = value;
          1:  temp_fit = value;
          2:  fref = value;
          3:  tc_per_c = value;
          4:  ringb_ratio = value;
          5:  inj_shift = value;
          6:  trimb_step = value;
          7:  icp_unit = value;
          8:  r_ohm = value;
          9:  c1_f = value;
          10: c2_f = value;
          11: pfine_pole_hz = value;
          default: skew[index - 12] = value;
        endcase
      end else begin
        if (seen_band[kind][index]) fail_params(path, {"twice: ", name});
        seen_band[kind][index] = 1;
        case (kind)
          0: fa_lo[index] = value;
          1: fa_mid[index] = value;
          2: fa_hi[index] = value;
          3: kv[index] = value;
          4: lock_range[index] = value;
          5: share[index] = value;
          6: lock_fast[index] = value;
          default: lock_slow[index] = value;
        endcase
      end
    end
    $fclose(fd);

    // the tables of the frequency law first, then the pulse's and the flop's
    for (int i = 0; i < 12; i++)
      if (!seen_scalar[i]) fail_params(path, {"missing ", scalar_names[i]});
    for (int j = 0; j < 8; j++)
      for (int k = 0; k < 32; k++)
        if (!seen_band[j][k])
          fail_params(path, $sformatf("missing %s_%02d", table_names[j], k));
    for (int i = 12; i < 15; i++)
      if (!seen_scalar[i]) fail_params(path, {"missing ", scalar_names[i]});
    if (vdd <= 0.0 || fref <= 0.0 || r_ohm <= 0.0 || c1_f <= 0.0 || c2_f <= 0.0 ||
        icp_unit <= 0.0 || pfine_pole_hz <= 0.0)
      fail_params(path, "a value that must be positive is not");
    for (int i = 0; i < 3; i++)
      if (!(skew[i] < 0.5 / (skew_ratio(i) * fref) && skew[i] > -0.5 / (skew_ratio(i) * fref)))
        fail_params(path, $sformatf("%s is not within half of ring B's period at N = %0d", scalar_names[12 + i],
                                    int'(skew_ratio(i))));
    for (int k = 0; k < 32; k++) begin
      if (!(fa_lo[k] > 0.0 && fa_lo[k] < fa_mid[k] && fa_mid[k] < fa_hi[k] && kv[k] > 0.0))
        fail_params(path, $sformatf("band %0d is not ordered lo < mid < hi with kv > 0", k));
      if (!(share[k] > 0.0 && share[k] <= 1.0))
        fail_params(path, $sformatf("share_%02d is not in 0 to 1", k));
      if (!(lock_fast[k] > 0.0 && lock_slow[k] > 0.0))
        fail_params(path, $sformatf("band %0d has a lock edge that is not positive", k));
      if ((lock_fast[k] < lock_slow[k] ? lock_fast[k] : lock_slow[k]) - lock_range[k] > 1.0e-6 * lock_range[k] ||
          lock_range[k] - (lock_fast[k] < lock_slow[k] ? lock_fast[k] : lock_slow[k]) > 1.0e-6 * lock_range[k])
        fail_params(path, $sformatf("lock_range_%02d is not the smaller of its two edges", k));
      // the largest correction of one pulse, from each edge at the band's own ratio; a ring B
      // that needs a whole half cycle is not held
      retard_max[k] = clamp($floor(fa_mid[k] / fref + 0.5) * lock_fast[k], 1.0e-6, 0.5);
      advance_max[k] = clamp($floor(fa_mid[k] / fref + 0.5) * lock_slow[k], 1.0e-6, 0.5);
    end
  endtask

  // The correction of one pulse at ring B's phase theta before it. It takes back the share of a
  // small offset and rises to the whole offset at the side's largest correction, which it never
  // passes, as the transistors' transfer rises toward a full reset at large offsets.
  function automatic real pulse_step(input real theta, input int k);
    real largest, size;
    largest = theta < 0.0 ? advance_max[k] : retard_max[k];
    size = theta < 0.0 ? -theta : theta;
    size = size >= largest ? largest : share[k] * size + (1.0 - share[k]) * size * size / largest;
    return theta < 0.0 ? -size : size;
  endfunction

  function automatic real skew_ratio(input int i);
    return i == 0 ? 14.0 : (i == 1 ? 20.0 : 24.0);
  endfunction

  // the flop's skew at a ratio, linear in N between the fitted ratios and held beyond them
  function automatic real skew_at(input int n);
    if (n <= 14) return skew[0];
    if (n <= 20) return skew[0] + (skew[1] - skew[0]) * (n - 14) / 6.0;
    if (n <= 24) return skew[1] + (skew[2] - skew[1]) * (n - 20) / 4.0;
    return skew[2];
  endfunction

  // The track flop's reading when ring B's outp fall lags its lock-phase fall by lag seconds:
  // late exactly when lag - skew, taken modulo ring B's period, lies in the first half period.
  function automatic bit reads_late(input real lag, input real period, input int n);
    real wrapped;
    wrapped = (lag - skew_at(n)) / period;
    wrapped = wrapped - $floor(wrapped);
    return wrapped > 0.0 && wrapped < 0.5;
  endfunction

  // ring A frequency against the lagged fine control, before scale_a
  function automatic real band_freq(input real v);
    return clamp(f_offset + f_gain * v, f_lo, f_hi);
  endfunction

  // Coefficients of one interval, in which every mode gives
  // vctrl(t) = alpha + slope t + gamma exp(-t/tau), and vc1 likewise.
  // The pump current is held at its value at the start.
  task automatic prepare_from(input real v, input real v1, input real vl);
    real current, total, d0, d_end;
    if (held) begin
      c_tau    = PRESET_TAU_S;
      c_alpha  = vdd * (preset == 2'b01 ? 0.40 : (preset == 2'b10 ? 0.50 : 0.60));
      c_alpha1 = c_alpha;
      c_slope  = 0.0;
      c_gamma  = v - c_alpha;
      c_gamma1 = v1 - c_alpha;
      c_pumping = 1'b0;
    end else begin
      current = 0.0;
      if (up && !dn) current = icp_unit * (4.0 + trim) * clamp((vdd - v) / COMPLIANCE_V, 0.0, 1.0);
      if (dn && !up) current = -icp_unit * (4.0 + trim) * clamp(v / COMPLIANCE_V, 0.0, 1.0);
      total    = c1_f + c2_f;
      c_tau    = r_ohm * c1_f * c2_f / total;
      d0       = v - v1;
      d_end    = current * r_ohm * c1_f / total;
      c_alpha  = (c1_f * v1 + c2_f * v + c1_f * d_end) / total;
      c_alpha1 = c_alpha - d_end;
      c_slope  = current / total;
      c_gamma  = c1_f * (d0 - d_end) / total;
      c_gamma1 = c_gamma - (d0 - d_end);
      c_pumping = up != dn;
    end
    c_lag_gain = c_tau / (c_tau - tau_lag);
    c_lag      = vl - c_alpha + c_slope * tau_lag - c_gamma * c_lag_gain;
    c_vl0      = vl;
  endtask

  task automatic prepare();
    prepare_from(vctrl, vc1, vlag);
  endtask

  task automatic closed_form(input real dt, output real v, output real v1, output real vl,
                             output real phase, output bit linear);
    real e_tau, e_lag, integral;
    e_tau = $exp(-dt / c_tau);
    e_lag = $exp(-dt / tau_lag);
    v  = c_alpha + c_slope * dt + c_gamma * e_tau;
    v1 = c_alpha1 + c_slope * dt + c_gamma1 * e_tau;
    vl = c_alpha + c_slope * (dt - tau_lag) + c_gamma * c_lag_gain * e_tau + c_lag * e_lag;
    linear = c_vl0 >= lin_lo && c_vl0 <= lin_hi && vl >= lin_lo && vl <= lin_hi;
    if ((c_vl0 > lin_hi && vl > lin_hi) || (c_vl0 < lin_lo && vl < lin_lo)) begin
      // held at one end of the band for the whole step
      linear = 1;
      phase = scale_a * band_freq(vl) * dt;
    end else if (linear) begin
      integral = c_alpha * dt + c_slope * (0.5 * dt * dt - tau_lag * dt)
               + c_gamma * c_lag_gain * c_tau * (1.0 - e_tau) + c_lag * tau_lag * (1.0 - e_lag);
      phase = scale_a * (f_offset * dt + f_gain * integral);
    end else begin
      // Simpson on the clamped frequency; the caller keeps such steps short
      phase = scale_a * dt / 6.0 *
              (band_freq(c_vl0) + band_freq(vl) + 4.0 * band_freq(0.5 * (c_vl0 + vl)));
    end
  endtask

  // the state dt after t_state, without committing it
  task automatic evolve(input real dt, output real v, output real v1, output real vl,
                        output real phase);
    real left, h, step_phase;
    bit  linear;

    closed_form(dt, v, v1, vl, phase, linear);
    if (linear && (!c_pumping || (v > COMPLIANCE_V && v < vdd - COMPLIANCE_V &&
                                  vctrl > COMPLIANCE_V && vctrl < vdd - COMPLIANCE_V) ||
                   (c_slope == 0.0 && (v >= vdd - COMPLIANCE_V || v <= COMPLIANCE_V))))
      return;

    // near a rail or a frequency limit: short steps, each exact for its start
    v = vctrl;
    v1 = vc1;
    vl = vlag;
    phase = 0.0;
    left = dt;
    while (left > 0.0) begin
      h = left < SUBSTEP_S ? left : SUBSTEP_S;
      prepare_from(v, v1, vl);
      closed_form(h, v, v1, vl, step_phase, linear);
      phase = phase + step_phase;
      v = clamp(v, 0.0, vdd);
      left = left - h;
    end
    prepare();
  endtask

  task automatic advance(input real t);
    real v, v1, vl, phase;
    if (t <= t_state) return;
    evolve(t - t_state, v, v1, vl, phase);
    vctrl = v;
    vc1 = v1;
    vlag = vl;
    pos_a = pos_a + phase;
    pos_b = pos_b + phase * scale_b;
    turns_b = turns_b + phase * scale_b;
    t_state = t;
    prepare();

    if (vctrl < -1.0e-6 || vctrl > vdd + 1.0e-6 || vc1 < -1.0e-6 || vc1 > vdd + 1.0e-6) begin
      rail_violations++;
      assertion_failures++;
      $error("ASSERTION vctrl %.4f or vc1 %.4f outside the rails at %.3f ns", vctrl, vc1, t * 1e9);
    end
  endtask

  // next edge of ring A's divider, to a small fraction of a femtosecond
  task automatic plan_a();
    real turns, dt, v, v1, vl, phase, horizon;
    turns = ratio_n - pos_a;
    edge_a_due = 1'b1;
    if (turns <= 0.0) begin
      t_edge_a = t_state;
      return;
    end
    dt = turns / (scale_a * band_freq(vlag));

    // with the pump on, look no further than the next reference edge, which may stop it
    horizon = t_last_ref + 1.0 / fref + 50.0e-12 - t_state;
    if (c_pumping && t_last_ref >= 0.0 && horizon > 0.0 && dt > horizon) begin
      evolve(horizon, v, v1, vl, phase);
      if (phase < turns) begin
        t_edge_a = t_state + horizon;
        edge_a_due = 1'b0;
        return;
      end
    end

    for (int i = 0; i < 30; i++) begin
      evolve(dt, v, v1, vl, phase);
      if (phase - turns < PHASE_TOL && turns - phase < PHASE_TOL) break;
      dt = dt + (turns - phase) / (scale_a * band_freq(vl));
      if (dt < 1.0e-15) dt = 1.0e-15;
    end
    t_edge_a = t_state + dt;
  endtask

  // ring B's divider only feeds a counter, so its edge is extrapolated; the phase
  // left over at the edge stays in pos_b and no edge is lost
  task automatic plan_b();
    real turns;
    turns = ratio_n - pos_b;
    t_edge_b = turns <= 0.0 ? t_state : t_state + turns / (scale_a * scale_b * band_freq(vlag));
  endtask

  task automatic update_conditions();
    real trim_signed;
    band      = $isunknown(coarse) ? 0 : int'(coarse);
    ratio_n   = $isunknown(ratio) ? 20 : int'(ratio);
    if (ratio_n < 2) ratio_n = 2;
    held      = $isunknown(preset) ? 1'b1 : preset != 2'b00;
    pulses_on = inj_en === 1'b1;
    skipped   = skip === 1'b1;
    scale_a   = (1.0 + tc_per_c * (temp_c - temp_fit)) * (1.0 + offset_pct / 100.0);
    trim_signed = $isunknown(trim_b) ? 0.0 : real'($signed(trim_b));
    // ring B with its pulse path running is slower by inj_shift, and a gap of withheld pulses reads
    // it at that same frequency on transistors, so the shift holds while inj_en is high
    scale_b_free = ringb_ratio * (1.0 + trimb_step * trim_signed) * (1.0 + offset_b_pct / 100.0);
    scale_b   = scale_b_free * (1.0 + (pulses_on ? inj_shift : 0.0));
    f_gain    = kv[band];
    f_offset  = fa_mid[band] - kv[band] * 0.5 * vdd;
    f_lo      = fa_lo[band];
    f_hi      = fa_hi[band];
    lin_lo    = 0.5 * vdd - (fa_mid[band] - fa_lo[band]) / kv[band];
    lin_hi    = 0.5 * vdd + (fa_hi[band] - fa_mid[band]) / kv[band];
    if (held) begin
      up = 1'b0;
      dn = 1'b0;
    end
  endtask

  task automatic observe();
    freq_a = scale_a * band_freq(vlag);
    freq_b = freq_a * scale_b;
    eps_b  = freq_b / (ratio_n * fref) - 1.0;
    eps_b_free = freq_a * scale_b_free / (ratio_n * fref) - 1.0;
    fine_position = clamp((vlag - lin_lo) / (lin_hi - lin_lo), 0.0, 1.0);
    if ((vlag < lin_lo || vlag > lin_hi) && !held) begin
      if (!pinned) t_pinned = t_state;
      pinned = 1'b1;
    end else begin
      pinned = 1'b0;
    end
  endtask

  // external events wake the event loop through a count, which a level wait never misses
  always @(posedge refclk) begin
    ref_rise = 1'b1;
    external_events = external_events + 1;
  end

  always @(coarse or trim or trim_b or preset or ratio or inj_en or skip or temp_c or offset_pct or offset_b_pct)
    external_events = external_events + 1;

  // independent checks of the detector hold
  always @(posedge up or posedge dn)
    if (preset !== 2'b00) begin
      detector_during_preset++;
      assertion_failures++;
      $error("ASSERTION detector active with preset %b at %.3f ns", preset, $realtime / 1000.0);
    end

  always @(preset)
    if (preset !== 2'b00) begin
      #1;
      if (up || dn) begin
        detector_during_preset++;
        assertion_failures++;
        $error("ASSERTION detector not held 1 ps after preset %b at %.3f ns", preset, $realtime / 1000.0);
      end
    end

  real t_now;
  real t_next;
  real wait_ps;
  bit  ref_edge;
  bit  replan;
  real offset_b;
  real correction, unwrapped;

  initial begin
    string path;
    path = PARAMS;
    void'($value$plusargs("params=%s", path));
    load_params(path);

    tau_lag = 1.0 / (6.283185307179586 * pfine_pole_hz);
    if (tau_lag == PRESET_TAU_S || tau_lag == r_ohm * c1_f * c2_f / (c1_f + c2_f))
      tau_lag = 1.001 * tau_lag;
    t_state = 0.0;
    vctrl = 0.0;
    void'($value$plusargs("vctrl0=%f", vctrl));
    vc1 = vctrl;
    vlag = vctrl;
    pos_a = 0.0;
    pos_b = 0.5;
    up = 1'b0;
    dn = 1'b0;
    div = 1'b0;
    divb = 1'b0;
    late = 1'b0;
    t_last_ref = -1.0;
    returning = 0;
    pinned = 1'b0;
    t_pinned = -1.0;
    theta_b = 0.0;
    sample_lag = 0.0;
    gap_edges = 0;
    slips_b = 0;
    t_slip = -1.0;
    turns_b = 0.0;
    turns_b_last = 0.0;
    theta_after = 0.0;
    t_pulse_last = -1.0;
    pulsed_last = 1'b0;
    detector_error = 0.0;
    pulses = 0;
    edges_a = 0;
    edges_b = 0;
    ref_edges = 0;
    assertion_failures = 0;
    detector_during_preset = 0;
    pulses_after_loss = 0;
    rail_violations = 0;
    external_seen = external_events;
    update_conditions();
    prepare();
    plan_a();
    plan_b();
    observe();

    forever begin
      t_next = t_edge_a < t_edge_b ? t_edge_a : t_edge_b;
      wait_ps = t_next * 1.0e12 - $realtime;
      if (external_events == external_seen && wait_ps > 0.0) begin
        fork
          #(wait_ps < 0.001 ? 0.001 : wait_ps);
          wait (external_events != external_seen);
        join_any
        disable fork;
      end
      t_now = $realtime * 1.0e-12;
      advance(t_now);
      replan = 1'b0;

      if (external_events != external_seen) begin
        external_seen = external_events;
        ref_edge = ref_rise;
        ref_rise = 1'b0;

        // the pulse generator and the track flop act on the controller's outputs
        // from before this edge
        if (ref_edge) begin
          ref_edges++;
          if (t_last_ref >= 0.0 && t_now - t_last_ref > LOST_PERIODS / fref)
            returning = RETURN_EDGES;
          else if (returning > 0)
            returning--;
          t_last_ref = t_now;

          // the track flop samples ring B at every edge, before the pulse acts
          offset_b = (pos_b - 0.5) - $floor(pos_b);
          sample_lag = -offset_b / (scale_a * scale_b * band_freq(vlag));
          late <= #(TRACK_PS) reads_late(sample_lag, 1.0 / (scale_a * scale_b * band_freq(vlag)), ratio_n);
          if (pulses_on && skipped) gap_edges++;

          if (pulses_on && !skipped) begin
            pulses++;
            if (returning > 0) begin
              pulses_after_loss++;
              assertion_failures++;
              $error("ASSERTION injection pulse %0d edges after a lost reference at %.3f ns",
                     RETURN_EDGES - returning, t_now * 1e9);
            end

            // a phase that ran past half a cycle since the last pulse is a slipped cycle
            if (pulsed_last && t_now - t_pulse_last < 1.5 / fref) begin
              unwrapped = theta_after + (turns_b - turns_b_last) - ratio_n;
              if (unwrapped >= 0.5 || unwrapped < -0.5) begin
                slips_b++;
                t_slip = t_now;
              end
            end
            theta_b = offset_b;

            correction = pulse_step(offset_b, band);
            pos_b = pos_b - correction;
            theta_after = offset_b - correction;
            turns_b_last = turns_b;
            t_pulse_last = t_now;
          end
          pulsed_last = pulses_on && !skipped;

          if (!held) begin
            up = 1'b1;
            if (dn) begin
              up = 1'b0;
              dn = 1'b0;
            end
          end
          observe();
        end

        update_conditions();
        replan = 1'b1;
      end

      // ring A's divider; up and down together carry no net current, so the
      // detector's reset is taken at once
      if (pos_a >= ratio_n - 1.0e-5 || (edge_a_due && t_edge_a <= t_now + 1.0e-15)) begin
        pos_a = pos_a - ratio_n;
        edges_a++;
        if (t_last_ref >= 0.0) begin
          detector_error = t_now - t_last_ref;
          if (detector_error > 0.5 / fref) detector_error = detector_error - 1.0 / fref;
        end
        div <= #(DIVIDER_PS) 1'b1;
        div <= #(DIVIDER_PS + 0.5e12 * ratio_n / (scale_a * band_freq(vlag))) 1'b0;
        if (!held) begin
          dn = 1'b1;
          if (up) begin
            up = 1'b0;
            dn = 1'b0;
          end
        end
        replan = 1'b1;
      end

      // ring B's divider
      if (pos_b >= ratio_n - 1.0e-5 || t_edge_b <= t_now + 1.0e-15) begin
        pos_b = pos_b - ratio_n;
        edges_b++;
        divb <= #(DIVIDER_PS) 1'b1;
        divb <= #(DIVIDER_PS + 0.5e12 * ratio_n / (scale_a * scale_b * band_freq(vlag))) 1'b0;
      end

      if (replan || (!edge_a_due && t_edge_a <= t_now + 1.0e-15)) begin
        prepare();
        plan_a();
      end
      plan_b();
    end
  end
endmodule
