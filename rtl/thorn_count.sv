// DIV count over M logic-clock (REF) periods, for the band and preset search.
// The REF side holds a gate high for exactly M periods. The DIV side counts its own rising edges
// while the synchronised gate is high, freezes the count when it falls and answers with an
// acknowledge, after which the REF side takes the frozen count.
module thorn_count #(
  parameter int M     = 128,
  parameter int WIDTH = 10,
  parameter int WAIT  = 64    // REF periods to wait for the answer before calling DIV dead
) (
  input  logic             clk,       // logic clock (REF during the search)
  input  logic             rst_n,
  input  logic             div_clk,
  input  logic             div_rst_n,
  input  logic             enable,
  input  logic             start,
  output logic             done,      // one period, with count valid
  output logic [WIDTH-1:0] count
);
  typedef enum logic [1:0] {IDLE, GATE, ANSWER} phase_t;
  phase_t     phase;
  logic       gate, ack, ack_s, ack_seen_low;
  logic [7:0] periods;

  logic [WIDTH-1:0] div_count;
  logic             gate_s, gate_last;

  // REF side
  // Crossing DIV -> REF (acknowledge): two-flop synchroniser. The count itself crosses as a
  // held bus: it stays frozen from the acknowledge until the next gate, and is read between.
  thorn_sync sync_ack (.clk(clk), .rst_n(rst_n), .d(ack), .q(ack_s));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= IDLE;
      gate         <= 1'b0;
      ack_seen_low <= 1'b0;
      periods      <= '0;
      done         <= 1'b0;
      count        <= '0;
    end else begin
      done <= 1'b0;
      if (!enable) begin
        phase <= IDLE;
        gate  <= 1'b0;
      end else case (phase)
        IDLE:
          if (start) begin
            phase        <= GATE;
            gate         <= 1'b1;
            ack_seen_low <= 1'b0;
            periods      <= '0;
          end
        GATE: begin
          if (!ack_s) ack_seen_low <= 1'b1;
          periods <= periods + 8'd1;
          if (periods == 8'(M - 1)) begin
            phase   <= ANSWER;
            gate    <= 1'b0;
            periods <= '0;
          end
        end
        ANSWER: begin
          periods <= periods + 8'd1;
          if (ack_s && ack_seen_low) begin
            phase <= IDLE;
            done  <= 1'b1;
            count <= div_count;
          end else if (periods == 8'(WAIT)) begin
            phase <= IDLE;
            done  <= 1'b1;
            count <= '0;
          end
        end
        default: phase <= IDLE;
      endcase
    end

  // DIV side
  // Crossing REF -> DIV (gate): two-flop synchroniser.
  thorn_sync sync_gate (.clk(div_clk), .rst_n(div_rst_n), .d(gate), .q(gate_s));

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      gate_last <= 1'b0;
      div_count <= '0;
      ack       <= 1'b1;
    end else begin
      gate_last <= gate_s;
      ack       <= ~gate_s;
      if (gate_s && !gate_last)      div_count <= WIDTH'(1);
      else if (gate_s && !(&div_count)) div_count <= div_count + WIDTH'(1);
    end
endmodule
