// A thorn_logic with one output from a flop that is never reset and one left floating, for the
// reset test's own test: each is unknown at all ten of the test's looks, 20 in all.
module thorn_logic (
  input  logic       ref_clk,
  input  logic       div_clk,
  input  logic       rst_n,
  input  logic       miss,
  input  logic       sign,
  input  logic       ldet,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [3:0] band,
  output logic [2:0] nsel,
  output logic [5:0] trim,
  output logic       inj_en,
  output logic       acq,
  output logic       cp_en,
  output logic       preset_en,
  output logic [2:0] preset,
  output logic       bypass,
  output logic       los,
  output wire        hold,
  output logic       seldiv_rst_n,
  output logic       locked,
  output logic       cal_fail
);
  assign rdata = {5'd0, addr};
  assign {band, nsel, trim} = '0;
  assign {inj_en, acq, cp_en, preset_en, preset, bypass, los, seldiv_rst_n, locked} = '0;
  assign hold = 1'bz;

  always_ff @(posedge ref_clk) cal_fail <= ~cal_fail;
endmodule
