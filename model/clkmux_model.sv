// Glitch-free clock mux: the old clock is let go on its low phase and the new one is taken at
// its next falling edge; LOS lets go of the reference at once, since a dead reference may never
// go low
`timescale 1ps/1fs
module clkmux_model (
  input  logic ring_clk,
  input  logic ref_clk,
  input  logic bypass,
  input  logic los,
  output logic clk_out
);
  localparam int NONE = 0, RING = 1, REFERENCE = 2;
  int source, wanted;
  logic ring_last, ref_last;

  initial begin
    source = RING;
    ring_last = 0;
    ref_last = 0;
  end

  always @(ring_clk or ref_clk or bypass or los) begin
    wanted = bypass && !los ? REFERENCE : RING;
    if (source == RING && wanted != RING && !ring_clk) source = NONE;
    if (source == REFERENCE && wanted != REFERENCE && (!ref_clk || los)) source = NONE;
    if (source == NONE) begin
      if (wanted == RING && ring_last && !ring_clk) source = RING;
      if (wanted == REFERENCE && ref_last && !ref_clk) source = REFERENCE;
    end
    ring_last = ring_clk;
    ref_last = ref_clk;
    clk_out = source == RING ? ring_clk : source == REFERENCE ? ref_clk : 1'b0;
  end
endmodule
