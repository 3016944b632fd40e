// Every analog block of the MDLL as a real-number model, wired as in the core netlist
`timescale 1ps/1fs
module mdll_model (
  input  logic       ref_in,
  input  logic [3:0] band,
  input  logic [2:0] nsel,
  input  logic [5:0] trim,
  input  logic       inj_en, acq, cp_en, preset_en,
  input  logic [2:0] preset,
  input  logic       bypass, los, hold, seldiv_rst_n,
  output logic       refs,
  output logic       div, miss, sign, ldet,
  output logic       clk_out
);
  import mdll_params::*;

  real vctrl, f_ring, error_ps, supply_v, temp_c;
  int  assertion_failures;

  logic x3, m, refd, sel, aligned, refw, fbw, strobe;
  real  t_open, t_ref, t_fb, error_s, charge;

  initial begin
    supply_v = get("vdd");
    temp_c = get("temp_c");
    assertion_failures = 0;
  end

  // reference path: the model puts no delay between REF_IN, REFD and REFS
  assign refd = ref_in;
  assign refs = ref_in;

  ring_model ring (.m(m), .band(band), .vctrl(vctrl), .supply_v(supply_v), .temp_c(temp_c),
                   .x3(x3), .f_ring(f_ring));

  rmux_model rmux (.x3(x3), .refd(refd), .sel(sel), .m(m));

  seldiv_model seldiv (.x3(x3), .refd(refd), .nsel(nsel), .inj_en(inj_en), .acq(acq), .los(los),
                       .rst_n(seldiv_rst_n), .f_ring(f_ring), .sel(sel), .aligned(aligned),
                       .refw(refw), .fbw(fbw), .div(div), .miss(miss), .t_open(t_open),
                       .t_ref(t_ref), .t_fb(t_fb));

  pfd_model pfd (.refw(refw), .fbw(fbw), .win(sel), .sign(sign), .ldet(ldet), .error_s(error_s),
                 .charge(charge), .strobe(strobe));

  cp_model cp (.strobe(strobe), .charge(charge), .band(band), .trim(trim), .cp_en(cp_en), .los(los),
               .preset_en(preset_en), .preset(preset), .vctrl(vctrl));

  clkmux_model clkmux (.ring_clk(~m), .ref_clk(refs), .bypass(bypass), .los(los), .clk_out(clk_out));

  pulse_check pulses (.clk_out(clk_out), .bypass(bypass), .f_ring(f_ring));

  always @(error_s) error_ps = error_s * 1e12;

  // REF more than 0.1 T ahead of x3's own edge cuts the pulse before it under 40%
  always @(strobe)
    if (t_ref >= 0 && t_fb >= 0 && (t_fb - t_ref) * 1e-12 > 0.1 / f_ring)
      fail($realtime, $sformatf("REF %0.1f ps ahead of x3's own edge, over 0.1 T", t_fb - t_ref));

  always @(nsel or inj_en)
    if (inj_en === 1'b1 && (nsel === 3'd7 || $isunknown(nsel)))
      fail($realtime, $sformatf("N = 12 + %0d outside 12 to 18", nsel));

  // the count is copied every nanosecond, so a bench reads it a nanosecond after its last event
  always #1000 assertion_failures = mdll_params::failures;
endmodule
