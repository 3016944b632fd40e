// Ring: a loop of half a period with one inversion, f(VCTRL, band) from the ring bench
`timescale 1ps/1fs
module ring_model (
  input  logic       m,            // mux output, the ring's input
  input  logic [3:0] band,
  input  real        vctrl,
  input  real        supply_v,
  input  real        temp_c,
  output logic       x3,           // the ring's own edge at the mux
  output real        f_ring
);
  import mdll_params::*;
  localparam int POINTS = 32;

  int  points [0:15];
  real v_table [0:15][0:POINTS-1];
  real f_table [0:15][0:POINTS-1];
  real vdd, temp_nominal, supply_lo, supply_hi, scale_supply_lo, scale_supply_hi;
  real temp_lo, temp_hi, scale_temp_lo, scale_temp_hi;
  // Above turn_v a band's table stops falling, where the loop's feedback would reverse, so VCTRL
  // entering it is an assertion rather than a lock point.
  real turn_v [0:15];
  logic above_turn;

  function automatic real tuning(input real v, input int b);
    int n = points[b];
    if (v <= v_table[b][0])
      return f_table[b][0] + (f_table[b][1] - f_table[b][0]) * (v - v_table[b][0]) / (v_table[b][1] - v_table[b][0]);
    for (int i = 1; i < n; i++)
      if (v <= v_table[b][i])
        return f_table[b][i-1] + (f_table[b][i] - f_table[b][i-1]) * (v - v_table[b][i-1]) / (v_table[b][i] - v_table[b][i-1]);
    return f_table[b][n-1] + (f_table[b][n-1] - f_table[b][n-2]) * (v - v_table[b][n-1]) / (v_table[b][n-1] - v_table[b][n-2]);
  endfunction

  // supply and temperature as factors on the whole curve, measured in one band at the corner
  function automatic real factor(input real x, input real x0, input real x_lo, input real x_hi,
                                 input real s_lo, input real s_hi);
    // the corner may sit at one end of the range, where that side has no slope
    if (x < x0 && x_lo < x0) return 1.0 + (s_lo - 1.0) * (x - x0) / (x_lo - x0);
    if (x > x0 && x_hi > x0) return 1.0 + (s_hi - 1.0) * (x - x0) / (x_hi - x0);
    return 1.0;
  endfunction

  function automatic real frequency(input real v, input int b);
    real f = tuning(v, b) * factor(supply_v, vdd, supply_lo, supply_hi, scale_supply_lo, scale_supply_hi)
                          * factor(temp_c, temp_nominal, temp_lo, temp_hi, scale_temp_lo, scale_temp_hi);
    return f > 1.0e6 ? f : 1.0e6;
  endfunction

  // kappa = |df/dVCTRL| / f, for the bench's alpha
  function automatic real kappa(input real v, input int b);
    real dv = 0.005;
    return (tuning(v - dv, b) - tuning(v + dv, b)) / (2.0 * dv) / tuning(v, b);
  endfunction

  initial begin
    vdd = get("vdd");
    temp_nominal = get("temp_c");
    supply_lo = get("ring_supply_lo");
    supply_hi = get("ring_supply_hi");
    scale_supply_lo = get("ring_scale_supply_lo");
    scale_supply_hi = get("ring_scale_supply_hi");
    temp_lo = get("ring_temp_lo");
    temp_hi = get("ring_temp_hi");
    scale_temp_lo = get("ring_scale_temp_lo");
    scale_temp_hi = get("ring_scale_temp_hi");
    for (int b = 0; b < 16; b++) begin
      points[b] = get_int($sformatf("ring_points_b%0d", b));
      if (points[b] < 2 || points[b] > POINTS) $fatal(1, "model: ring_points_b%0d = %0d", b, points[b]);
      for (int i = 0; i < points[b]; i++) begin
        v_table[b][i] = get($sformatf("ring_v_b%0d_%0d", b, i));
        f_table[b][i] = get($sformatf("ring_f_b%0d_%0d", b, i));
        if (i > 0 && v_table[b][i] <= v_table[b][i-1]) $fatal(1, "model: ring_v_b%0d not rising", b);
      end
      turn_v[b] = 1e9;
      for (int i = points[b] - 1; i > 0; i--)
        if (f_table[b][i] >= f_table[b][i-1]) turn_v[b] = v_table[b][i-1];
    end
  end

  // x3 follows the inverted mux output half a period later; the ring starts with a kick
  initial begin
    x3 = 1'b0;
    #1 x3 = 1'b1;
  end

  initial above_turn = 0;

  always @(m) begin
    if (!$isunknown(band) && $realtime > 0) begin
      if (vctrl > turn_v[band] && !above_turn)
        fail($realtime, $sformatf("VCTRL %0.3f V above band %0d's turn at %0.3f V", vctrl, band, turn_v[band]));
      above_turn = vctrl > turn_v[band];
    end
    f_ring = frequency(vctrl, band);
    x3 <= #(0.5e12 / f_ring) ~m;
  end
endmodule
