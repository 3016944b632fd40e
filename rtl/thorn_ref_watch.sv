// Loss-of-reference detector and returning-reference judge, in the DIV domain.
// A Gray count of REF rising edges is sampled on both edges of DIV, so a REF edge is seen within
// half a DIV period wherever it falls. Armed in ACQUIRE and LOCKED, LOS rises after two windows
// in a row with MISS, or when no REF edge has come for one and a half DIV periods, or for one
// after a MISS (MISS counting from three DIV periods after the arming); in SEARCH after 16 quiet
// DIV periods. It stays up until the sequencer releases it. In HOLD the same count
// tells whether REF has come back at a rate within 1:4 to 4:1 of DIV for 64 periods.
module thorn_ref_watch #(
  parameter int QUIET_SEARCH = 16,  // DIV periods, since DIV may run 2.5 times REF in SEARCH
  parameter int STEADY_EDGES = 64,
  parameter int BLOCK        = 4,   // DIV periods a rate judgement
  parameter int ARM_SETTLE   = 3    // DIV periods armed before MISS counts
) (
  input  logic       div_clk,
  input  logic       rst_n,         // DIV-domain reset
  input  logic [4:0] ref_gray,      // REF domain
  input  logic       miss,          // DIV domain
  input  logic       arm_lock,      // logic clock domain
  input  logic       arm_search,    // logic clock domain
  input  logic       in_hold,       // logic clock domain
  input  logic       release_los,   // logic clock domain
  output logic       los,
  output logic       ref_steady
);
  // Crossing logic clock -> DIV (arming, HOLD, release): two-flop synchronisers.
  logic arm_lock_s, arm_search_s, in_hold_s, release_s;

  thorn_sync #(.WIDTH(4)) sync_control (
    .clk(div_clk), .rst_n(rst_n),
    .d({arm_lock, arm_search, in_hold, release_los}),
    .q({arm_lock_s, arm_search_s, in_hold_s, release_s})
  );

  // Crossing REF -> DIV (REF edge count): Gray code, so a sample taken while it moves is the old
  // or the new count. Each first-stage sample is used half a DIV period later, on the other edge,
  // which is its resolution time (10 ns at 50 MHz).
  logic [4:0] rise_sample, fall_sample;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) rise_sample <= '0;
    else        rise_sample <= ref_gray;

  always_ff @(negedge div_clk or negedge rst_n)
    if (!rst_n) fall_sample <= '0;
    else        fall_sample <= ref_gray;

  // samples in time order, kept on the rising edge
  logic [4:0] rise_last, fall_last, fall_prev;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      rise_last <= '0;
      fall_last <= '0;
      fall_prev <= '0;
    end else begin
      rise_last <= rise_sample;
      fall_last <= fall_sample;
      fall_prev <= fall_last;
    end

  // Four samples alike: no REF edge over three half periods. One more half period (two whole DIV
  // periods) flagged LOS up to 3.1 REF periods after the last REF edge, over the 3 allowed.
  logic quiet_at_rise, quiet_at_fall;
  assign quiet_at_rise = fall_sample == rise_sample && rise_sample == fall_last
                      && fall_last == rise_last;
  assign quiet_at_fall = rise_sample == fall_last && fall_last == rise_last
                      && rise_last == fall_prev;

  // Three samples alike after a MISS: the window's REF edge did not come late either. The
  // aligned restart after a MISS holds DIV for up to 12 ns, which would otherwise delay the
  // fourth sample past 3 REF periods. A REF edge that is only late shows up in the next sample,
  // which the MISS reaches no sooner.
  logic brief_at_rise, brief_at_fall;
  assign brief_at_rise = fall_sample == rise_sample && rise_sample == fall_last;
  assign brief_at_fall = rise_sample == fall_last && fall_last == rise_last;

  // MISS is a level that seldiv sets only as a window ends, and no window opens in SEARCH or HOLD,
  // so as ACQUIRE arms the detector MISS still shows the last window before them. It counts once
  // the detector has been armed for ARM_SETTLE DIV periods, by when ACQUIRE's first window has
  // ended (INJ_EN rises with the arming, and that window opens within a REF period of it).
  logic [1:0] armed_periods;
  logic       armed_long;
  assign armed_long = armed_periods == 2'(ARM_SETTLE);

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n)            armed_periods <= '0;
    else if (!arm_lock_s)  armed_periods <= '0;
    else if (!armed_long)  armed_periods <= armed_periods + 2'd1;

  // whole DIV periods with no REF edge, and MISS in a row
  logic [4:0] quiet_periods, quiet_periods_next;
  logic [1:0] miss_run, miss_run_next;

  assign quiet_periods_next = (rise_sample != rise_last || fall_sample != fall_last) ? 5'd0
                            : (quiet_periods == 5'd31 ? quiet_periods : quiet_periods + 5'd1);
  assign miss_run_next = (!miss || !armed_long) ? 2'd0
                       : (miss_run == 2'd3 ? miss_run : miss_run + 2'd1);

  // LOS, set on either edge, cleared by the sequencer
  logic los_rise, los_fall;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      quiet_periods <= '0;
      miss_run      <= '0;
      los_rise      <= 1'b0;
    end else begin
      quiet_periods <= quiet_periods_next;
      miss_run      <= miss_run_next;
      if (release_s) los_rise <= 1'b0;
      else if ((arm_lock_s && (quiet_at_rise || (miss_run != 2'd0 && brief_at_rise)
                               || miss_run_next >= 2'd2))
            || (arm_search_s && quiet_periods_next >= 5'(QUIET_SEARCH)))
        los_rise <= 1'b1;
    end

  always_ff @(negedge div_clk or negedge rst_n)
    if (!rst_n)                       los_fall <= 1'b0;
    else if (release_s)               los_fall <= 1'b0;
    else if (arm_lock_s && (quiet_at_fall || (miss_run != 2'd0 && brief_at_fall)))
      los_fall <= 1'b1;

  assign los = los_rise | los_fall;

  // rate of the returning reference, from the rising-edge samples
  function automatic logic [4:0] gray_to_binary(input logic [4:0] gray);
    logic [4:0] binary;
    binary[4] = gray[4];
    for (int i = 3; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  logic [4:0] edges;
  logic [1:0] block_period;
  logic [6:0] block_edges, block_total;
  logic [6:0] steady_edges;

  assign edges       = gray_to_binary(rise_sample) - gray_to_binary(rise_last);
  assign block_total = block_edges + {2'b00, edges};

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      block_period <= '0;
      block_edges  <= '0;
      steady_edges <= '0;
    end else if (!in_hold_s) begin
      block_period <= '0;
      block_edges  <= '0;
      steady_edges <= '0;
    end else if (block_period == 2'(BLOCK - 1)) begin
      block_period <= '0;
      block_edges  <= '0;
      if (block_total >= 7'd1 && block_total <= 7'(4 * BLOCK))
        steady_edges <= (steady_edges >= 7'(STEADY_EDGES)) ? steady_edges
                                                           : steady_edges + block_total;
      else
        steady_edges <= '0;
    end else begin
      block_period <= block_period + 2'd1;
      block_edges  <= block_total;
    end

  assign ref_steady = steady_edges >= 7'(STEADY_EDGES);
endmodule
