// Free-running drift: lock with the codes the bench holds, stop REF high or low, then take the
// codes of HOLD two periods later and follow f_ring for 10 us
`timescale 1ps/1fs
module drift_bench;
  import mdll_params::*;

  logic ref_in = 0, ref_run = 1, ref_level;
  logic [3:0] band;
  logic [2:0] nsel;
  logic [5:0] trim;
  logic inj_en = 0, acq = 1, cp_en = 0, preset_en = 0;
  logic [2:0] preset = 0;
  logic bypass = 0, los = 0, hold = 1, rst_n = 0;
  logic refs, div, miss, sign, ldet, clk_out;
  real f_ref, f_lock, t_stop, worst, change;
  int code, stop_high;

  mdll_model dut (.ref_in(ref_in), .band(band), .nsel(nsel), .trim(trim), .inj_en(inj_en), .acq(acq),
                  .cp_en(cp_en), .preset_en(preset_en), .preset(preset), .bypass(bypass), .los(los),
                  .hold(hold), .seldiv_rst_n(rst_n), .refs(refs), .div(div), .miss(miss), .sign(sign),
                  .ldet(ldet), .clk_out(clk_out));

  always #(0.5e12 / f_ref) if (ref_run) ref_in = ~ref_in;

  initial begin
    f_ref = get("f_ref");
    if (!$value$plusargs("band=%d", code)) $fatal(1, "drift bench: no +band");
    band = code;
    if (!$value$plusargs("nsel=%d", code)) $fatal(1, "drift bench: no +nsel");
    nsel = code;
    if (!$value$plusargs("trim=%d", code)) $fatal(1, "drift bench: no +trim");
    trim = code;
    if (!$value$plusargs("stop_high=%d", stop_high)) $fatal(1, "drift bench: no +stop_high");
    // after the model has set its own start at time 0
    #1;
    // a little fast of the lock point, as the searched preset starts it
    dut.cp.vctrl = get($sformatf("vlock_n%0d", 12 + nsel)) - 0.01;

    // acquisition, then locked codes
    #(10 / f_ref * 1e12) rst_n = 1;
    @(posedge ref_in);
    #(0.25e12 / f_ref);
    inj_en = 1;
    cp_en = 1;
    #(60 / f_ref * 1e12) acq = 0;
    #(40 / f_ref * 1e12);

    // REF stops at the level asked for
    if (stop_high) @(posedge ref_in); else @(negedge ref_in);
    ref_run = 0;
    t_stop = $realtime;
    f_lock = dut.f_ring;
    $display("f_lock_hz = %0.6e", f_lock);

    // the codes of HOLD two reference periods later
    #(2 / f_ref * 1e12);
    los = 1;
    cp_en = 0;
    inj_en = 0;
    acq = 0;

    worst = 0;
    while ($realtime < t_stop + 10e6) begin
      #1000;
      change = (dut.f_ring - f_lock) / f_lock;
      if (change < 0) change = -change;
      if (change > worst) worst = change;
    end
    $display("drift_pct = %0.5f", 100 * worst);
    $display("f_end_hz = %0.6e", dut.f_ring);
    #2000;
    $display("assertion_failures = %0d", dut.assertion_failures);
    $finish;
  end
endmodule
