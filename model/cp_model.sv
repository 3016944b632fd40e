// Pump and loop capacitor: C(VCTRL) dVCTRL/dt = I_trim + I_leak, plus each window's charge, where C
// is the pump's own and the six stages' gates on VCTRL
`timescale 1ps/1fs
module cp_model (
  input  logic       strobe,       // a window's charge is ready
  input  real        charge,       // at the detector's measured pump current
  input  logic [3:0] band,
  input  logic [5:0] trim,         // two's complement, positive slows the ring
  input  logic       cp_en,
  input  logic       los,
  input  logic       preset_en,
  input  logic [2:0] preset,
  output real        vctrl
);
  import mdll_params::*;
  localparam int POINTS = 40;
  localparam real TICK = 1000.0;   // ps between updates of the continuous currents

  int  pump_points, leak_points, load_points;
  real pump_v [0:POINTS-1];
  real pump_up [0:15][0:POINTS-1];
  real pump_dn [0:15][0:POINTS-1];
  real leak_v [0:POINTS-1];
  real idle [0:15][0:POINTS-1];
  real hold_low [0:15][0:POINTS-1];
  real hold_zero [0:15][0:POINTS-1];
  real hold_high [0:15][0:POINTS-1];
  real load_v [0:POINTS-1];
  real load_c [0:15][0:POINTS-1];
  real preset_v [0:7];
  real c_loop, preset_tau, lsb_up, lsb_down, pump_reference, vmin, vmax, rail;
  real t_last;
  logic outside;

  localparam int UP = 0, DN = 1, IDLE = 2, HOLD_LOW = 3, HOLD_ZERO = 4, HOLD_HIGH = 5, LOAD = 6;

  function automatic real entry(input int which, input int b, input int i);
    case (which)
      UP: return pump_up[b][i];
      DN: return pump_dn[b][i];
      IDLE: return idle[b][i];
      HOLD_LOW: return hold_low[b][i];
      HOLD_ZERO: return hold_zero[b][i];
      LOAD: return load_c[b][i];
      default: return hold_high[b][i];
    endcase
  endfunction

  function automatic real grid(input int which, input int i);
    if (which == LOAD) return load_v[i];
    return which <= DN ? pump_v[i] : leak_v[i];
  endfunction

  // piecewise linear in VCTRL, held flat outside the table
  function automatic real lookup(input int which, input int b, input real v);
    int n = which == LOAD ? load_points : which <= DN ? pump_points : leak_points;
    if (v <= grid(which, 0)) return entry(which, b, 0);
    for (int i = 1; i < n; i++)
      if (v <= grid(which, i))
        return entry(which, b, i-1) + (entry(which, b, i) - entry(which, b, i-1))
               * (v - grid(which, i-1)) / (grid(which, i) - grid(which, i-1));
    return entry(which, b, n-1);
  endfunction

  function automatic int trim_code();
    return trim[5] ? int'(trim) - 64 : int'(trim);
  endfunction

  // mean of UP and DN at this band and VCTRL
  function automatic real pump_current(input real v, input int b);
    return 0.5 * (lookup(UP, b, v) + lookup(DN, b, v));
  endfunction

  // VCTRL's whole capacitance at this band
  function automatic real capacitance(input real v);
    return c_loop + lookup(LOAD, band, v);
  endfunction

  // current into VCTRL besides the windows' charge
  function automatic real steady_current(input real v);
    int code = trim_code();
    int b = band;
    real zero;
    if (cp_en && !los)
      return lookup(IDLE, b, v) + (code >= 0 ? lsb_up * code : lsb_down * code);
    // pump off: the DAC is steered away, so the code only moves its leakage
    zero = lookup(HOLD_ZERO, b, v);
    if (code >= 0) return zero + (lookup(HOLD_HIGH, b, v) - zero) * code / 31.0;
    return zero + (lookup(HOLD_LOW, b, v) - zero) * code / -32.0;
  endfunction

  task automatic advance();
    real dt = ($realtime - t_last) * 1e-12;
    if (dt > 0) begin
      if (preset_en === 1'b1)
        vctrl = preset_v[preset] + (vctrl - preset_v[preset]) * $exp(-dt / preset_tau);
      else
        vctrl = vctrl + steady_current(vctrl) * dt / capacitance(vctrl);
    end
    t_last = $realtime;
    check();
  endtask

  // Past the compliance the pump's devices leave saturation and VCTRL stops at a rail, so a
  // current that never stops (a DAC left on in HOLD) pins the ring at the end of its curve.
  task automatic check();
    if (vctrl > rail) vctrl = rail;
    if (vctrl < 0.0) vctrl = 0.0;
    if (vctrl < vmin || vctrl > vmax) begin
      if (!outside) fail($realtime, $sformatf("VCTRL %0.3f V outside the compliance %0.3f to %0.3f V", vctrl, vmin, vmax));
      outside = 1;
    end else begin
      outside = 0;
    end
  endtask

  initial begin
    pump_points = get_int("pump_points");
    leak_points = get_int("leak_points");
    load_points = get_int("load_points");
    if (pump_points < 2 || pump_points > POINTS || leak_points < 2 || leak_points > POINTS
        || load_points < 2 || load_points > POINTS)
      $fatal(1, "model: pump_points %0d, leak_points %0d, load_points %0d", pump_points, leak_points, load_points);
    for (int i = 0; i < pump_points; i++) pump_v[i] = get($sformatf("pump_v_%0d", i));
    for (int i = 0; i < leak_points; i++) leak_v[i] = get($sformatf("leak_v_%0d", i));
    for (int i = 0; i < load_points; i++) load_v[i] = get($sformatf("load_v_%0d", i));
    for (int b = 0; b < 16; b++) begin
      for (int i = 0; i < pump_points; i++) begin
        pump_up[b][i] = get($sformatf("pump_up_b%0d_%0d", b, i));
        pump_dn[b][i] = get($sformatf("pump_dn_b%0d_%0d", b, i));
      end
      for (int i = 0; i < leak_points; i++) begin
        idle[b][i] = get($sformatf("leak_idle_b%0d_%0d", b, i));
        hold_low[b][i] = get($sformatf("leak_hold_m32_b%0d_%0d", b, i));
        hold_zero[b][i] = get($sformatf("leak_hold_0_b%0d_%0d", b, i));
        hold_high[b][i] = get($sformatf("leak_hold_p31_b%0d_%0d", b, i));
      end
      for (int i = 0; i < load_points; i++) load_c[b][i] = get($sformatf("load_c_b%0d_%0d", b, i));
    end
    for (int code = 0; code < 8; code++) preset_v[code] = get($sformatf("preset_v_%0d", code));
    c_loop = get("c_loop");
    preset_tau = get("preset_tau_s");
    lsb_up = get("trim_lsb_up");
    lsb_down = get("trim_lsb_down");
    vmin = get("vctrl_min");
    vmax = get("vctrl_max");
    rail = get("vdd");
    pump_reference = pump_current(get("pfd_vctrl"), get_int("pfd_band"));
    vctrl = get("vctrl_start");
    t_last = 0;
    outside = 0;
  end

  always #(TICK) advance();

  always @(cp_en or los or preset_en or preset or trim or band) advance();

  // the detector's charge scales with the pump's current where VCTRL sits now
  always @(strobe) begin
    advance();
    if (cp_en && !los && preset_en !== 1'b1) begin
      vctrl = vctrl + charge * pump_current(vctrl, band) / pump_reference / capacitance(vctrl);
      check();
    end
  end
endmodule
