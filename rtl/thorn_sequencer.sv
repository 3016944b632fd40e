// Start-up sequencer, lock and loss-of-lock detection, HOLD rules and the offset trim loop.
// After reset and 64 bias periods it runs the band and preset search, then acquires with edge
// replacement until LDET has stayed low for 32 periods, and runs the offset trim while LOCKED.
// A part whose untrimmed offset lies past LDET's threshold never sees those 32 periods, so the
// trim also starts in ACQUIRE once LDET and SIGN have held for 128 periods, and carries on into
// LOCKED as it is.
// Loss of reference sends it to HOLD on the DIV clock, and a reference that has come back steady
// sends it to a new search.
module thorn_sequencer #(
  parameter int BIAS_PERIODS    = 64,
  parameter int LOCK_PERIODS    = 32,      // LDET low in a row
  parameter int LOSS_WINDOW     = 32,      // LDET high in half of these
  parameter int ACQUIRE_PERIODS = 5000,    // 100 us of REF
  parameter int HOLD_PERIODS    = 500,     // 10 us of DIV before the mid preset
  parameter int PRESET_PERIODS  = 2,       // searched preset kept on as ACQUIRE starts
  parameter int SIGN_PERIODS    = 128      // LDET high and SIGN unchanged before ACQUIRE trims
) (
  input  logic       clk,                  // logic clock
  input  logic       rst_n,
  // registers
  input  logic       run,
  input  logic       restart,
  input  logic       written,
  input  logic       bypass_mode,
  input  logic       trim_enable,
  input  logic       manual,
  input  logic [5:0] trim_manual,
  // analog, synchronised
  input  logic       ldet,
  input  logic       sign,
  input  logic       los,
  input  logic       ref_steady,
  // search
  output logic       search_start,
  output logic       search_abort,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [2:0] search_preset,
  // DIV-domain watch
  output logic       arm_lock,
  output logic       arm_search,
  output logic       in_hold,
  output logic       release_los,
  // outputs
  output logic [2:0] state_code,
  output logic       inj_en,
  output logic       acq,
  output logic       cp_en,
  output logic       preset_en,
  output logic [2:0] preset,
  output logic       hold,
  output logic       seldiv_rst_n,         // low in RESET
  output logic       locked,
  output logic       cal_fail,
  output logic [5:0] trim
);
  typedef enum logic [2:0] {
    RESET    = 3'd0,
    SEARCH   = 3'd1,
    ACQUIRE  = 3'd2,
    LOCKED   = 3'd3,
    HOLD     = 3'd4,
    CAL_FAIL = 3'd5
  } state_t;

  state_t      state;
  logic [12:0] timer;
  logic [5:0]  ldet_run;
  logic [LOSS_WINDOW-1:0] ldet_history;
  logic [5:0]  ldet_high;
  logic        launch;             // a search is to start once LOS is down
  logic signed [5:0] trim_loop;
  logic [7:0]  sign_run;
  logic        sign_last;
  logic        acquire_trim;       // the pull-in is over with the error still past LDET

  logic [5:0]  ldet_high_next;
  assign ldet_high_next = ldet_high + {5'd0, ldet} - {5'd0, ldet_history[LOSS_WINDOW-1]};

  assign search_abort = state != SEARCH;
  assign arm_lock     = state == ACQUIRE || state == LOCKED;
  assign arm_search   = state == SEARCH && !release_los;
  assign in_hold      = state == HOLD;
  assign state_code   = state;
  assign trim         = manual ? trim_manual : trim_loop;

  task automatic enter(input state_t next);
    state        <= next;
    timer        <= '0;
    ldet_run     <= '0;
    ldet_history <= '0;
    ldet_high    <= '0;
    sign_run     <= '0;
    acquire_trim <= 1'b0;
    launch       <= next == SEARCH;
  endtask

  // states
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= RESET;
      timer         <= '0;
      ldet_run      <= '0;
      ldet_history  <= '0;
      ldet_high     <= '0;
      sign_run      <= '0;
      sign_last     <= 1'b0;
      acquire_trim  <= 1'b0;
      launch        <= 1'b0;
      release_los   <= 1'b0;
      search_start  <= 1'b0;
    end else begin
      search_start <= 1'b0;
      sign_last    <= sign;
      if (!los) release_los <= 1'b0;

      if (!run) enter(RESET);
      else if (los && (state == ACQUIRE || state == LOCKED || (state == SEARCH && !release_los)))
        enter(HOLD);
      else if (restart && state != RESET && state != HOLD)
        enter(SEARCH);
      else case (state)
        RESET: begin
          timer <= timer + 13'd1;
          if (timer == 13'(BIAS_PERIODS - 1)) enter(SEARCH);
        end

        SEARCH:
          if (launch) begin
            // The search waits for LOS to fall, since LOS is released on DIV.
            if (!los) begin
              launch       <= 1'b0;
              search_start <= 1'b1;
            end
          end else if (search_done && search_fail) enter(CAL_FAIL);
          else if (search_done) enter(ACQUIRE);

        ACQUIRE: begin
          timer    <= timer + 13'd1;
          ldet_run <= ldet ? 6'd0 : ldet_run + 6'd1;

          // a steady sign with LDET high: the error has stopped shrinking
          if (!ldet || sign != sign_last) sign_run <= '0;
          else if (sign_run != 8'(SIGN_PERIODS - 1)) sign_run <= sign_run + 8'd1;
          if (sign_run == 8'(SIGN_PERIODS - 1)) acquire_trim <= 1'b1;

          if (!ldet && ldet_run == 6'(LOCK_PERIODS - 1)) enter(LOCKED);
          else if (timer == 13'(ACQUIRE_PERIODS - 1))   enter(CAL_FAIL);
        end

        LOCKED: begin
          ldet_history <= {ldet_history[LOSS_WINDOW-2:0], ldet};
          ldet_high    <= ldet_high_next;

          if (ldet_high_next >= 6'(LOSS_WINDOW / 2)) enter(SEARCH);
        end

        HOLD: begin
          if (timer != 13'(HOLD_PERIODS)) timer <= timer + 13'd1;
          if (ref_steady) begin
            enter(SEARCH);
            release_los <= 1'b1;
          end
        end

        CAL_FAIL:
          if (written) enter(SEARCH);

        default: enter(RESET);
      endcase
    end

  // offset trim, not restarted as ACQUIRE hands over to LOCKED
  logic trim_run;
  assign trim_run = (state == LOCKED || (state == ACQUIRE && acquire_trim)) && trim_enable && !manual;

  thorn_trim trim_loop_unit (
    .clk(clk), .rst_n(rst_n), .run(trim_run), .sign(sign),
    .code(trim_loop)
  );

  // outputs, registered
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      inj_en       <= 1'b0;
      acq          <= 1'b0;
      cp_en        <= 1'b0;
      preset_en    <= 1'b1;
      preset       <= 3'd0;
      hold         <= 1'b0;
      seldiv_rst_n <= 1'b0;
      locked       <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      inj_en       <= state == ACQUIRE || state == LOCKED;
      acq          <= state == ACQUIRE;
      cp_en        <= state == ACQUIRE || state == LOCKED;
      hold         <= state == ACQUIRE || state == HOLD || bypass_mode;
      seldiv_rst_n <= state != RESET;
      locked       <= state == LOCKED;
      cal_fail     <= state == CAL_FAIL;
      case (state)
        SEARCH: begin
          preset_en <= 1'b1;
          preset    <= search_preset;
        end
        ACQUIRE: begin
          preset_en <= timer < 13'(PRESET_PERIODS);
          preset    <= search_preset;
        end
        LOCKED: begin
          preset_en <= 1'b0;
          preset    <= search_preset;
        end
        HOLD: begin
          preset_en <= timer == 13'(HOLD_PERIODS);
          preset    <= 3'd0;
        end
        default: begin
          preset_en <= 1'b1;
          preset    <= 3'd0;
        end
      endcase
    end
endmodule
