// Select generator: counts N ring periods and opens the window in which the reference edge takes
// the place of the Nth. A window opens on a falling x3 with REF low when the count is due. After
// INJ_EN rises it opens at once as an aligned window, which waits for REF with the detector off,
// and after any MISS the next window, at its count, is aligned too, so DIV keeps running while REF
// is away. A window ends a quarter period after the later of the two rising edges, or at its
// time-out, which in the aligned window runs from the opening and otherwise from x3's own edge.
`timescale 1ps/1fs
module seldiv_model (
  input  logic       x3,
  input  logic       refd,
  input  logic [2:0] nsel,
  input  logic       inj_en,
  input  logic       acq,
  input  logic       los,
  input  logic       rst_n,
  input  real        f_ring,
  output logic       sel,
  output logic       aligned,      // the open window is an aligned one
  output logic       refw,         // edges gated by the window, detector off when aligned
  output logic       fbw,
  output logic       div,
  output logic       miss,
  output real        t_open,
  output real        t_ref,        // < 0 until the edge comes
  output real        t_fb
);
  import mdll_params::*;

  real end_fraction, timeout_aligned, timeout_acq, timeout_lock_extra;
  int  count, n, window, arm;
  logic start_next, restart_next;
  int  timer;

  initial begin
    end_fraction = get("window_end_fraction");
    timeout_aligned = get("timeout_aligned_s") * 1e12;
    timeout_acq = get("timeout_acq_s") * 1e12;
    timeout_lock_extra = get("timeout_lock_extra_s") * 1e12;
    sel = 0; aligned = 0; div = 0; miss = 0; count = 0; window = 0; arm = 0;
    start_next = 1; restart_next = 0; t_open = -1; t_ref = -1; t_fb = -1; timer = 0;
  end

  assign n = 12 + nsel;
  assign refw = refd & sel & ~aligned;
  assign fbw = x3 & sel & ~aligned;

  // window end after a delay in ps, tagged so a stale one from an earlier window does nothing
  task automatic close_after(input real delay);
    arm = arm + 1;
    timer <= #(delay) window * 64 + arm % 64;
  endtask

  task automatic close_window();
    sel = 0;
    miss = t_ref < 0;
    restart_next = miss;
  endtask

  always @(timer)
    if (sel && timer / 64 == window) close_window();

  // reset, injection off and LOS keep SEL low; each of them makes the next window aligned
  always @(rst_n or inj_en or los) begin
    if (!rst_n || !inj_en || los) begin
      if (sel) sel = 0;
      start_next = 1;
    end
    if (!rst_n) begin
      count = 0; div = 0; miss = 0;
    end
  end

  always @(posedge x3) begin
    if (!rst_n) begin
      count = 0;
    end else if (sel) begin
      count = 0;
      t_fb = $realtime;
      if (t_ref >= 0) close_after(end_fraction * 1e12 / f_ring);
      else if (!aligned) close_after(acq ? timeout_acq : 0.25e12 / f_ring + timeout_lock_extra);
    end else begin
      count = count + 1;
      if (count >= n) count = 0;
    end
    // DIV is bit 3 of the circuit's counter, which counts to N - 2 and is cleared over the last
    // edge, so it is high for counts 8 to N - 2, and never past 15.
    div = rst_n && count >= 8 && count <= n - 2 && count <= 15;
  end

  always @(negedge x3) begin
    if (rst_n && inj_en && !los && !sel && !refd && (start_next || count == n - 1)) begin
      window = window + 1;
      arm = 0;
      aligned = start_next || restart_next;
      start_next = 0;
      restart_next = 0;
      t_open = $realtime;
      t_ref = -1;
      t_fb = -1;
      sel = 1;
      if (aligned) close_after(timeout_aligned);
    end
  end

  always @(posedge refd) begin
    if (sel && t_ref < 0) begin
      t_ref = $realtime;
      if (t_fb >= 0) close_after(end_fraction * 1e12 / f_ring);
    end
  end
endmodule
