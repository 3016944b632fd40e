// Step response with the codes held as in acquisition: VCTRL is set so that the first window
// after the aligned one sees +start_error_ps, and every window's error is printed
`timescale 1ps/1fs
module step_bench;
  import mdll_params::*;

  logic ref_in = 0;
  logic [3:0] band;
  logic [2:0] nsel;
  logic [5:0] trim = 0;
  logic inj_en = 0, acq = 1, cp_en = 0, preset_en = 0;
  logic [2:0] preset = 0;
  logic bypass = 0, los = 0, hold = 1, rst_n = 0;
  logic refs, div, miss, sign, ldet, clk_out;
  real start_error, f_ref, f_target, low, high, middle;
  int code, periods, windows;

  mdll_model dut (.ref_in(ref_in), .band(band), .nsel(nsel), .trim(trim), .inj_en(inj_en), .acq(acq),
                  .cp_en(cp_en), .preset_en(preset_en), .preset(preset), .bypass(bypass), .los(los),
                  .hold(hold), .seldiv_rst_n(rst_n), .refs(refs), .div(div), .miss(miss), .sign(sign),
                  .ldet(ldet), .clk_out(clk_out));

  always #(0.5e12 / f_ref) ref_in = ~ref_in;

  always @(dut.strobe) if ($realtime > 0) begin
    windows++;
    $display("window %0d error_ps = %0.3f vctrl = %0.5f", windows, dut.error_ps, dut.vctrl);
    if (windows == periods) begin
      #2000;
      $display("assertion_failures = %0d", dut.assertion_failures);
      $finish;
    end
  end

  initial begin
    f_ref = get("f_ref");
    if (!$value$plusargs("band=%d", code)) $fatal(1, "step bench: no +band");
    band = code;
    if (!$value$plusargs("nsel=%d", code)) $fatal(1, "step bench: no +nsel");
    nsel = code;
    if (!$value$plusargs("start_error_ps=%f", start_error)) $fatal(1, "step bench: no +start_error_ps");
    if (!$value$plusargs("periods=%d", periods)) $fatal(1, "step bench: no +periods");
    windows = 0;

    // the ring's own Nth edge comes e after REF when N / f = T_ref + e; the curve falls with VCTRL
    f_target = (12 + nsel) / (1.0 / f_ref + start_error * 1e-12);
    low = 0.0;
    high = get("vdd");
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (dut.ring.tuning(middle, band) > f_target) low = middle;
      else high = middle;
    end
    // after the model has set its own start at time 0
    #1;
    dut.cp.vctrl = middle;

    #(10 / f_ref * 1e12) rst_n = 1;
    @(posedge ref_in);
    #(0.25e12 / f_ref);
    inj_en = 1;
    cp_en = 1;
    #((periods + 20) / f_ref * 1e12);
    $fatal(1, "step bench: %0d of %0d windows", windows, periods);
  end
endmodule
