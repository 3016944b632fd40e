// Reset test of thorn_logic alone: no output may be X or Z while reset is held or after it
`timescale 1ps/1fs
module reset_test;
  logic       ref_clk = 1'b0, div_clk = 1'b0, rst_n;
  logic       miss = 1'b0, sign = 1'b0, ldet = 1'b1, we = 1'b0;
  logic [2:0] addr = 3'd0;
  logic [7:0] wdata = 8'd0;
  logic [7:0] rdata;
  logic [3:0] band;
  logic [2:0] nsel, preset;
  logic [5:0] trim;
  logic inj_en, acq, cp_en, preset_en, bypass, los, hold, seldiv_rst_n, locked, cal_fail;

  thorn_logic dut (
    .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .miss(miss), .sign(sign), .ldet(ldet),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .band(band), .nsel(nsel), .trim(trim), .inj_en(inj_en), .acq(acq), .cp_en(cp_en),
    .preset_en(preset_en), .preset(preset), .bypass(bypass), .los(los), .hold(hold),
    .seldiv_rst_n(seldiv_rst_n), .locked(locked), .cal_fail(cal_fail)
  );

  // 50 MHz REF; DIV a little off, as a free ring would run
  always #10000 ref_clk = ~ref_clk;
  always #10400 div_clk = ~div_clk;

  int unknowns;

  task automatic count_unknowns(input string when);
    logic [52:0] outputs;
    string names [15] = '{"rdata", "band", "nsel", "trim", "inj_en", "acq", "cp_en", "preset_en",
                          "preset", "bypass", "los", "hold", "seldiv_rst_n", "locked", "cal_fail"};
    bit unknown [15];
    unknown = '{$isunknown(rdata), $isunknown(band), $isunknown(nsel), $isunknown(trim),
                $isunknown(inj_en), $isunknown(acq), $isunknown(cp_en), $isunknown(preset_en),
                $isunknown(preset), $isunknown(bypass), $isunknown(los), $isunknown(hold),
                $isunknown(seldiv_rst_n), $isunknown(locked), $isunknown(cal_fail)};
    foreach (unknown[i])
      if (unknown[i]) begin
        unknowns++;
        $display("unknown %s %s", names[i], when);
      end
  endtask

  initial begin
    unknowns = 0;
    // reset asserted from power-up, with no clock edge yet
    #100 rst_n = 1'b0;
    #900;
    count_unknowns("in reset before any clock");
    // held through clocks, then released, each register address read
    #200000;
    count_unknowns("in reset with clocks running");
    rst_n = 1'b1;
    #2000000;
    for (int a = 0; a < 8; a++) begin
      addr = 3'(a);
      #20000;
      count_unknowns($sformatf("after reset, address %0d", a));
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
