// Tri-state detector and its pump charge: q = q0 + g * e outside a dead zone, per window
`timescale 1ps/1fs
module pfd_model (
  input  logic refw,
  input  logic fbw,
  input  logic win,
  output logic sign,               // 1 when REF led
  output logic ldet,               // 1 when the last window's error was over the threshold
  output real  error_s,            // x3's own edge less REF's, last window with both
  output real  charge,             // into VCTRL, before the pump's current scale
  output logic strobe              // toggles once a window's charge is ready
);
  import mdll_params::*;

  real slope_lead, slope_lag, static_charge, dead_zone, threshold_lead, threshold_lag;
  bit ldet_known;
  // A bench moves the zero-charge point by this much to stand for an untrimmed offset; SIGN and
  // LDET still see the true error.
  real charge_offset_s;
  real t_up, t_dn;

  initial begin
    slope_lead = get("pfd_slope_ref_leads");
    slope_lag = get("pfd_slope_ref_lags");
    static_charge = get("pfd_static_charge");
    dead_zone = get("pfd_dead_zone_s");
    // A drift-only characterisation runs no LDET decks, so LDET stays unknown there.
    ldet_known = has("ldet_threshold_lead_s") && has("ldet_threshold_lag_s");
    threshold_lead = ldet_known ? get("ldet_threshold_lead_s") : 0.0;
    threshold_lag = ldet_known ? get("ldet_threshold_lag_s") : 0.0;
    charge_offset_s = 0.0;
    sign = 0; ldet = ldet_known ? 1'b1 : 1'bx; strobe = 0; error_s = 0; charge = 0;
    t_up = -1; t_dn = -1;
  end

  // e > 0: REF led, the ring is slow
  function automatic real window_charge(input real error);
    real e = error - charge_offset_s;
    real effective = e > dead_zone ? e - dead_zone : e < -dead_zone ? e + dead_zone : 0.0;
    return static_charge + (e > 0 ? slope_lead : slope_lag) * effective;
  endfunction

  always @(posedge refw) t_up = $realtime;

  // DN's rising edge samples UP
  always @(posedge fbw) begin
    t_dn = $realtime;
    sign = t_up >= 0;
  end

  // the window's end resets the detector, so a lone edge pumps only until then
  always @(negedge win) begin
    if (t_up >= 0 || t_dn >= 0) begin
      real e;
      if (t_up >= 0 && t_dn >= 0) begin
        e = (t_dn - t_up) * 1e-12;
        error_s = e;
        ldet = (e > threshold_lead) || (e < -threshold_lag);
      end else begin
        e = t_up >= 0 ? ($realtime - t_up) * 1e-12 : -($realtime - t_dn) * 1e-12;
        ldet = 1;
      end
      if (!ldet_known) ldet = 1'bx;
      charge = window_charge(e);
      strobe = ~strobe;
    end
    t_up = -1;
    t_dn = -1;
  end
endmodule
