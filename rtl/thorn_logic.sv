// thorn-edge logic: sequencer, band search, lock and loss detection, trim loop and registers.
// Everything runs on the logic clock, which is REF until the reference is lost and DIV from then
// until a new search starts. The loss detector and the DIV side of the search's counter run on
// DIV itself, and a Gray count of REF edges tells them whether REF is alive.
//
// Crossings between REF and DIV, each also marked where it is made:
//   REF edge count         REF -> DIV    5-bit Gray, sampled on both DIV edges, each
//                                        sample used on the other edge                  thorn_ref_watch
//   arm, HOLD, release     logic -> DIV  two-flop synchronisers, each fed from a flop   thorn_ref_watch
//   LOS, REF steady        DIV -> logic  two-flop synchronisers                         here
//   count gate             logic -> DIV  two-flop synchroniser                          thorn_count
//   count and acknowledge  DIV -> logic  handshake: acknowledge by two-flop synchroniser,
//                                        count held still until the next gate           thorn_count
//   clock enables, LOS     both ways     two-flop synchronisers on the falling edges,
//                                        LOS clears the REF enable asynchronously        thorn_clock_switch
//   SIGN, LDET             pfd -> logic  two-flop synchronisers                         here
//   MISS                   DIV domain    none, it comes from seldiv's counter as DIV does
module thorn_logic (
  input  logic       ref_clk,
  input  logic       div_clk,
  input  logic       rst_n,
  input  logic       miss,
  input  logic       sign,
  input  logic       ldet,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [3:0] band,
  output logic [2:0] nsel,
  output logic [5:0] trim,
  output logic       inj_en,
  output logic       acq,
  output logic       cp_en,
  output logic       preset_en,
  output logic [2:0] preset,
  output logic       bypass,
  output logic       los,
  output logic       hold,
  output logic       seldiv_rst_n,
  output logic       locked,
  output logic       cal_fail
);
  localparam int M     = 128;
  localparam int WIDTH = 10;

  logic logic_clk;
  logic ref_rst_n, div_rst_n, logic_rst_n;

  // clock and resets
  thorn_clock_switch clock_switch (
    .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .los(los), .logic_clk(logic_clk)
  );

  thorn_reset_sync reset_ref   (.clk(ref_clk),   .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  thorn_reset_sync reset_div   (.clk(div_clk),   .rst_n(rst_n), .rst_sync_n(div_rst_n));
  thorn_reset_sync reset_logic (.clk(logic_clk), .rst_n(rst_n), .rst_sync_n(logic_rst_n));

  // REF edge count
  logic [4:0] ref_count, ref_gray;
  logic [4:0] ref_count_next;
  assign ref_count_next = ref_count + 5'd1;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_count <= '0;
      ref_gray  <= '0;
    end else begin
      ref_count <= ref_count_next;
      ref_gray  <= ref_count_next ^ (ref_count_next >> 1);
    end

  // loss of reference, DIV domain
  logic arm_lock, arm_search, in_hold, release_los;
  logic arm_lock_q, arm_search_q, in_hold_q;
  logic ref_steady;

  // The sequencer decodes these from its state, and a decode can glitch as the state moves, so
  // each is taken from a flop before its synchroniser.
  always_ff @(posedge logic_clk or negedge logic_rst_n)
    if (!logic_rst_n) {arm_lock_q, arm_search_q, in_hold_q} <= 3'b000;
    else              {arm_lock_q, arm_search_q, in_hold_q} <= {arm_lock, arm_search, in_hold};

  thorn_ref_watch ref_watch (
    .div_clk(div_clk), .rst_n(div_rst_n), .ref_gray(ref_gray), .miss(miss),
    .arm_lock(arm_lock_q), .arm_search(arm_search_q), .in_hold(in_hold_q), .release_los(release_los),
    .los(los), .ref_steady(ref_steady)
  );

  // Crossing DIV -> logic (LOS, REF steady) and pfd -> logic (SIGN, LDET): two-flop synchronisers.
  // SIGN and LDET change near REF's edge, with the detector's own flops.
  logic los_s, ref_steady_s, sign_s, ldet_s;

  thorn_sync #(.WIDTH(2)) sync_watch (
    .clk(logic_clk), .rst_n(logic_rst_n), .d({los, ref_steady}), .q({los_s, ref_steady_s})
  );
  thorn_sync #(.WIDTH(2)) sync_pfd (
    .clk(logic_clk), .rst_n(logic_rst_n), .d({sign, ldet}), .q({sign_s, ldet_s})
  );

  // registers
  logic [2:0] state_code;
  logic [2:0] nsel_q, preset_q;
  logic [3:0] band_q;
  logic [5:0] trim_q;
  logic       inj_en_q, acq_q, cp_en_q, preset_en_q, hold_q, seldiv_rst_n_q;
  logic       bias_reset_n;
  logic       run, bypass_mode, trim_enable, manual, restart, written;
  logic [3:0] band_manual;
  logic [5:0] trim_manual;

  thorn_regs regs (
    .clk(logic_clk), .rst_n(logic_rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .state(state_code), .locked(locked), .los(los_s), .cal_fail(cal_fail),
    .band(band_q), .trim(trim_q), .preset(preset_q),
    .nsel(nsel_q), .run(run), .bypass(bypass_mode), .trim_enable(trim_enable), .manual(manual),
    .band_manual(band_manual), .trim_manual(trim_manual), .restart(restart), .written(written)
  );

  // search and its counter
  logic             search_start, search_abort, search_busy, search_done, search_fail;
  logic [2:0]       search_preset;
  logic             count_start, count_done;
  logic [WIDTH-1:0] count;

  thorn_count #(.M(M), .WIDTH(WIDTH)) counter (
    .clk(logic_clk), .rst_n(logic_rst_n), .div_clk(div_clk), .div_rst_n(div_rst_n),
    .enable(search_busy), .start(count_start), .done(count_done), .count(count)
  );

  thorn_search #(.M(M), .WIDTH(WIDTH)) search (
    .clk(logic_clk), .rst_n(logic_rst_n), .start(search_start), .abort(search_abort),
    .manual(manual), .band_manual(band_manual), .band(band_q), .preset(search_preset),
    .busy(search_busy), .done(search_done), .fail(search_fail),
    .count_start(count_start), .count_done(count_done), .count(count)
  );

  // sequencer
  thorn_sequencer sequencer (
    .clk(logic_clk), .rst_n(logic_rst_n),
    .run(run), .restart(restart), .written(written), .bypass_mode(bypass_mode),
    .trim_enable(trim_enable), .manual(manual), .trim_manual(trim_manual),
    .ldet(ldet_s), .sign(sign_s), .los(los_s), .ref_steady(ref_steady_s),
    .search_start(search_start), .search_abort(search_abort), .search_done(search_done),
    .search_fail(search_fail), .search_preset(search_preset),
    .arm_lock(arm_lock), .arm_search(arm_search), .in_hold(in_hold), .release_los(release_los),
    .state_code(state_code), .inj_en(inj_en_q), .acq(acq_q), .cp_en(cp_en_q),
    .preset_en(preset_en_q), .preset(preset_q), .hold(hold_q), .seldiv_rst_n(seldiv_rst_n_q),
    .locked(locked), .cal_fail(cal_fail), .trim(trim_q)
  );

  // BYPASS changes on REF's rising edge, half a period from the clock mux's own falling-edge
  // selection.
  assign bypass = bypass_mode;

  // The other analog controls change on the logic clock's falling edge, half a REF period from
  // the window around REF's rising edge. INJ_EN falling inside an open window would cut SEL
  // short and put a runt on the ring.
  always_ff @(negedge logic_clk or negedge logic_rst_n)
    if (!logic_rst_n) begin
      band         <= 4'd0;
      nsel         <= 3'd4;
      trim         <= 6'd0;
      inj_en       <= 1'b0;
      acq          <= 1'b0;
      cp_en        <= 1'b0;
      preset_en    <= 1'b1;
      preset       <= 3'd0;
      hold         <= 1'b0;
      bias_reset_n <= 1'b0;
    end else begin
      band         <= band_q;
      nsel         <= nsel_q;
      trim         <= trim_q;
      inj_en       <= inj_en_q;
      acq          <= acq_q;
      cp_en        <= cp_en_q;
      preset_en    <= preset_en_q;
      preset       <= preset_q;
      hold         <= hold_q;
      bias_reset_n <= seldiv_rst_n_q;
    end

  // The divider is held only in RESET. LOS lets it go at once, since the logic then runs on DIV,
  // which the divider makes: a RESET entered with the reference lost must not stop its own clock.
  assign seldiv_rst_n = bias_reset_n | los;
endmodule
