// Band and preset search by counting DIV against M REF periods, with the ring free.
// BAND is found by successive approximation at the mid preset, which ends on the largest band
// whose count is at most M, having counted the band above it on the way; the one nearer M wins.
// The preset code is then searched in binary steps for the lowest code whose count reaches
// M + 2, so the ring starts 1.6 to 5% fast. A band above that counts past M + 4 at mid would
// start the ring too fast, so the band below is searched instead, and the band above at mid is
// kept for when no code of the lower band reaches M + 2. With no such code the search fails. The chosen code
// is held for 2 * SETTLE periods before done, because the search ends on whichever code it tried
// last and the preset takes several time constants of about 150 ns to move VCTRL there.
module thorn_search #(
  parameter int M      = 128,
  parameter int WIDTH  = 10,
  parameter int SETTLE = 16   // REF periods for VCTRL and the ring to settle on new codes
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,       // one period, restarts a search under way
  input  logic             abort,
  input  logic             manual,
  input  logic [3:0]       band_manual,
  output logic [3:0]       band,
  output logic [2:0]       preset,
  output logic             busy,
  output logic             done,        // one period
  output logic             fail,        // with done
  output logic             count_start,
  input  logic             count_done,
  input  logic [WIDTH-1:0] count
);
  localparam logic [WIDTH-1:0] TARGET = WIDTH'(M);
  localparam logic [WIDTH-1:0] FAST   = WIDTH'(M + 2);
  // A count of M + 4 at most keeps the start under 3.9% fast, 750 ps at N = 18.
  localparam logic [WIDTH-1:0] TOO_FAST = WIDTH'(M + 4);

  typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, DECIDE, FINAL} step_t;
  typedef enum logic [1:0] {APPROX, BAND_ZERO, MANUAL_MID, PRESET} phase_t;
  step_t  step;
  phase_t phase;

  logic [1:0]       bit_index;
  logic             above_known;
  logic [WIDTH-1:0] result, count_below, count_above;
  logic [3:0]       code_low, code_high;
  logic [4:0]       settle;
  logic             fail_pending;
  logic             fallback_valid;
  logic [3:0]       fallback_band;

  // one approximation step
  logic       slow;
  logic [3:0] prefix, bit_mask;
  assign slow     = result <= TARGET;
  assign bit_mask = 4'b0001 << bit_index;
  assign prefix   = slow ? band : (band & ~bit_mask);

  // choice between the last slow band and the one above it
  logic             choose_from_zero, take_above, step_down;
  logic [3:0]       band_chosen, band_above;
  logic [WIDTH-1:0] count_chosen;

  always_comb begin
    logic [3:0]       low_band;
    logic [WIDTH-1:0] low_count, high_count;
    logic             high_known;
    choose_from_zero = phase == BAND_ZERO;
    low_band   = choose_from_zero ? 4'd0 : prefix;
    low_count  = choose_from_zero ? result : (slow ? result : count_below);
    high_count = (!choose_from_zero && !slow) ? result : count_above;
    high_known = (!choose_from_zero && !slow) || above_known;
    // band 0 counted fast: every band is fast, and band 0 is the nearest
    take_above = high_known && low_band != 4'd15 && low_count <= TARGET &&
                 (high_count - TARGET) < (TARGET - low_count);
    step_down  = take_above && high_count > TOO_FAST;
    band_chosen  = (take_above && !step_down) ? low_band + 4'd1 : low_band;
    count_chosen = (take_above && !step_down) ? high_count : low_count;
    band_above   = low_band + 4'd1;
  end

  // one binary step on the preset code
  logic [3:0] code_low_next, code_high_next;
  assign code_low_next  = (result >= FAST) ? code_low : {1'b0, preset} + 4'd1;
  assign code_high_next = (result >= FAST) ? {1'b0, preset} : code_high;

  // preset search from a band's count at the mid preset
  task automatic begin_preset(input logic [WIDTH-1:0] mid_count);
    phase     <= PRESET;
    code_low  <= 4'd1;
    code_high <= 4'd8;
    if (mid_count >= FAST) begin
      preset <= 3'd0;
      busy   <= 1'b0;
      done   <= 1'b1;
      step   <= IDLE;
    end else begin
      preset <= 3'd4;
      settle <= '0;
      step   <= SETTLING;
    end
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step        <= IDLE;
      phase       <= APPROX;
      band        <= 4'd0;
      preset      <= 3'd0;
      busy        <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
      count_start <= 1'b0;
      bit_index   <= 2'd3;
      above_known <= 1'b0;
      result      <= '0;
      count_below <= '0;
      count_above <= '0;
      code_low    <= 4'd1;
      code_high   <= 4'd8;
      settle      <= '0;
      fail_pending <= 1'b0;
      fallback_valid <= 1'b0;
      fallback_band  <= 4'd0;
    end else begin
      done        <= 1'b0;
      fail        <= 1'b0;
      count_start <= 1'b0;

      if (start) begin
        busy        <= 1'b1;
        preset      <= 3'd0;
        above_known <= 1'b0;
        count_below <= '0;
        fallback_valid <= 1'b0;
        bit_index   <= 2'd3;
        if (manual) phase <= MANUAL_MID;
        else        phase <= APPROX;
        band        <= manual ? band_manual : 4'b1000;
        settle      <= '0;
        step        <= SETTLING;
      end else if (abort) begin
        step <= IDLE;
        busy <= 1'b0;
      end else case (step)
        IDLE: ;

        SETTLING: begin
          settle <= settle + 5'd1;
          if (settle == 5'(SETTLE - 1)) begin
            count_start <= 1'b1;
            step        <= COUNTING;
          end
        end

        COUNTING:
          if (count_done) begin
            result <= count;
            step   <= DECIDE;
          end

        DECIDE:
          case (phase)
            APPROX: begin
              if (slow) count_below <= result;
              else begin
                above_known <= 1'b1;
                count_above <= result;
              end
              if (bit_index != 2'd0) begin
                band      <= prefix | (bit_mask >> 1);
                bit_index <= bit_index - 2'd1;
                settle    <= '0;
                step      <= SETTLING;
              end else if (prefix == 4'd0 && !slow) begin
                // band 1 counted fast: count band 0 before choosing
                phase  <= BAND_ZERO;
                band   <= 4'd0;
                settle <= '0;
                step   <= SETTLING;
              end else begin
                band           <= band_chosen;
                fallback_valid <= step_down;
                fallback_band  <= band_above;
                begin_preset(count_chosen);
              end
            end

            BAND_ZERO: begin
              band           <= band_chosen;
              fallback_valid <= step_down;
              fallback_band  <= band_above;
              begin_preset(count_chosen);
            end

            MANUAL_MID: begin_preset(result);

            PRESET: begin
              code_low  <= code_low_next;
              code_high <= code_high_next;
              if (code_low_next >= code_high_next) begin
                // no code of the lower band reaches M + 2: the band above at mid after all
                if (code_high_next == 4'd8 && fallback_valid) band <= fallback_band;
                fail_pending <= code_high_next == 4'd8 && !fallback_valid;
                preset       <= (code_high_next == 4'd8) ? 3'd0 : code_high_next[2:0];
                settle       <= '0;
                step         <= FINAL;
              end else begin
                preset <= 3'((code_low_next + code_high_next) >> 1);
                settle <= '0;
                step   <= SETTLING;
              end
            end

            default: step <= IDLE;
          endcase

        FINAL: begin
          settle <= settle + 5'd1;
          if (settle == 5'(2 * SETTLE - 1)) begin
            busy <= 1'b0;
            done <= 1'b1;
            fail <= fail_pending;
            step <= IDLE;
          end
        end

        default: step <= IDLE;
      endcase
    end
endmodule
