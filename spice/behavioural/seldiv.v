// Behavioural select generator for the split settling run: the same windows, time-outs and
// aligned start as the transistor cell, with its delays as parameters fitted from its bench.
`timescale 1ps/1fs
module seldiv_model (
    input  wire ck3, ck1, refc, refs, nsel0, nsel1, nsel2, inj_en, acq, los, rstb,
    output reg  sel, output wire selb, output wire refw, output wire fbw,
    output reg  div, output reg miss
);
    parameter integer D_OPEN    = 100;    // x3 low to SEL high
    parameter integer D_END     = 300;    // both inputs high to SEL low
    parameter integer T_ACQ     = 5000;   // time-out from x3 in ACQUIRE
    parameter integer T_LOCK    = 400;    // time-out from x3 once locked
    parameter integer T_ALIGNED = 12000;  // first window, from SEL rising

    wire [4:0] n = 5'd12 + {2'b00, nsel2, nsel1, nsel0};
    reg  [4:0] count;
    reg        aligned, armed, refs_seen, ref_in_window, x3_in_window;
    integer    window_id;

    assign selb = ~sel;
    assign refw = refc & sel & ~aligned;
    assign fbw  = ck3 & sel & ~aligned;

    initial begin
        sel = 0; div = 0; miss = 0; count = 0; aligned = 1; armed = 1; refs_seen = 0;
        ref_in_window = 0; x3_in_window = 0; window_id = 0;
    end

    // reference seen high since arming
    always @(posedge refs) if (armed) refs_seen <= 1;

    // re-arm on enable and reset
    always @(posedge inj_en) begin armed = 1; aligned = 1; refs_seen = 1; end
    always @(negedge rstb) begin count = 0; sel = 0; armed = 1; aligned = 1; refs_seen = 0; end

    // count the ring's own edges; the one inside a window is the replaced Nth edge
    always @(posedge ck3) begin
        if (!rstb) count = 0;
        else if (sel) begin
            count = 0;
            x3_in_window = 1;
            if (ref_in_window) close_after(window_id, D_END);
            else if (!aligned) close_after(window_id, acq ? T_ACQ : T_LOCK);
        end else count = (count + 1 >= n) ? 0 : count + 1;
        div = (count < n / 2);
    end

    // open a window inside x3's low half-period; the transistor cell times this from x1 to
    // cover its converters' delay, which the stand-ins do not have, so ck1 is not used here
    always @(negedge ck3) begin
        #(D_OPEN);
        if (rstb && inj_en && !los && !sel && !refs) begin
            if (armed && refs_seen) begin
                aligned = 1; armed = 0; open_window;
                close_after(window_id, T_ALIGNED);
            end else if (!armed && count == n - 1) begin
                aligned = 0; open_window;
            end
        end
    end

    task open_window; begin
        window_id = window_id + 1; sel = 1; ref_in_window = 0; x3_in_window = 0;
    end endtask

    // close d after the later of both edges
    always @(posedge refc) if (sel) begin
        ref_in_window = 1;
        if (x3_in_window) close_after(window_id, D_END);
    end

    task close_after(input integer id, input integer wait_ps); begin
        fork begin
            #(wait_ps);
            if (sel && window_id == id) begin
                sel = 0;
                if (ref_in_window) miss = 0;
                else begin miss = 1; armed = 1; refs_seen = 0; end
            end
        end join_none
    end endtask

    always @(posedge los) sel = 0;
endmodule
