`timescale 1ps/1fs

module tb_logic;
  localparam real WINDOW_US = 0.512;
  localparam real LOCK_LIMIT_US = 200.0;
  localparam real TRIM_LIMIT_US = 10.0;
  localparam real SPUR_WINDOW_PCT = 0.09;
  localparam real FLOP_OFFSET_S = 5.0e-12;

  logic       rst_n;
  logic       ref_run;
  logic       reg_write;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  wire  [7:0] reg_rdata;
  wire  [4:0] status;
  real        temp_c;
  real        offset_pct;
  real        offset_b_pct;

  talring_system dut (
    .rst_n(rst_n), .ref_run(ref_run), .reg_write(reg_write), .reg_addr(reg_addr),
    .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .status(status),
    .temp_c(temp_c), .offset_pct(offset_pct), .offset_b_pct(offset_b_pct)
  );

  string  case_name;
  integer failures = 0;
  integer checks = 0;
  integer ratio_n = 20;
  bit     trace = 0;
  real    t_release_us;

  // monitors over the whole run
  integer fallbacks = 0;
  integer inj_en_rises = 0;
  integer inj_rises = 0;
  integer calfail_rises = 0;
  real    fine_min = 1.0;
  real    fine_max = 0.0;
  bit     watch_fine = 0;

  localparam int ADDR_RATIO = 0, ADDR_BAND = 1, ADDR_INJ = 2, ADDR_TRIM = 3, ADDR_TRIM_B = 4;

  function automatic string word(input bit condition, input string yes, input string no);
    if (condition) return yes;
    return no;
  endfunction

  function automatic real now_us();
    return $realtime / 1.0e6;
  endfunction

  function automatic string state_name();
    return dut.u_ctrl.u_calib.state.name();
  endfunction

  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (ok) begin
      $display("CHECK PASS %s %s: %s", case_name, name, detail);
    end else begin
      failures++;
      $display("CHECK FAIL %s %s: %s", case_name, name, detail);
    end
  endtask

  task automatic reg_wr(input int addr, input int data);
    @(negedge dut.refclk);
    reg_write = 1'b1;
    reg_addr = addr[2:0];
    reg_wdata = data[7:0];
    @(negedge dut.refclk);
    reg_write = 1'b0;
  endtask

  task automatic wait_us(input real us);
    #(us * 1.0e6);
  endtask

  task automatic wait_inj(input real limit_us, output real t_us);
    real t_end;
    t_end = now_us() + limit_us;
    t_us = -1.0;
    while (now_us() < t_end) begin
      if (status[2] === 1'b1) begin
        t_us = now_us();
        return;
      end
      #(10000);
    end
  endtask

  task automatic wait_calfail(input real limit_us, output real t_us);
    real t_end;
    t_end = now_us() + limit_us;
    t_us = -1.0;
    while (now_us() < t_end) begin
      if (status[3] === 1'b1) begin
        t_us = now_us();
        return;
      end
      #(10000);
    end
  endtask

  // monitors
  always @(dut.u_ctrl.u_calib.state) begin
    if (dut.u_ctrl.u_calib.state.name() == "COARSE" && rst_n === 1'b1 && $realtime > 0)
      fallbacks++;
  end
  always @(posedge dut.inj_en) inj_en_rises++;

  // time spent in TRIM, printed each time it is left
  bit  in_trim = 0;
  real t_trim_start = -1.0;
  real trim_us = -1.0;
  always @(dut.u_ctrl.u_calib.state) begin
    if (dut.u_ctrl.u_calib.state.name() == "TRIM" && !in_trim) begin
      in_trim = 1;
      t_trim_start = now_us();
    end else if (dut.u_ctrl.u_calib.state.name() != "TRIM" && in_trim) begin
      in_trim = 0;
      trim_us = now_us() - t_trim_start;
      #1;
      $display("TRIM_TIME %s %.3f %s status=%b trim_b=%0d", case_name, trim_us, state_name(), status,
               $signed(dut.trim_b));
    end
  end
  always @(posedge status[2]) inj_rises++;
  always @(posedge status[3]) calfail_rises++;

  // INJ reported within two windows of a slip of ring B
  integer inj_unlocked = 0;
  always @(posedge dut.refclk)
    if (status[2] === 1'b1 && dut.u_analog.t_slip >= 0.0 && $realtime * 1.0e-12 - dut.u_analog.t_slip < 2.0e-6 * WINDOW_US)
      inj_unlocked++;

  always @(posedge dut.refclk)
    if (watch_fine) begin
      if (dut.u_analog.fine_position < fine_min) fine_min = dut.u_analog.fine_position;
      if (dut.u_analog.fine_position > fine_max) fine_max = dut.u_analog.fine_position;
    end

  task automatic print_step();
    $display("STEP t_us=%.3f state=%s band=%0d trim=%0d trim_b=%0d preset=%b status=%b vctrl=%.4f",
             now_us() - t_release_us, state_name(), dut.coarse, dut.trim, $signed(dut.trim_b),
             dut.preset, status, dut.u_analog.vctrl);
  endtask

  always @(dut.u_ctrl.u_calib.state or dut.coarse or dut.trim or dut.trim_b or dut.preset or status)
    if (trace && rst_n === 1'b1) print_step();

  // the open-loop count difference between the presets, for GAIN
  function automatic real expected_gain_counts(input int band);
    real f_low, f_high, f_mid, kv, vdd, scale;
    vdd = dut.u_analog.vdd;
    kv = dut.u_analog.kv[band];
    f_mid = dut.u_analog.fa_mid[band];
    f_low = f_mid + kv * (0.40 * vdd - 0.5 * vdd);
    f_high = f_mid + kv * (0.60 * vdd - 0.5 * vdd);
    if (f_low < dut.u_analog.fa_lo[band]) f_low = dut.u_analog.fa_lo[band];
    if (f_high > dut.u_analog.fa_hi[band]) f_high = dut.u_analog.fa_hi[band];
    scale = dut.u_analog.scale_a;
    return 8.0 * 128.0 * scale * (f_high - f_low) / (ratio_n * dut.u_analog.fref);
  endfunction

  // ring A's count at 0.50 vdd in a band, as COARSE sees it
  function automatic real coarse_count(input int band);
    return 128.0 * dut.u_analog.scale_a * dut.u_analog.fa_mid[band] / (ratio_n * dut.u_analog.fref);
  endfunction

  // a window count reads the true count rounded either way, so every such
  // reading is tried
  // DR7: whether COARSE's rule can keep this band for some reading of each count
  function automatic bit choice_possible(input int chosen, input bit up);
    int  step, band;
    bit  reachable, possible, crossed, back;
    real reading_here, reading_prior;
    possible = 0;
    if ((up ? $ceil(coarse_count(16)) : $floor(coarse_count(16))) == 128.0 && chosen == 16) possible = 1;
    reachable = up ? $floor(coarse_count(16)) < 128.0 : $ceil(coarse_count(16)) > 128.0;
    step = up ? 1 : -1;
    band = 16 + step;
    while (reachable && band >= 0 && band <= 31) begin
      // the search stops on this band when a reading is on the other side
      for (int here = 0; here < 4; here++) begin
        reading_here = here[0] ? $ceil(coarse_count(band)) : $floor(coarse_count(band));
        reading_prior = here[1] ? $ceil(coarse_count(band - step)) : $floor(coarse_count(band - step));
        crossed = up ? reading_here >= 128.0 && reading_prior < 128.0
                     : reading_here <= 128.0 && reading_prior > 128.0;
        back = (reading_prior > 128.0 ? reading_prior - 128.0 : 128.0 - reading_prior) <
               (reading_here > 128.0 ? reading_here - 128.0 : 128.0 - reading_here);
        if (crossed && chosen == (back ? band - step : band)) possible = 1;
      end

      // it goes on only while a reading is still on the first side
      reachable = up ? $floor(coarse_count(band)) < 128.0 : $ceil(coarse_count(band)) > 128.0;
      if (reachable && (band == 0 || band == 31) && chosen == band) possible = 1;
      band = band + step;
    end
    return possible;
  endfunction

  task automatic check_band_choice();
    int  band;
    bit  up;
    band = dut.coarse;
    up = dut.u_ctrl.u_calib.up;
    check(dut.u_ctrl.u_calib.retried == 1'b0 && (choice_possible(band, 1'b0) || choice_possible(band, 1'b1)),
          "band_choice",
          $sformatf("band %0d at %.2f counts, band below %.2f, band above %.2f", band, coarse_count(band),
                    band > 0 ? coarse_count(band - 1) : 0.0, band < 31 ? coarse_count(band + 1) : 0.0));
  endtask

  function automatic int trim_for(input real counts);
    int code;
    if (counts <= 0.0) return 7;
    code = int'($floor(440.0 / counts + 0.5)) - 4;
    return code < 0 ? 0 : (code > 7 ? 7 : code);
  endfunction

  // checks of a locked part
  task automatic check_locked(input string label);
    real error_a, detector_ps;
    error_a = dut.u_analog.freq_a / (ratio_n * dut.u_analog.fref) - 1.0;
    detector_ps = dut.u_analog.detector_error * 1.0e12;
    check(status[2:1] === 2'b11 && state_name() == "LOCKED", {label, "_locked"},
          $sformatf("state %s status %b", state_name(), status));
    check(error_a < 1.0e-4 && error_a > -1.0e-4, {label, "_ring_a"},
          $sformatf("ring A %.4f %% from N x fref", error_a * 100.0));
    check(detector_ps < 5.0 && detector_ps > -5.0, {label, "_detector"},
          $sformatf("detector error %.3f ps", detector_ps));
    check_spur_window({label, "_ring_b"});
    check(dut.u_analog.fine_position > 0.1 && dut.u_analog.fine_position < 0.9, {label, "_fine"},
          $sformatf("fine control at %.3f of its span, band %0d", dut.u_analog.fine_position, dut.coarse));
  endtask

  // ring B's offset with its pulses after TRIM, which the spur follows, against the target that the
  // controller adds
  function automatic real target_pct();
    return 100.0 * dut.u_analog.trimb_step * real'(dut.u_ctrl.target);
  endfunction

  task automatic check_spur_window(input string label);
    real offset;
    offset = 100.0 * dut.u_analog.eps_b;
    check(offset - target_pct() < SPUR_WINDOW_PCT && target_pct() - offset < SPUR_WINDOW_PCT, label,
          $sformatf("ring B with its pulses %+.4f %% against the target %+.4f %%, trim_b %0d", offset, target_pct(),
                    $signed(dut.trim_b)));
  endtask

  task automatic check_trim_time(input string label);
    check(trim_us > 0.0 && trim_us < TRIM_LIMIT_US && status[2] === 1'b1, label,
          $sformatf("TRIM took %.3f us, status %b", trim_us, status));
  endtask

  // the track flop's skew at every ratio moved from the fitted value by delta seconds
  real skew_fitted [0:2];
  bit  skew_saved = 0;
  task automatic set_skew(input real delta);
    if (!skew_saved) begin
      for (int i = 0; i < 3; i++) skew_fitted[i] = dut.u_analog.skew[i];
      skew_saved = 1;
    end
    for (int i = 0; i < 3; i++) dut.u_analog.skew[i] = skew_fitted[i] + delta;
  endtask

  // waits for TRIM to reach a stage with a gap of at least 2^stage periods
  task automatic wait_stage(input int stage, input real limit_us, output bit reached);
    real t_end;
    t_end = now_us() + limit_us;
    reached = 0;
    while (now_us() < t_end) begin
      @(posedge dut.refclk);
      if (state_name() == "TRIM" && dut.u_ctrl.u_trim.phase.name() != "IDLE" && dut.u_ctrl.u_trim.stage >= stage) begin
        reached = 1;
        return;
      end
    end
  endtask

  task automatic check_model(input string label);
    check(dut.u_analog.assertion_failures == 0, {label, "_assertions"},
          $sformatf("%0d model assertions (detector during preset %0d, pulses after loss %0d, rails %0d)",
                    dut.u_analog.assertion_failures, dut.u_analog.detector_during_preset,
                    dut.u_analog.pulses_after_loss, dut.u_analog.rail_violations));
  endtask

  task automatic start(input real offset, input real offset_b, input real temperature);
    offset_pct = offset;
    offset_b_pct = offset_b;
    temp_c = temperature;
    #20000;
    rst_n = 1'b1;
    t_release_us = now_us();
    if (trace) print_step();
    // the register port is out of reset from the third reference cycle
    repeat (3) @(posedge dut.refclk);
    if (ratio_n != 20) reg_wr(ADDR_RATIO, ratio_n);
  endtask

  // cold start to injection lock, then 20 windows held
  task automatic case_cold(input real offset);
    real t_lock, gain, expected;
    int  trim_expected;
    start(offset, 0.0, dut.u_analog.temp_fit);
    wait_inj(LOCK_LIMIT_US, t_lock);
    check(t_lock > 0.0, "lock_time",
          $sformatf("INJ %s at N = %0d, offset %.3f %%", word(t_lock > 0.0, "reached", "not reached"),
                    ratio_n, offset));
    if (t_lock < 0.0) return;
    $display("LOCK_TIME %s %.3f", case_name, t_lock - t_release_us);
    check_trim_time("trim_time");

    check_band_choice();
    expected = expected_gain_counts(dut.coarse);
    gain = real'(dut.u_ctrl.u_calib.sum_high) - real'(dut.u_ctrl.u_calib.sum_low);
    trim_expected = trim_for(expected);
    check(gain > 0.9 * expected - 4.0 && gain < 1.1 * expected + 4.0, "gain_counts",
          $sformatf("GAIN counted %.0f against %.1f open loop", gain, expected));
    check(int'(dut.trim) >= trim_expected - 1 && int'(dut.trim) <= trim_expected + 1, "pump_trim",
          $sformatf("trim %0d against %0d from the open-loop counts", dut.trim, trim_expected));
    $display("INFO %s band %0d trim %0d trim_b %0d gain_counts %.0f", case_name, dut.coarse,
             dut.trim, $signed(dut.trim_b), gain);

    fallbacks = 0;
    wait_us(20 * WINDOW_US);
    check(fallbacks == 0 && inj_rises == 1, "held",
          $sformatf("%0d fallbacks and %0d INJ rises in 20 windows after lock", fallbacks, inj_rises));
    check_locked("final");
    check(calfail_rises == 0, "no_calfail", $sformatf("%0d CALFAIL", calfail_rises));
  endtask

  // DR6: a ratio write from 20 to 21 with the old band 0.27 % short of 21 x fref
  task automatic case_ratio_write();
    real t_lock, offset, top, scale, gap, best_scale;
    int  band, best, nearest;

    // the least shift that leaves some band's top 0.27 % short of 21 x fref while that band
    // stays the one whose mid lies nearest 20 x fref, the band that COARSE keeps at N = 20
    best = -1;
    best_scale = 0.0;
    for (int k = 0; k < 32; k++) begin
      scale = 21.0 * dut.u_analog.fref * (1.0 - 0.0027) / dut.u_analog.fa_hi[k];
      nearest = 0;
      gap = 1.0e30;
      for (int j = 0; j < 32; j++)
        if ((scale * dut.u_analog.fa_mid[j] - 20.0 * dut.u_analog.fref) ** 2 < gap) begin
          gap = (scale * dut.u_analog.fa_mid[j] - 20.0 * dut.u_analog.fref) ** 2;
          nearest = j;
        end
      if (nearest == k && (best < 0 || (scale - 1.0) ** 2 < (best_scale - 1.0) ** 2)) begin
        best = k;
        best_scale = scale;
      end
    end
    check(best >= 0, "band", "no band keeps the nearest mid with its top short of 21 x fref");
    if (best < 0) return;
    offset = 100.0 * (best_scale - 1.0);
    start(offset, 0.0, dut.u_analog.temp_fit);
    wait_inj(LOCK_LIMIT_US, t_lock);
    check(t_lock > 0.0, "lock_20", $sformatf("INJ at N = 20 %s", word(t_lock > 0.0, "reached", "not reached")));
    if (t_lock < 0.0) return;
    wait_us(4 * WINDOW_US);
    band = dut.coarse;
    top = dut.u_analog.scale_a * dut.u_analog.fa_hi[band];
    check(top < 21.0 * dut.u_analog.fref, "premise",
          $sformatf("band %0d tops out %.3f %% from 21 x fref", band, 100.0 * (top / (21.0 * dut.u_analog.fref) - 1.0)));

    fallbacks = 0;
    ratio_n = 21;
    reg_wr(ADDR_RATIO, 21);
    wait_us(0.1);
    check(status[2:1] === 2'b00 && dut.inj_en === 1'b0 && state_name() != "LOCKED", "restart",
          $sformatf("state %s status %b inj_en %b just after the write", state_name(), status, dut.inj_en));
    wait_inj(LOCK_LIMIT_US, t_lock);
    check(t_lock > 0.0, "lock_21", $sformatf("INJ at N = 21 %s", word(t_lock > 0.0, "reached", "not reached")));
    if (t_lock < 0.0) return;
    wait_us(10 * WINDOW_US);
    check(dut.coarse != band, "band_moved", $sformatf("band %0d at N = 21, %0d at N = 20", dut.coarse, band));
    check_locked("final_21");
  endtask

  // DR6: a slow drift past the fine range is flagged within 20 windows
  task automatic case_drift();
    real t_lock, t_flag, t_pin;
    start(0.0, 0.0, dut.u_analog.temp_fit);
    wait_inj(LOCK_LIMIT_US, t_lock);
    check(t_lock > 0.0, "lock", $sformatf("INJ %s", word(t_lock > 0.0, "reached", "not reached")));
    if (t_lock < 0.0) return;
    t_flag = -1.0;
    // 0.05 % a window downward until the controller lets go
    while (status[1] === 1'b1 && offset_pct > -20.0) begin
      offset_pct = offset_pct - 0.01;
      #(102400);
    end
    t_flag = now_us();
    t_pin = dut.u_analog.t_pinned * 1.0e6;
    check(t_pin > 0.0, "pinned", $sformatf("fine control at its end from %.3f us", t_pin));
    check(t_flag - t_pin < 20.0 * WINDOW_US && t_flag > t_pin, "flagged",
          $sformatf("LOCKF fell %.2f windows after the fine control reached its end", (t_flag - t_pin) / WINDOW_US));
    wait_inj(LOCK_LIMIT_US, t_lock);
    check(t_lock > 0.0, "relock", $sformatf("INJ again %s at offset %.2f %%", word(t_lock > 0.0, "reached", "not reached"), offset_pct));
  endtask

  // DR7: the kept band moved out of reach after COARSE, so FINE times out and retries
  // the band below once
  task automatic case_fine_retry();
    real t_lock, t_end;
    int  band;
    start(0.0, 0.0, dut.u_analog.temp_fit);
    t_end = now_us() + LOCK_LIMIT_US;
    while (status[0] !== 1'b1 && now_us() < t_end) #(10000);
    band = dut.coarse;
    offset_pct = 100.0 * (1.005 * ratio_n * dut.u_analog.fref / dut.u_analog.fa_lo[band] - 1.0);
    check(status[0] === 1'b1 && band > 0, "lockc", $sformatf("LOCKC at band %0d, offset now %.3f %%", band, offset_pct));
    wait_inj(LOCK_LIMIT_US, t_lock);
    check(t_lock > 0.0, "lock", $sformatf("INJ %s", word(t_lock > 0.0, "reached", "not reached")));
    if (t_lock < 0.0) return;
    check(dut.u_ctrl.u_calib.retried === 1'b1 && dut.coarse == band - 1, "retried_below",
          $sformatf("band %0d after the retry from band %0d", dut.coarse, band));
    check(calfail_rises == 0, "no_calfail", $sformatf("%0d CALFAIL", calfail_rises));
    wait_us(4 * WINDOW_US);
    check_locked("final");
  endtask

  // DR5: band 0 at 3.54 GHz at mid fine current, N = 14
  task automatic case_band0();
    real offset;
    offset = 100.0 * (3.54e9 / dut.u_analog.fa_mid[0] - 1.0);
    case_cold(offset);
    check(dut.coarse == 5'd0, "band_0", $sformatf("band %0d", dut.coarse));
  endtask

  // DR11: reference stopped for 5 us in LOCKED
  task automatic case_refstop();
    real t_lock, t_last, t_drop, t_lockf, div_period, pulses_before;
    start(0.0, 0.0, dut.u_analog.temp_fit);
    wait_inj(LOCK_LIMIT_US, t_lock);
    check(t_lock > 0.0, "lock", $sformatf("INJ %s", word(t_lock > 0.0, "reached", "not reached")));
    if (t_lock < 0.0) return;
    wait_us(4 * WINDOW_US);

    div_period = 1.0e6 * ratio_n / dut.u_analog.freq_a;
    // the source finishes the cycle under way, so this is the last rising edge
    @(posedge dut.refclk);
    t_last = now_us();
    ref_run = 1'b0;
    fork
      begin
        wait (dut.inj_en === 1'b0);
        t_drop = now_us();
      end
      begin
        wait (status[1] === 1'b0);
        t_lockf = now_us();
      end
    join
    check((t_drop - t_last) < 10.0 * div_period, "inj_en_falls",
          $sformatf("inj_en fell %.1f divider cycles after the last reference edge", (t_drop - t_last) / div_period));
    check((t_lockf - t_last) < 10.0 * div_period, "lockf_falls",
          $sformatf("LOCKF fell %.1f divider cycles after the last reference edge", (t_lockf - t_last) / div_period));
    wait_us(5.0 - (now_us() - t_last));
    check(status[4] === 1'b1 && dut.inj_en === 1'b0, "reflost",
          $sformatf("status %b inj_en %b with the reference stopped", status, dut.inj_en));

    pulses_before = dut.u_analog.pulses;
    ref_run = 1'b1;
    repeat (64) @(posedge dut.refclk);
    #1000;
    check(dut.u_analog.pulses == pulses_before, "no_pulse_on_return",
          $sformatf("%0d pulses on the first 64 returning edges", dut.u_analog.pulses - pulses_before));
    check(state_name() != "LOCKED" && state_name() != "TRIM", "restarted",
          $sformatf("state %s after the return", state_name()));
    wait_inj(LOCK_LIMIT_US, t_lock);
    check(t_lock > 0.0, "relock", $sformatf("INJ again %s", word(t_lock > 0.0, "reached", "not reached")));
    if (t_lock < 0.0) return;
    wait_us(4 * WINDOW_US);
    check_locked("final");
  endtask

  // R2 and DR18: injection cleared for 100 windows in LOCKED, then set again
  task automatic case_inj_toggle();
    real t_lock, t_back;
    logic [5:0] code_held, code_good;
    start(0.0, 0.0, dut.u_analog.temp_fit);
    wait_inj(LOCK_LIMIT_US, t_lock);
    check(t_lock > 0.0, "lock", $sformatf("INJ %s at N = %0d", word(t_lock > 0.0, "reached", "not reached"), ratio_n));
    if (t_lock < 0.0) return;
    wait_us(4 * WINDOW_US);

    fallbacks = 0;
    reg_wr(ADDR_INJ, 0);
    wait_us(0.1);
    code_held = dut.trim_b;
    code_good = dut.u_ctrl.u_calib.good_code;
    check(dut.inj_en === 1'b0 && status[2] === 1'b0 && status[1] === 1'b1, "cleared",
          $sformatf("inj_en %b status %b after the clear", dut.inj_en, status));
    wait_us(100 * WINDOW_US);
    check(fallbacks == 0 && state_name() == "LOCKED" && status[1] === 1'b1, "no_fallback",
          $sformatf("%0d fallbacks in 100 windows, state %s, status %b", fallbacks, state_name(), status));
    check(dut.trim_b === code_held, "frozen",
          $sformatf("trim_b %0d after 100 windows, %0d at the clear", $signed(dut.trim_b), $signed(code_held)));

    reg_wr(ADDR_INJ, 1);
    #8000;
    check(dut.trim_b === code_good && state_name() == "TRIM", "restart_trim",
          $sformatf("state %s trim_b %0d, last code that held INJ %0d", state_name(), $signed(dut.trim_b), $signed(code_good)));
    wait_inj(40 * WINDOW_US, t_back);
    check(t_back > 0.0, "inj_again", $sformatf("INJ %s within 40 windows of the set", word(t_back > 0.0, "back", "not back")));
    check_trim_time("trim_time_again");
    wait_us(4 * WINDOW_US);
    check_locked("final");

    // the target's override: +3 codes instead of the default
    reg_wr(ADDR_INJ, 8'h80 | (3 << 3) | 1);
    #20000;
    wait_inj(40 * WINDOW_US, t_back);
    check(t_back > 0.0 && dut.u_ctrl.target == 4'sd3, "target_override",
          $sformatf("INJ %s, target %0d codes", word(t_back > 0.0, "back", "not back"), dut.u_ctrl.target));
    check_trim_time("trim_time_target");
    check_spur_window("ring_b_target");
  endtask

  // DR32: ring B 0.85 % fast and slow at each end of the flop's skew, each search from mid-scale
  task automatic case_search();
    real   t_lock, offset_b, delta;
    string label;
    set_skew(FLOP_OFFSET_S);
    start(0.0, 0.85, dut.u_analog.temp_fit);
    wait_inj(LOCK_LIMIT_US, t_lock);
    check(t_lock > 0.0, "lock", $sformatf("INJ %s", word(t_lock > 0.0, "reached", "not reached")));
    if (t_lock < 0.0) return;
    $display("LOCK_TIME %s %.3f", case_name, t_lock - t_release_us);
    $display("INFO %s ring B %+.2f %% skew %+.1f ps: TRIM %.3f us, trim_b %0d, free-running %+.4f %%", case_name,
             offset_b_pct, dut.u_analog.skew_at(ratio_n) * 1e12, trim_us, $signed(dut.trim_b),
             100.0 * dut.u_analog.eps_b_free);
    check_trim_time("trim_time_fast_late_flop");
    check_spur_window("ring_b_fast_late_flop");

    for (int run = 1; run < 4; run++) begin
      offset_b = run < 2 ? 0.85 : -0.85;
      delta = run == 2 ? FLOP_OFFSET_S : -FLOP_OFFSET_S;

      // trim_b forced to mid-scale first, so that the search starts there with ring B locked
      reg_wr(ADDR_TRIM_B, 8'h80);
      offset_b_pct = offset_b;
      set_skew(delta);
      #20000;
      wait_inj(40 * WINDOW_US, t_lock);
      check(t_lock > 0.0 && dut.trim_b == 6'd0, $sformatf("forced_%0d", run),
            $sformatf("INJ %s with trim_b forced to %0d", word(t_lock > 0.0, "reached", "not reached"),
                      $signed(dut.trim_b)));
      reg_wr(ADDR_TRIM_B, 8'h00);
      #20000;
      wait_inj(40 * WINDOW_US, t_lock);
      $display("INFO %s ring B %+.2f %% skew %+.1f ps: TRIM %.3f us, trim_b %0d, free-running %+.4f %%", case_name,
               offset_b_pct, dut.u_analog.skew_at(ratio_n) * 1e12, trim_us, $signed(dut.trim_b),
               100.0 * dut.u_analog.eps_b_free);
      label = {word(offset_b > 0.0, "fast", "slow"), "_", word(delta > 0.0, "late", "early"), "_flop"};
      check_trim_time({"trim_time_", label});
      check_spur_window({"ring_b_", label});
    end
    wait_us(4 * WINDOW_US);
    check(inj_unlocked == 0, "no_inj_out_of_lock",
          $sformatf("INJ high at %0d reference edges within two windows of a slip of ring B", inj_unlocked));
    check_locked("final");
    check(calfail_rises == 0 && fallbacks == 0, "no_calfail",
          $sformatf("%0d CALFAIL, %0d fallbacks", calfail_rises, fallbacks));
  endtask

  // ring B slips a cycle between two gaps of the search
  task automatic case_search_slip();
    real t_lock;
    bit  reached;
    integer slips_before;
    start(0.0, -0.85, dut.u_analog.temp_fit);
    wait_stage(3, LOCK_LIMIT_US, reached);
    check(reached, "stage", "TRIM reached its gaps of 8 periods");
    if (!reached) return;

    // a glitch just after a gap: ring B 8 % fast for two reference periods with its pulses on
    wait (dut.u_ctrl.u_trim.phase.name() == "RELOCK" && dut.u_ctrl.u_trim.waited == 6'd6);
    slips_before = dut.u_analog.slips_b;
    offset_b_pct = offset_b_pct + 8.0;
    repeat (2) @(posedge dut.refclk);
    #1000;
    offset_b_pct = offset_b_pct - 8.0;
    wait_inj(TRIM_LIMIT_US, t_lock);
    check(dut.u_analog.slips_b > slips_before, "premise",
          $sformatf("%0d slips of ring B in the glitch", dut.u_analog.slips_b - slips_before));
    check(t_lock > 0.0, "lock", $sformatf("INJ %s", word(t_lock > 0.0, "reached", "not reached")));
    if (t_lock < 0.0) return;
    check_trim_time("trim_time");
    wait_us(4 * WINDOW_US);
    check_locked("final");
  endtask

  // DR11: the reference stops while a gap holds the pulses off
  task automatic case_search_refstop();
    real t_lock, t_last, t_drop, pulses_before;
    bit  reached;
    start(0.0, 0.85, dut.u_analog.temp_fit);
    wait_stage(3, LOCK_LIMIT_US, reached);
    check(reached, "stage", "TRIM reached its gaps of 8 periods");
    if (!reached) return;
    wait (dut.skip === 1'b1);
    @(posedge dut.refclk);
    @(posedge dut.refclk);
    t_last = now_us();
    ref_run = 1'b0;
    wait (dut.inj_en === 1'b0);
    t_drop = now_us();
    check((t_drop - t_last) * dut.u_analog.freq_a / ratio_n < 10.0e6, "inj_en_falls",
          $sformatf("inj_en fell %.1f divider cycles after the last reference edge",
                    (t_drop - t_last) * 1.0e-6 * dut.u_analog.freq_a / ratio_n));
    wait_us(5.0 - (now_us() - t_last));
    check(status[4] === 1'b1 && dut.inj_en === 1'b0 && status[2:1] === 2'b00, "reflost",
          $sformatf("status %b inj_en %b with the reference stopped", status, dut.inj_en));

    pulses_before = dut.u_analog.pulses;
    ref_run = 1'b1;
    repeat (64) @(posedge dut.refclk);
    #1000;
    check(dut.u_analog.pulses == pulses_before && dut.skip === 1'b0, "no_pulse_on_return",
          $sformatf("%0d pulses on the first 64 returning edges, skip %b", dut.u_analog.pulses - pulses_before,
                    dut.skip));
    wait_inj(LOCK_LIMIT_US, t_lock);
    check(t_lock > 0.0, "relock", $sformatf("INJ again %s", word(t_lock > 0.0, "reached", "not reached")));
    if (t_lock < 0.0) return;
    check_trim_time("trim_time");
    wait_us(4 * WINDOW_US);
    check_locked("final");
  endtask

  // the INJ register cleared in mid-search, then set again
  task automatic case_search_inj_clear();
    real t_lock;
    bit  reached;
    logic [5:0] code_start;
    start(0.0, 0.85, dut.u_analog.temp_fit);
    wait_stage(2, LOCK_LIMIT_US, reached);
    check(reached, "stage", "TRIM reached its gaps of 4 periods");
    if (!reached) return;
    code_start = dut.u_ctrl.u_calib.good_code;
    fallbacks = 0;
    reg_wr(ADDR_INJ, 0);
    wait_us(0.1);
    check(state_name() == "LOCKED" && dut.inj_en === 1'b0 && dut.skip === 1'b0 && status[2:1] === 2'b01 &&
          dut.trim_b === code_start, "cleared",
          $sformatf("state %s inj_en %b skip %b status %b trim_b %0d, %0d at the start", state_name(), dut.inj_en,
                    dut.skip, status, $signed(dut.trim_b), $signed(code_start)));
    wait_us(4 * WINDOW_US);
    check(fallbacks == 0 && status[1] === 1'b1 && dut.trim_b === code_start, "held",
          $sformatf("%0d fallbacks, status %b, trim_b %0d", fallbacks, status, $signed(dut.trim_b)));
    reg_wr(ADDR_INJ, 1);
    wait_inj(40 * WINDOW_US, t_lock);
    check(t_lock > 0.0, "inj_again", $sformatf("INJ %s", word(t_lock > 0.0, "reached", "not reached")));
    if (t_lock < 0.0) return;
    check_trim_time("trim_time");
    wait_us(4 * WINDOW_US);
    check_locked("final");
  endtask

  // a ratio write in mid-search restarts calibration
  task automatic case_search_ratio();
    real t_lock;
    bit  reached;
    start(0.0, -0.85, dut.u_analog.temp_fit);
    wait_stage(2, LOCK_LIMIT_US, reached);
    check(reached, "stage", "TRIM reached its gaps of 4 periods");
    if (!reached) return;
    ratio_n = ratio_n + 1;
    reg_wr(ADDR_RATIO, ratio_n);
    wait_us(0.1);
    check(state_name() == "COARSE" && dut.inj_en === 1'b0 && dut.skip === 1'b0 && status[2:1] === 2'b00, "restart",
          $sformatf("state %s inj_en %b skip %b status %b just after the write", state_name(), dut.inj_en,
                    dut.skip, status));
    wait_inj(LOCK_LIMIT_US, t_lock);
    check(t_lock > 0.0, "lock", $sformatf("INJ at N = %0d %s", ratio_n, word(t_lock > 0.0, "reached", "not reached")));
    if (t_lock < 0.0) return;
    check_trim_time("trim_time");
    wait_us(4 * WINDOW_US);
    check_locked("final");
  endtask

  // a ring B that the search cannot bring to its target: CALFAIL after one retry, never INJ
  task automatic case_out_of_reach(input real offset_b, input bit stuck_late);
    real t_lockf, t_fail;
    start(0.0, offset_b, dut.u_analog.temp_fit);
    if (stuck_late) force dut.u_ctrl.late = 1'b1;
    t_lockf = -1.0;
    while (now_us() < LOCK_LIMIT_US && status[1] !== 1'b1) #(10000);
    t_lockf = now_us();
    check(status[1] === 1'b1, "lockf", $sformatf("LOCKF %s", word(status[1] === 1'b1, "reached", "not reached")));
    wait_calfail(4.0 * TRIM_LIMIT_US, t_fail);
    check(t_fail > 0.0 && t_fail - t_lockf < 2.0 * TRIM_LIMIT_US + 1.0, "calfail",
          $sformatf("CALFAIL %s %.3f us after LOCKF, state %s, trim_b %0d", word(t_fail > 0.0, "raised", "not raised"),
                    t_fail - t_lockf, state_name(), $signed(dut.trim_b)));
    check(dut.u_ctrl.u_calib.trim_retried === 1'b1, "retried", "one retry from mid-scale before CALFAIL");
    wait_us(4 * WINDOW_US);
    check(inj_rises == 0 && status[2] === 1'b0 && dut.inj_en === 1'b0 && dut.skip === 1'b0 &&
          state_name() == "FAILED", "no_inj",
          $sformatf("%0d INJ rises, state %s, inj_en %b, skip %b", inj_rises, state_name(), dut.inj_en, dut.skip));
    if (stuck_late) release dut.u_ctrl.late;
  endtask

  // a ring that no band can reach: CALFAIL and never INJ
  task automatic case_calfail(input real offset);
    real t_fail;
    real f_target;
    start(offset, 0.0, dut.u_analog.temp_fit);

    // the case stands only if the offset really puts the target outside every band
    f_target = ratio_n * dut.u_analog.fref;
    check(f_target < dut.u_analog.scale_a * dut.u_analog.fa_lo[0] ||
          f_target > dut.u_analog.scale_a * dut.u_analog.fa_hi[31], "unreachable",
          $sformatf("target %.3f GHz inside %.3f to %.3f GHz", f_target / 1e9,
                    dut.u_analog.scale_a * dut.u_analog.fa_lo[0] / 1e9,
                    dut.u_analog.scale_a * dut.u_analog.fa_hi[31] / 1e9));
    wait_calfail(LOCK_LIMIT_US, t_fail);
    check(t_fail > 0.0, "calfail", $sformatf("CALFAIL %s, state %s band %0d", word(t_fail > 0.0, "raised", "not raised"),
          state_name(), dut.coarse));
    wait_us(20 * WINDOW_US);
    check(inj_rises == 0 && inj_en_rises == 0 && status[2] === 1'b0, "no_inj",
          $sformatf("%0d INJ and %0d inj_en rises", inj_rises, inj_en_rises));
    check(status[3] === 1'b1 && state_name() == "FAILED", "stays_failed",
          $sformatf("state %s status %b 20 windows later", state_name(), status));

    // a ratio write restarts calibration, which fails again
    reg_wr(ADDR_RATIO, ratio_n);
    wait_us(0.1);
    check(status[3] === 1'b0, "cleared_by_write", $sformatf("status %b after the write", status));
    wait_calfail(LOCK_LIMIT_US, t_fail);
    check(t_fail > 0.0 && inj_rises == 0 && inj_en_rises == 0, "fails_again",
          $sformatf("CALFAIL %s, %0d INJ and %0d inj_en rises", word(t_fail > 0.0, "again", "not again"), inj_rises, inj_en_rises));
  endtask

  // R1: calibrated at one end of the temperature range, ramped to the other and back
  task automatic case_temperature(input real from_c, input real to_c);
    real t_lock, step;
    start(0.0, 0.0, from_c);
    wait_inj(LOCK_LIMIT_US, t_lock);
    check(t_lock > 0.0, "lock", $sformatf("INJ %s at %.0f C", word(t_lock > 0.0, "reached", "not reached"), from_c));
    if (t_lock < 0.0) return;
    wait_us(2 * WINDOW_US);
    fallbacks = 0;
    fine_min = 1.0;
    fine_max = 0.0;
    watch_fine = 1;

    // 100 C in 40 us each way, in steps of 0.25 C
    step = (to_c > from_c) ? 0.25 : -0.25;
    repeat (400) begin
      temp_c = temp_c + step;
      #(100000);
    end
    wait_us(4 * WINDOW_US);
    check(status[2:1] === 2'b11 && fallbacks == 0, "held_at_far_end",
          $sformatf("status %b, %0d fallbacks at %.0f C", status, fallbacks, temp_c));
    repeat (400) begin
      temp_c = temp_c - step;
      #(100000);
    end
    wait_us(4 * WINDOW_US);
    watch_fine = 0;
    check(status[2:1] === 2'b11 && fallbacks == 0 && inj_rises == 1, "held_back",
          $sformatf("status %b, %0d fallbacks, %0d INJ rises back at %.0f C", status, fallbacks, inj_rises, temp_c));
    check(fine_min > 0.1 && fine_max < 0.9, "fine_span",
          $sformatf("fine control between %.3f and %.3f of its span", fine_min, fine_max));
    check_locked("final");
  endtask

  // a case that hangs ends here without its last line, which the bench counts as broken
  initial begin
    #(2.0e9);
    $display("CASE TIMEOUT at %.3f us", now_us());
    $finish;
  end

  initial begin
    real offset;
    rst_n = 1'bx;
    ref_run = 1'b1;
    reg_write = 1'b0;
    reg_addr = '0;
    reg_wdata = '0;
    temp_c = 25.0;
    offset_pct = 0.0;
    offset_b_pct = 0.0;
    #1;
    rst_n = 1'b0;

    if (!$value$plusargs("case=%s", case_name)) case_name = "cold";
    void'($value$plusargs("ratio=%d", ratio_n));
    trace = $test$plusargs("trace");
    offset = 0.0;
    void'($value$plusargs("offset=%f", offset));
    $display("CASE START %s ratio %0d offset %.3f", case_name, ratio_n, offset);

    if (case_name == "cold") case_cold(offset);
    else if (case_name == "ratio_write") case_ratio_write();
    else if (case_name == "drift") case_drift();
    else if (case_name == "band0") case_band0();
    else if (case_name == "fine_retry") case_fine_retry();
    else if (case_name == "refstop") case_refstop();
    else if (case_name == "inj_toggle") case_inj_toggle();
    else if (case_name == "search") case_search();
    else if (case_name == "search_slip") case_search_slip();
    else if (case_name == "search_refstop") case_search_refstop();
    else if (case_name == "search_inj_clear") case_search_inj_clear();
    else if (case_name == "search_ratio") case_search_ratio();
    else if (case_name == "ring_b_off") case_out_of_reach(offset, 1'b0);
    else if (case_name == "flop_stuck_late") case_out_of_reach(offset, 1'b1);
    else if (case_name == "calfail") case_calfail(offset);
    else if (case_name == "temp_up") case_temperature(0.0, 100.0);
    else if (case_name == "temp_down") case_temperature(100.0, 0.0);
    else check(0, "case", {"unknown case ", case_name});

    check_model("model");
    $display("CASE END %s checks=%0d failures=%0d t_us=%.3f", case_name, checks, failures, now_us());
    $finish;
  end
endmodule
