// Static-offset trim on SIGN, run while LOCKED and, once the pull-in is over, in ACQUIRE.
// Each decision takes the majority of SIGN over 16 periods and moves the signed code one step
// against it (SIGN = 1, REF leading, lowers the code, since a positive code slows the ring). Each
// time the steps change direction, the wait between decisions doubles, up to 128 periods. Inside
// the detector's dead zone the error drifts slowly after a step, and a steady 16-period pace ran
// several codes past the balance before SIGN turned.
// Once the steps have turned the first time, the code stays within REACH codes of where they
// turned. During a supply or temperature ramp the loop lags the drift by a steady error of one
// sign, which the trim would otherwise integrate as if it were an offset and then add to the lag
// of the other sign when the ramp turns.
module thorn_trim #(
  parameter int PERIODS   = 16,
  parameter int MAX_SHIFT = 3,
  parameter int REACH     = 4
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              sign,
  output logic signed [5:0] code
);
  localparam logic signed [6:0] REACH_WIDE = 7'(REACH);

  logic [7:0] period, interval;
  logic [4:0] ones, ones_next;
  logic [1:0] shift;
  logic       stepped, last_up, settled;
  logic signed [5:0] centre;
  logic signed [6:0] code_wide, centre_wide;
  logic       window, decide, step_up, step_down, below_reach, above_reach;

  assign interval  = 8'(PERIODS) << shift;
  assign window    = period >= interval - 8'(PERIODS);
  assign decide    = period == interval - 8'd1;
  assign ones_next = ones + {4'd0, sign};
  assign code_wide   = 7'(code);
  assign centre_wide = 7'(centre);
  assign below_reach = !settled || code_wide < centre_wide + REACH_WIDE;
  assign above_reach = !settled || code_wide > centre_wide - REACH_WIDE;
  assign step_down = ones_next > 5'(PERIODS / 2) && code != -6'sd32 && above_reach;
  assign step_up   = ones_next < 5'(PERIODS / 2) && code != 6'sd31 && below_reach;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code    <= '0;
      period  <= '0;
      ones    <= '0;
      shift   <= '0;
      stepped <= 1'b0;
      last_up <= 1'b0;
      settled <= 1'b0;
      centre  <= '0;
    end else if (!run) begin
      period  <= '0;
      ones    <= '0;
      shift   <= '0;
      stepped <= 1'b0;
      settled <= 1'b0;
    end else if (decide) begin
      period <= '0;
      ones   <= '0;
      if (step_up || step_down) begin
        code    <= step_up ? code + 6'sd1 : code - 6'sd1;
        stepped <= 1'b1;
        last_up <= step_up;
        if (stepped && step_up != last_up && shift != 2'(MAX_SHIFT)) shift <= shift + 2'd1;
        if (stepped && step_up != last_up && !settled) begin
          settled <= 1'b1;
          centre  <= code;
        end
      end
    end else begin
      period <= period + 8'd1;
      if (window) ones <= ones_next;
    end
endmodule
