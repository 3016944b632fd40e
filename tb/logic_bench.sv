// Self-checking bench of thorn_logic closed around the real-number model, one case a run (+case=NAME)
`timescale 1ps/1fs
module logic_bench;
  localparam int  M          = 128;
  localparam real T_REF      = 20000.0;   // ps
  localparam int  CASE_LIMIT = 40000;     // reference periods before a case counts as unfinished
  localparam int  LOCK_LIMIT = 1500;      // 30 us

  localparam logic [2:0] ADDR_NSEL = 3'd0, ADDR_MODE = 3'd1, ADDR_BAND = 3'd2, ADDR_TRIM = 3'd3,
                         ADDR_STATUS = 3'd4;
  localparam logic [2:0] S_RESET = 3'd0, S_SEARCH = 3'd1, S_ACQUIRE = 3'd2, S_LOCKED = 3'd3,
                         S_HOLD = 3'd4, S_CAL_FAIL = 3'd5;

  // bench clock: the reference as it would run, whether or not REF_IN follows it
  logic tick = 1'b0;
  int   periods = 0;
  always #(T_REF / 2) tick = ~tick;
  always @(posedge tick) periods++;

  // reference: follows tick, or stops high or low
  logic ref_in = 1'b0;
  logic ref_running = 1'b1;
  logic ref_stuck_level = 1'b0;
  real  t_ref_edge = -1;
  always @(tick) ref_in = ref_running ? tick : ref_stuck_level;
  always @(posedge ref_in) t_ref_edge = $realtime;

  // the logic and the model
  logic       rst_n = 1'b1;
  logic [2:0] addr = 3'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic [7:0] rdata;
  logic [3:0] band;
  logic [2:0] nsel, preset;
  logic [5:0] trim;
  logic inj_en, acq, cp_en, preset_en, bypass, los, hold, seldiv_rst_n, locked, cal_fail;
  logic refs, div, miss, sign, ldet, clk_out;

  thorn_logic logic_dut (
    .ref_clk(refs), .div_clk(div), .rst_n(rst_n), .miss(miss), .sign(sign), .ldet(ldet),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .band(band), .nsel(nsel), .trim(trim), .inj_en(inj_en), .acq(acq), .cp_en(cp_en),
    .preset_en(preset_en), .preset(preset), .bypass(bypass), .los(los), .hold(hold),
    .seldiv_rst_n(seldiv_rst_n), .locked(locked), .cal_fail(cal_fail)
  );

  mdll_model model (
    .ref_in(ref_in), .band(band), .nsel(nsel), .trim(trim), .inj_en(inj_en), .acq(acq),
    .cp_en(cp_en), .preset_en(preset_en), .preset(preset), .bypass(bypass), .los(los),
    .hold(hold), .seldiv_rst_n(seldiv_rst_n), .refs(refs), .div(div), .miss(miss), .sign(sign),
    .ldet(ldet), .clk_out(clk_out)
  );

  // checks
  int    failures = 0;
  int    checks = 0;
  string case_name;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0.3f us: %s", case_name, $realtime / 1e6, what);
    end
  endtask

  string figure_tag = "";

  task automatic figure(input string name, input real value);
    $display("figure %s_%s%s = %0.3f", name, case_name, figure_tag, value);
  endtask

  // The logic's own clock never gives a pulse under 2 ns, a third of DIV's shortest half period
  // in SEARCH, through every switch between REF and DIV.
  real t_logic_edge = -1;
  always @(logic_dut.logic_clk)
    if (rst_n === 1'b1 && (logic_dut.logic_clk === 1'b0 || logic_dut.logic_clk === 1'b1)) begin
      if (t_logic_edge >= 0 && $realtime - t_logic_edge < 2000.0)
        check(0, $sformatf("logic clock pulse of %0.1f ps ending %s", $realtime - t_logic_edge,
                           logic_dut.logic_clk === 1'b1 ? "high" : "low"));
      t_logic_edge = $realtime;
    end

  // waits, all bounded by reference periods
  task automatic wait_periods(input int count);
    repeat (count) @(posedge tick);
  endtask

  // true when the condition came within the limit
  task automatic wait_state(input logic [2:0] wanted, input int limit, output bit reached);
    int start = periods;
    reached = 0;
    while (periods - start < limit) begin
      @(posedge tick);
      if (logic_dut.sequencer.state == wanted) begin
        reached = 1;
        return;
      end
    end
  endtask

  // register bus, driven away from REF's rising edge
  task automatic write(input logic [2:0] where, input logic [7:0] value);
    @(negedge tick);
    addr = where;
    wdata = value;
    we = 1'b1;
    @(negedge tick);
    we = 1'b0;
    wait_periods(3);
  endtask

  task automatic read(input logic [2:0] where, output logic [7:0] value);
    @(negedge tick);
    addr = where;
    @(negedge tick);
    value = rdata;
  endtask

  task automatic reset_logic();
    rst_n = 1'b0;
    wait_periods(10);
    @(negedge tick);
    rst_n = 1'b1;
    wait_periods(4);
  endtask

  // model figures
  function automatic real count_at(input int b, input real v, input int n);
    return M * model.ring.frequency(v, b) * T_REF * 1e-12 / n;
  endfunction

  function automatic real preset_volts(input int code);
    return model.cp.preset_v[code];
  endfunction

  int n_now;
  always_comb n_now = 12 + nsel;

  // The band and code the search must find. Each count the logic takes is within one of the true
  // ratio, so two bands may swap within two counts, and a code reads M + 2 between M + 1 and M + 3.
  task automatic check_search(input string where);
    real best, distance, here, below;
    int  nearest;
    best = 1e9;
    nearest = 0;
    for (int b = 0; b < 16; b++) begin
      distance = count_at(b, preset_volts(0), n_now) - M;
      if (distance < 0) distance = -distance;
      if (distance < best) begin
        best = distance;
        nearest = b;
      end
    end
    distance = count_at(band, preset_volts(0), n_now) - M;
    if (distance < 0) distance = -distance;
    // a nearest band past M + 4 at mid starts too fast, so the band below with a code is right
    check(distance <= best + 2.0 || (int'(band) == nearest - 1 && count_at(nearest, preset_volts(0), n_now) > M + 3.0),
          $sformatf("%s: band %0d is %0.1f counts from M, the nearest %0.1f", where, band, distance, best));
    here = count_at(band, preset_volts(logic_dut.sequencer.preset), n_now);
    check(here > M + 0.95, $sformatf("%s: preset %0d counts %0.1f, under M + 2", where,
                                     logic_dut.sequencer.preset, here));
    if (logic_dut.sequencer.preset != 0) begin
      below = count_at(band, preset_volts(logic_dut.sequencer.preset - 1), n_now);
      check(below < M + 2.05, $sformatf("%s: preset %0d - 1 already counts %0.1f", where,
                                       logic_dut.sequencer.preset, below));
    end
  endtask

  // reset, search and lock at N = 12 + code, checking each step
  real lock_us, start_fast_pct, start_error_ps;

  task automatic lock_from_reset(input int code, output bit reached);
    int released;
    real first_error;
    reset_logic();
    released = periods;
    write(ADDR_NSEL, 8'(code));
    wait_state(S_ACQUIRE, LOCK_LIMIT, reached);
    check(reached, $sformatf("no ACQUIRE within %0d periods of reset at N = %0d", LOCK_LIMIT, 12 + code));
    if (!reached) return;
    check(nsel == 3'(code), $sformatf("NSEL %0d, not %0d", nsel, code));
    check_search("search");
    start_fast_pct = 100.0 * (model.f_ring * T_REF * 1e-12 / n_now - 1.0);
    figure("start_fast_pct", start_fast_pct);
    // A count within one of the true ratio reads M + 2 once the ring is more than (M + 1) / M of
    // the target, so the start can be 0.8% fast at least.
    check(start_fast_pct > 100.0 / M && start_fast_pct <= 5.0,
          $sformatf("ring starts %0.2f%% fast, outside 0.8 to 5%%", start_fast_pct));

    // the first window after the aligned one
    @(model.strobe);
    @(model.strobe);
    start_error_ps = model.error_ps;
    figure("start_error_ps", start_error_ps);
    check(start_error_ps > -800.0 && start_error_ps <= 0.0,
          $sformatf("start error %0.1f ps, not within -800 to 0 ps", start_error_ps));

    wait_state(S_LOCKED, LOCK_LIMIT - (periods - released), reached);
    check(reached, $sformatf("not LOCKED within 30 us of reset at N = %0d", 12 + code));
    if (!reached) return;
    lock_us = (periods - released) * T_REF * 1e-6;
    figure("lock_us", lock_us);
    wait_periods(4);
    check(inj_en && !acq && cp_en && !preset_en && locked && !los && !cal_fail,
          "LOCKED outputs: INJ_EN ACQ CP_EN PRESET_EN LOCKED LOS CAL_FAIL not 1 0 1 0 1 0 0");
  endtask

  // the trim loop nulls the static error
  task automatic check_trimmed(input int settle);
    real worst = 0.0;
    wait_periods(settle);
    repeat (32) begin
      @(posedge tick);
      if (model.error_ps > worst) worst = model.error_ps;
      if (-model.error_ps > worst) worst = -model.error_ps;
    end
    figure("trimmed_error_ps", worst);
    check(worst <= 15.0, $sformatf("error %0.1f ps after trim, over 15 ps", worst));
    check(locked, "lost lock while trimming");
  endtask

  // stop REF, judge the flag and HOLD, let it return and relock
  real los_periods, drift_pct;

  task automatic stop_reference(input logic level);
    real t_last, t_flag, f_lock, f_worst;
    int  started;
    if (level) @(posedge tick);
    else       @(negedge tick);
    ref_stuck_level = level;
    ref_running = 1'b0;
    #1 t_last = t_ref_edge;
    started = periods;
    f_lock = n_now / (T_REF * 1e-12);

    // the flag, timed from the last REF edge
    while (!los && periods - started < 100) @(los or posedge tick);
    check(los, $sformatf("no LOS within 100 periods of REF stopping %s", level ? "high" : "low"));
    if (!los) return;
    t_flag = $realtime;
    los_periods = (t_flag - t_last) / T_REF;
    figure(level ? "los_periods_high" : "los_periods_low", los_periods);
    check(los_periods <= 3.0, $sformatf("LOS %0.2f periods after the last REF edge, over 3", los_periods));

    // free run for 10 us from the flag
    f_worst = 0.0;
    while ($realtime - t_flag < 10e6) begin
      @(posedge tick);
      if (model.f_ring / f_lock - 1.0 > f_worst) f_worst = model.f_ring / f_lock - 1.0;
      if (1.0 - model.f_ring / f_lock > f_worst) f_worst = 1.0 - model.f_ring / f_lock;
      if ($realtime - t_flag > 1e6)
        check(logic_dut.sequencer.state == S_HOLD && !inj_en && !cp_en && !preset_en,
              "not in HOLD with INJ_EN, CP_EN and PRESET_EN low 1 us after LOS");
    end
    drift_pct = 100.0 * f_worst;
    figure("drift_pct", drift_pct);
    check(drift_pct <= 5.0, $sformatf("free-running frequency %0.2f%% off in 10 us", drift_pct));
  endtask

  task automatic hold_then_return(input logic [3:0] band_before, input logic [5:0] trim_before,
                                  input logic [2:0] settled);
    bit reached;
    int returned, started, limit;
    // codes frozen, the logic on DIV, the mid preset after 500 DIV periods (10 us at 50 MHz)
    started = periods;
    limit = $rtoi(520.0 * n_now / model.f_ring / (T_REF * 1e-12)) + 20;
    while (!(preset_en && preset == 3'd0) && periods - started < limit) @(posedge tick);
    check(preset_en && preset == 3'd0, $sformatf("no mid preset within %0d periods in HOLD", limit));
    wait_periods(20);
    check(band == band_before && trim == trim_before, "codes moved in HOLD");
    check(logic_dut.sequencer.state == S_HOLD, "left HOLD with REF stopped");
    check(los, "LOS fell with REF stopped");

    // REF back: HOLD, SEARCH, lock again
    @(posedge tick);
    ref_running = 1'b1;
    returned = periods;
    wait_state(S_SEARCH, 200, reached);
    check(reached, "no SEARCH within 200 periods of REF's return");
    wait_state(settled, LOCK_LIMIT + 200, reached);
    check(reached, $sformatf("state %0d not reached within 30 us after SEARCH", settled));
    check(!los, "LOS still high after SEARCH");
    figure("return_us", (periods - returned) * T_REF * 1e-6);
  endtask

  // supply and temperature, linear from where they are, with the extremes each ramp reaches
  real ramp_vctrl_low, ramp_vctrl_high, ramp_error_ps;
  int  ramp_trim_low, ramp_trim_high;

  task automatic ramp(input real supply_end, input real temp_end, input int count);
    real supply_start = model.supply_v, temp_start = model.temp_c;
    for (int i = 1; i <= count; i++) begin
      @(posedge tick);
      model.supply_v = supply_start + (supply_end - supply_start) * i / count;
      model.temp_c = temp_start + (temp_end - temp_start) * i / count;
      check(locked && !los, $sformatf("lock lost at %0.3f V, %0.1f C", model.supply_v, model.temp_c));
      if (!locked) return;
      if (model.vctrl < ramp_vctrl_low) ramp_vctrl_low = model.vctrl;
      if (model.vctrl > ramp_vctrl_high) ramp_vctrl_high = model.vctrl;
      if (model.error_ps > ramp_error_ps) ramp_error_ps = model.error_ps;
      if (-model.error_ps > ramp_error_ps) ramp_error_ps = -model.error_ps;
      if ($signed(trim) < ramp_trim_low) ramp_trim_low = $signed(trim);
      if ($signed(trim) > ramp_trim_high) ramp_trim_high = $signed(trim);
    end
  endtask

  // the cases
  task automatic case_lock(input int code);
    bit reached;
    lock_from_reset(code, reached);
    if (reached) check_trimmed(800);
  endtask

  // N = 18 with the count at preset code 1 at M + 0.9, which the counter reads as M or M + 1, so
  // the search must take code 2 and start the ring nearly as fast as its rules allow. The
  // temperature is found by bisection on the model's own factor, band by band, until the band is
  // also the one nearest M at the mid preset.
  function automatic int nearest_band(input int n);
    real nearest = 1e9, distance;
    int  chosen = 0;
    for (int b = 0; b < 16; b++) begin
      distance = count_at(b, preset_volts(0), n) - M;
      if (distance < 0) distance = -distance;
      if (distance < nearest) begin
        nearest = distance;
        chosen = b;
      end
    end
    return chosen;
  endfunction

  task automatic case_worst_start();
    real target, low, high, middle;
    int  chosen;
    target = M + 0.9;
    chosen = -1;
    for (int b = 0; b < 16 && chosen < 0; b++) begin
      low = model.ring.temp_lo;
      high = model.ring.temp_hi;
      repeat (50) begin
        middle = 0.5 * (low + high);
        model.temp_c = middle;
        if ((count_at(b, preset_volts(1), 18) > target) ==
            (model.ring.scale_temp_hi > model.ring.scale_temp_lo))
          high = middle;
        else
          low = middle;
      end
      if (count_at(b, preset_volts(1), 18) > M + 0.8 && count_at(b, preset_volts(1), 18) < M + 1.0
          && nearest_band(18) == b)
        chosen = b;
    end
    check(chosen >= 0, "no band and temperature put preset code 1 at M + 0.9 at N = 18");
    if (chosen < 0) model.temp_c = model.ring.temp_nominal;
    figure("worst_start_temp_c", model.temp_c);
    case_lock(6);
    if (chosen >= 0)
      check(band == 4'(chosen) && logic_dut.sequencer.preset == 3'd2,
            $sformatf("band %0d preset %0d, not band %0d preset 2", band, logic_dut.sequencer.preset,
                      chosen));
  endtask

  task automatic case_cal_fail();
    bit reached;
    logic [7:0] status;
    reset_logic();
    write(ADDR_NSEL, 8'd6);
    write(ADDR_BAND, 8'd0);
    write(ADDR_MODE, 8'b0000_1101);   // manual band 0 at N = 18, out of reach of every preset
    wait_state(S_CAL_FAIL, LOCK_LIMIT, reached);
    check(reached, "no CAL_FAIL with band 0 at N = 18");
    wait_periods(4);
    check(cal_fail && !inj_en && !cp_en && !locked && preset_en && preset == 3'd0,
          "CAL_FAIL outputs: CAL_FAIL INJ_EN CP_EN LOCKED PRESET_EN PRESET not 1 0 0 0 1 0");
    read(ADDR_STATUS, status);
    check(status[2:0] == S_CAL_FAIL && status[5], $sformatf("status %02h in CAL_FAIL", status));
    wait_periods(500);
    check(logic_dut.sequencer.state == S_CAL_FAIL, "left CAL_FAIL by itself");

    // a register write leaves it; back to the automatic search
    write(ADDR_MODE, 8'b0000_0101);
    wait_state(S_LOCKED, LOCK_LIMIT, reached);
    check(reached, "no lock after leaving CAL_FAIL");
    check(!cal_fail, "CAL_FAIL flag still set after relock");
  endtask

  task automatic case_ref_stop(input logic level);
    bit reached;
    lock_from_reset(4, reached);
    if (!reached) return;
    wait_periods(400);
    stop_reference(level);
    if (!los) return;
    hold_then_return(band, trim, S_LOCKED);
  endtask

  task automatic case_ramp(input int code);
    bit reached;
    lock_from_reset(code, reached);
    if (!reached) return;
    wait_periods(200);
    ramp_vctrl_low = model.vctrl;
    ramp_vctrl_high = model.vctrl;
    ramp_error_ps = 0.0;
    ramp_trim_low = $signed(trim);
    ramp_trim_high = $signed(trim);
    figure("band", band);
    figure("trim_at_ramp", $signed(trim));
    // slow enough that the loop follows with little error: 0.4 ms in all
    ramp(model.ring.supply_lo, model.ring.temp_lo, 5000);
    if (locked) ramp(model.ring.supply_hi, model.ring.temp_hi, 10000);
    if (locked) ramp(model.ring.vdd, model.ring.temp_nominal, 5000);
    figure("ramp_vctrl_low", ramp_vctrl_low);
    figure("ramp_vctrl_high", ramp_vctrl_high);
    figure("ramp_error_ps", ramp_error_ps);
    figure("ramp_trim_low", ramp_trim_low);
    figure("ramp_trim_high", ramp_trim_high);
    check(model.assertion_failures == 0, "model assertions during the ramp");
  endtask

  logic [5:0] trim_end [2] = '{6'b011111, 6'b100000};

  // the N whose band has the largest alpha, trim at each end, then REF lost (low at +31, high
  // at -32)
  task automatic case_trim_ends();
    bit reached;
    real alpha, best;
    int  code_best, b;
    logic [3:0] band_auto;
    best = 0.0;
    code_best = 0;
    for (int code = 0; code <= 6; code++) begin
      real nearest = 1e9;
      b = 0;
      for (int k = 0; k < 16; k++) begin
        real distance = count_at(k, preset_volts(0), 12 + code) - M;
        if (distance < 0) distance = -distance;
        if (distance < nearest) begin
          nearest = distance;
          b = k;
        end
      end
      alpha = model.ring.kappa(preset_volts(0), b) * model.cp.pump_current(preset_volts(0), b)
              / (model.cp.c_loop / (T_REF * 1e-12));
      if (alpha > best) begin
        best = alpha;
        code_best = code;
      end
    end
    figure("alpha_mid", best);

    lock_from_reset(code_best, reached);
    if (!reached) return;
    band_auto = band;
    // An end code leaves the settled error past LDET's threshold (31 steps of about 2 ps), so
    // the loop stays in ACQUIRE, where LOS is armed as in LOCKED.
    foreach (trim_end[i]) begin
      figure_tag = trim_end[i][5] ? "_m32" : "_p31";
      write(ADDR_BAND, {4'd0, band_auto});
      write(ADDR_TRIM, {2'd0, trim_end[i]});
      write(ADDR_MODE, 8'b0000_1101);
      wait_state(S_ACQUIRE, LOCK_LIMIT, reached);
      check(reached, $sformatf("no ACQUIRE with manual TRIM %0d", $signed(trim_end[i])));
      if (!reached) return;
      wait_periods(300);
      check(trim == trim_end[i] && cp_en, "TRIM output not the manual code, or the pump off");
      stop_reference(trim_end[i][5]);
      if (!los) return;
      hold_then_return(band_auto, trim_end[i], S_ACQUIRE);
      write(ADDR_MODE, 8'b0000_0101);
      wait_state(S_LOCKED, LOCK_LIMIT, reached);
      check(reached, "no lock after leaving the manual codes");
    end
  endtask

  task automatic case_n_change();
    bit reached;
    lock_from_reset(4, reached);
    if (!reached) return;
    wait_periods(100);
    write(ADDR_NSEL, 8'd5);
    check(nsel == 3'd5, "NSEL write of 5 not taken");
    check(!inj_en || logic_dut.sequencer.state == S_SEARCH, "no new SEARCH after the change of N");
    wait_state(S_LOCKED, LOCK_LIMIT, reached);
    check(reached, "no lock at N = 17 after the change");
    if (reached) begin
      check_search("search after the change of N");
      check_trimmed(400);
    end
  endtask

  task automatic case_nsel7();
    bit reached;
    logic [7:0] status, value;
    lock_from_reset(4, reached);
    if (!reached) return;
    wait_periods(100);
    write(ADDR_NSEL, 8'd7);
    wait_periods(20);
    check(nsel == 3'd4, $sformatf("NSEL = 7 write changed NSEL to %0d", nsel));
    read(ADDR_NSEL, value);
    check(value == 8'd4, $sformatf("NSEL reads %0d after a refused write", value));
    read(ADDR_STATUS, status);
    check(status[6], "refused NSEL write not flagged");
    check(locked && logic_dut.sequencer.state == S_LOCKED, "refused write disturbed the lock");
    write(ADDR_STATUS, 8'd0);
    read(ADDR_STATUS, status);
    check(!status[6], "flag not cleared by a status write");
    check(model.assertion_failures == 0, "model assertion on N");
  endtask

  task automatic case_bypass();
    bit reached;
    real t_rise, period;
    lock_from_reset(4, reached);
    if (!reached) return;
    wait_periods(100);
    write(ADDR_MODE, 8'b0000_0111);
    check(bypass && hold, "BYPASS or HOLD not set by the mode write");
    wait_periods(10);
    @(posedge clk_out);
    t_rise = $realtime;
    @(posedge clk_out);
    period = $realtime - t_rise;
    check(period > 0.99 * T_REF && period < 1.01 * T_REF,
          $sformatf("CLK_OUT period %0.1f ps in bypass", period));
    check(locked, "lock lost in bypass");
    write(ADDR_MODE, 8'b0000_0101);
    check(!bypass, "BYPASS still set");
    wait_periods(10);
    @(posedge clk_out);
    t_rise = $realtime;
    @(posedge clk_out);
    period = $realtime - t_rise;
    check(period < T_REF / 10.0, $sformatf("CLK_OUT period %0.1f ps after bypass", period));
    check(locked, "lock lost after bypass");
  endtask

  task automatic case_ref_stop_search();
    bit reached;
    int started;
    reset_logic();
    write(ADDR_NSEL, 8'd4);
    wait_state(S_SEARCH, 200, reached);
    check(reached, "no SEARCH after reset");
    wait_periods(300);
    check(logic_dut.sequencer.state == S_SEARCH, "search over before REF stops");
    @(negedge tick);
    ref_stuck_level = 1'b0;
    ref_running = 1'b0;
    started = periods;
    while (!los && periods - started < 100) @(posedge tick);
    check(los, "no LOS within 100 periods of REF stopping in SEARCH");
    figure("los_periods_search", periods - started);
    wait_state(S_HOLD, 50, reached);
    check(reached, "no HOLD after LOS in SEARCH");
    if (!reached) return;
    check(!inj_en && !cp_en, "INJ_EN or CP_EN high in HOLD");
    hold_then_return(band, trim, S_LOCKED);
  endtask

  // REF back, and LOCKED within 34 us of its return
  task automatic return_and_relock(output bit reached);
    int started;
    ref_running = 1'b1;
    started = periods;
    wait_state(S_LOCKED, LOCK_LIMIT + 200, reached);
    check(reached, "no relock within 34 us of REF's return");
    if (reached) figure("return_us", (periods - started) * T_REF * 1e-6);
  endtask

  // Locked at N = 16, a write of NSEL = 5 starts a search, and REF stops at `level` on its first
  // edge of that sense after the sequencer enters SEARCH, or later by `late` periods, as the
  // search and its first count start. It comes back 14 us after it stopped.
  task automatic case_ref_stop_search_start(input int late, input logic level);
    bit reached, on_div;
    int started;
    logic [3:0] band_stopped;
    logic [5:0] trim_stopped;
    lock_from_reset(4, reached);
    if (!reached) return;
    wait_periods(100);
    fork
      write(ADDR_NSEL, 8'd5);
      begin
        while (logic_dut.sequencer.state != S_SEARCH) @(logic_dut.sequencer.state);
        if (level) repeat (late + 1) @(posedge tick);
        else       repeat (late + 1) @(negedge tick);
        ref_stuck_level = level;
        ref_running = 1'b0;
      end
    join
    started = periods;

    while (!los && periods - started < 100) @(posedge tick);
    check(los, $sformatf("no LOS within 100 periods of REF stopping %s %0d periods into SEARCH",
                         level ? "high" : "low", late));
    wait_state(S_HOLD, 100, reached);
    check(reached, "no HOLD after LOS as the search started");
    wait_periods(4);
    band_stopped = band;
    trim_stopped = trim;
    on_div = 0;
    while (periods - started < 700) begin
      @(posedge tick);
      if (logic_dut.clock_switch.div_en && seldiv_rst_n) on_div = 1;
    end
    check(on_div, "the logic clock never ran on DIV with the divider out of reset while REF was away");
    check(logic_dut.sequencer.state == S_HOLD && !inj_en && !cp_en && preset_en && preset == 3'd0,
          "not in HOLD with INJ_EN and CP_EN low and the mid preset 14 us after REF stopped");
    check(band == band_stopped && trim == trim_stopped, "codes moved in HOLD while REF was away");

    return_and_relock(reached);
    if (!reached) return;
    check(nsel == 3'd5 && !los, "relocked with NSEL or LOS wrong");
    check_search("search after REF's return");
  endtask

  // Locked at N = 16, REF stops high and the logic moves to DIV and HOLD; then a write clears RUN,
  // so the sequencer enters RESET on DIV. The logic must keep its clock there, with the divider
  // out of reset, take a write that sets RUN again, and relock once REF is back.
  int logic_edges = 0;
  always @(posedge logic_dut.logic_clk) logic_edges++;

  task automatic case_run_off_in_hold();
    bit reached;
    int edges_before;
    lock_from_reset(4, reached);
    if (!reached) return;
    wait_periods(100);
    stop_reference(1'b1);
    if (!los) return;
    wait_state(S_HOLD, 100, reached);
    check(reached, "no HOLD after LOS");
    if (!reached) return;
    write(ADDR_MODE, 8'b0000_0100);
    wait_state(S_RESET, 20, reached);
    check(reached, "no RESET after RUN cleared with REF lost");
    if (!reached) return;
    edges_before = logic_edges;
    wait_periods(100);
    check(logic_edges - edges_before > 50 && seldiv_rst_n && los,
          $sformatf("%0d logic clock edges in 100 periods of RESET with REF lost, SELDIV_RST_N %b, LOS %b",
                    logic_edges - edges_before, seldiv_rst_n, los));
    write(ADDR_MODE, 8'b0000_0101);
    wait_state(S_HOLD, 200, reached);
    check(reached, "no HOLD after RUN set again with REF lost");
    if (!reached) return;
    @(posedge tick);
    return_and_relock(reached);
    if (!reached) return;
    check(!los, "relocked with LOS high");
  endtask

  // LDET held high for 15 of 32 periods keeps the lock, for 16 loses it
  task automatic case_lock_loss();
    bit reached;
    lock_from_reset(4, reached);
    if (!reached) return;
    wait_periods(100);
    force logic_dut.ldet = 1'b1;
    wait_periods(15);
    release logic_dut.ldet;
    wait_periods(40);
    check(logic_dut.sequencer.state == S_LOCKED, "lock lost with LDET high in 15 of 32 periods");
    wait_periods(100);
    force logic_dut.ldet = 1'b1;
    wait_periods(16);
    release logic_dut.ldet;
    wait_periods(4);
    check(logic_dut.sequencer.state == S_SEARCH && !inj_en,
          "no SEARCH with LDET high in 16 of 32 periods");
    wait_state(S_LOCKED, LOCK_LIMIT, reached);
    check(reached, "no relock after the loss of lock");
  endtask

  // A part whose pump balances past LDET's threshold with the trim at code 0 (side +1: REF
  // leads). Once the search is done, the model's zero-charge point is moved so that the
  // untrimmed error settles 15 ps past the threshold at the lock voltage. The loop must still
  // reach LOCKED and trim the error under 15 ps.
  task automatic case_untrimmed(input int side);
    bit reached;
    int released;
    real threshold, untrimmed, low, high, v_lock, scale, balance, own;
    threshold = side > 0 ? model.pfd.threshold_lead : model.pfd.threshold_lag;
    reset_logic();
    released = periods;
    write(ADDR_NSEL, 8'd4);
    wait_state(S_ACQUIRE, LOCK_LIMIT, reached);
    check(reached, "no ACQUIRE with the untrimmed offset");
    if (!reached) return;

    // the model's own untrimmed error: static charge and idle current against the detector's slope
    low = model.cp.vmin;
    high = model.cp.vmax;
    repeat (50) begin
      v_lock = 0.5 * (low + high);
      if (model.ring.frequency(v_lock, band) > n_now / (T_REF * 1e-12)) low = v_lock;
      else high = v_lock;
    end
    scale = model.cp.pump_current(v_lock, band) / model.cp.pump_reference;
    balance = model.pfd.static_charge + model.cp.lookup(model.cp.IDLE, band, v_lock) * T_REF * 1e-12 / scale;
    own = -balance / (balance > 0 ? model.pfd.slope_lead : model.pfd.slope_lag);
    model.pfd.charge_offset_s = side * (threshold + 15e-12) - own;
    figure("own_error_ps", own * 1e12);

    // the error the pull-in leaves, read just before the trim's first step
    untrimmed = 0.0;
    while (trim == 6'd0 && logic_dut.sequencer.state == S_ACQUIRE && periods - released < LOCK_LIMIT) begin
      @(posedge tick);
      untrimmed = model.error_ps;
    end
    figure("untrimmed_error_ps", untrimmed);
    check(side * untrimmed * 1e-12 > threshold,
          $sformatf("untrimmed error %0.1f ps not past LDET's threshold %0.1f ps", untrimmed, threshold * 1e12));
    check(logic_dut.sequencer.state == S_ACQUIRE, "left ACQUIRE before the trim moved");

    wait_state(S_LOCKED, 3 * LOCK_LIMIT, reached);
    check(reached, "not LOCKED within 90 us with the untrimmed offset");
    if (!reached) return;
    figure("lock_us", (periods - released) * T_REF * 1e-6);
    check(side > 0 ? $signed(trim) < 0 : $signed(trim) > 0,
          $sformatf("TRIM %0d moved the wrong way", $signed(trim)));
    check_trimmed(800);
    figure("trim_code", $signed(logic_dut.trim));
  endtask

  // which case, and its end
  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic bench: no +case=NAME");
    wait_periods(2);
    if (case_name == "lock_n12") case_lock(0);
    else if (case_name == "lock_n16") case_lock(4);
    else if (case_name == "lock_n18") case_lock(6);
    else if (case_name == "worst_start_n18") case_worst_start();
    else if (case_name == "cal_fail") case_cal_fail();
    else if (case_name == "ref_stop_high") case_ref_stop(1'b1);
    else if (case_name == "ref_stop_low") case_ref_stop(1'b0);
    else if (case_name == "ramp_n12") case_ramp(0);
    else if (case_name == "ramp_n18") case_ramp(6);
    else if (case_name == "trim_ends_hold") case_trim_ends();
    else if (case_name == "n_change") case_n_change();
    else if (case_name == "nsel7") case_nsel7();
    else if (case_name == "bypass") case_bypass();
    else if (case_name == "lock_loss") case_lock_loss();
    else if (case_name == "ref_stop_search") case_ref_stop_search();
    else if (case_name == "ref_stop_search_start") case_ref_stop_search_start(0, 1'b1);
    else if (case_name == "ref_stop_search_start_1") case_ref_stop_search_start(1, 1'b1);
    else if (case_name == "ref_stop_search_start_2") case_ref_stop_search_start(2, 1'b1);
    else if (case_name == "ref_stop_search_start_low") case_ref_stop_search_start(0, 1'b0);
    else if (case_name == "ref_stop_search_start_low_1") case_ref_stop_search_start(1, 1'b0);
    else if (case_name == "ref_stop_search_start_low_2") case_ref_stop_search_start(2, 1'b0);
    else if (case_name == "run_off_in_hold") case_run_off_in_hold();
    else if (case_name == "untrimmed_lead") case_untrimmed(1);
    else if (case_name == "untrimmed_lag") case_untrimmed(-1);
    else $fatal(1, "logic bench: no case %s", case_name);
    #2000;
    check(model.assertion_failures == 0,
          $sformatf("%0d model assertions failed", model.assertion_failures));
    $display("case %s checks = %0d failures = %0d periods = %0d", case_name, checks, failures, periods);
    $display("case_done %s", case_name);
    $finish;
  end

  initial begin
    wait_periods(CASE_LIMIT);
    $fatal(1, "logic bench: case %s did not finish in %0d periods", case_name, CASE_LIMIT);
  end
endmodule
