// The logic closed around the model: lock from reset at N = 12 + nsel, then REF stops high or low
// and the loss flag is timed from REF's last rising edge
`timescale 1ps/1fs
module lock_bench;
  import mdll_params::*;
  localparam logic [2:0] ADDR_NSEL = 3'd0;

  real  t_ref, f_ref;
  logic tick = 0, ref_running = 1, ref_level = 0, ref_in = 0;
  int   periods = 0, code, stop_high, limit;
  real  t_released, t_last, lock_us;

  always #(t_ref / 2) tick = ~tick;
  always @(posedge tick) periods++;
  always @(tick) ref_in = ref_running ? tick : ref_level;
  always @(posedge ref_in) t_last = $realtime;

  logic       rst_n = 1, we = 0;
  logic [2:0] addr = 0;
  logic [7:0] wdata = 0, rdata;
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
    .seldiv_rst_n(seldiv_rst_n), .locked(locked), .cal_fail(cal_fail));

  mdll_model dut (
    .ref_in(ref_in), .band(band), .nsel(nsel), .trim(trim), .inj_en(inj_en), .acq(acq),
    .cp_en(cp_en), .preset_en(preset_en), .preset(preset), .bypass(bypass), .los(los),
    .hold(hold), .seldiv_rst_n(seldiv_rst_n), .refs(refs), .div(div), .miss(miss), .sign(sign),
    .ldet(ldet), .clk_out(clk_out));

  task automatic finish();
    #2000;
    $display("assertion_failures = %0d", dut.assertion_failures);
    $finish;
  endtask

  initial begin
    f_ref = get("f_ref");
    t_ref = 1e12 / f_ref;
    if (!$value$plusargs("nsel=%d", code)) $fatal(1, "lock bench: no +nsel");
    if (!$value$plusargs("stop_high=%d", stop_high)) $fatal(1, "lock bench: no +stop_high");
    if (!$value$plusargs("limit=%d", limit)) $fatal(1, "lock bench: no +limit");

    // reset by a falling edge, then NSEL through the register bus
    #1000 rst_n = 0;
    repeat (10) @(posedge tick);
    @(negedge tick);
    rst_n = 1;
    t_released = $realtime;
    repeat (4) @(posedge tick);
    @(negedge tick);
    addr = ADDR_NSEL;
    wdata = 8'(code);
    we = 1;
    @(negedge tick);
    we = 0;

    while (!locked && !cal_fail && periods < limit) @(posedge tick or posedge locked);
    if (!locked) begin
      $display("no_lock = %0d periods%s", periods, cal_fail ? ", CAL_FAIL" : "");
      finish();
    end
    lock_us = ($realtime - t_released) * 1e-6;
    $display("lock_us = %0.3f", lock_us);
    $display("band = %0d preset = %0d", band, logic_dut.preset);

    // locked for a while, then REF stops at the level asked for
    repeat (20) @(posedge tick);
    if (stop_high) @(posedge tick); else @(negedge tick);
    ref_level = stop_high;
    ref_running = 0;
    while (!los && ($realtime - t_last) < 100 * t_ref) @(posedge tick or posedge los);
    if (los) $display("los_periods = %0.3f", ($realtime - t_last) / t_ref);
    else $display("no_los = 100 periods");
    finish();
  end
endmodule
