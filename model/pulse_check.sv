// Output pulses: none shorter than 40% of the period of the clock selected
`timescale 1ps/1fs
module pulse_check (
  input logic clk_out,
  input logic bypass,
  input real  f_ring
);
  import mdll_params::*;
  real f_ref, t_edge, period;
  logic last;
  int edges;

  initial begin
    f_ref = get("f_ref");
    t_edge = -1;
    last = 1'bx;
    edges = 0;
  end

  always @(clk_out) begin
    // the ring's first pulses after its kick carry the start, not the loop
    if (edges > 3 && (clk_out === 1'b0 || clk_out === 1'b1)) begin
      if (($realtime - t_edge) * 1e-12 < 0.4 * period)
        fail($realtime, $sformatf("%s pulse of %0.1f ps, %0.1f%% of the %0.1f ps period",
                       clk_out ? "low" : "high", $realtime - t_edge,
                       100.0 * ($realtime - t_edge) * 1e-12 / period, period * 1e12));
    end
    // the first edge from an unknown level starts nothing
    if (last === 1'b0 || last === 1'b1) begin
      t_edge = $realtime;
      edges++;
    end
    last = clk_out;
    period = bypass ? 1.0 / f_ref : 1.0 / f_ring;
  end
endmodule
