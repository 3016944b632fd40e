// The logic's clock switch from REF to DIV after loss of reference, and back.
// Each leg has an enable that changes only while its own clock is low, and each enable waits for
// the other to be off, so no short pulse reaches the logic. LOS clears the REF enable
// asynchronously, because a stopped REF would never clock its own enable low.
module thorn_clock_switch (
  input  logic ref_clk,
  input  logic div_clk,
  input  logic rst_n,
  input  logic los,
  output logic logic_clk
);
  logic ref_en, div_en;
  logic ref_clear_n;
  logic los_at_ref, div_en_at_ref, ref_en_at_div;
  logic los_meta, div_en_meta, ref_en_meta;

  // REF leg
  // Crossing DIV -> REF (LOS, DIV enable): two-flop synchroniser on REF's falling edge.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      {los_at_ref, los_meta}       <= 2'b00;
      {div_en_at_ref, div_en_meta} <= 2'b00;
    end else begin
      {los_at_ref, los_meta}       <= {los_meta, los};
      {div_en_at_ref, div_en_meta} <= {div_en_meta, div_en};
    end

  // Asynchronous release of REF. When LOS falls the clear lets go while los_at_ref still
  // holds D low, so the flop never sees a recovery race.
  assign ref_clear_n = rst_n & ~los;

  always_ff @(negedge ref_clk or negedge ref_clear_n)
    if (!ref_clear_n) ref_en <= 1'b0;
    else              ref_en <= ~los_at_ref & ~div_en_at_ref;

  // DIV leg
  // Crossing REF -> DIV (REF enable): two-flop synchroniser on DIV's falling edge.
  always_ff @(negedge div_clk or negedge rst_n)
    if (!rst_n) {ref_en_at_div, ref_en_meta} <= 2'b00;
    else        {ref_en_at_div, ref_en_meta} <= {ref_en_meta, ref_en};

  // LOS is a DIV-domain flop, so it reaches the falling-edge enable in half a period.
  always_ff @(negedge div_clk or negedge rst_n)
    if (!rst_n) div_en <= 1'b0;
    else        div_en <= los & ~ref_en_at_div;

  // Each leg is kept as its own net, so the timing constraints can name the clock each one
  // carries behind the switch.
  (* keep *) logic ref_leg;
  (* keep *) logic div_leg;

  assign ref_leg   = ref_clk & ref_en;
  assign div_leg   = div_clk & div_en;
  assign logic_clk = ref_leg | div_leg;
endmodule
