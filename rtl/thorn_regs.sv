// Register block on the logic clock (REF while the reference is present)
module thorn_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  // status in
  input  logic [2:0] state,
  input  logic       locked,
  input  logic       los,
  input  logic       cal_fail,
  input  logic [3:0] band,
  input  logic [5:0] trim,
  input  logic [2:0] preset,
  // controls out
  output logic [2:0] nsel,
  output logic       run,
  output logic       bypass,
  output logic       trim_enable,
  output logic       manual,
  output logic [3:0] band_manual,
  output logic [5:0] trim_manual,
  output logic       restart,       // NSEL or the manual codes changed
  output logic       written        // an accepted write
);
  localparam logic [2:0] ADDR_NSEL   = 3'd0;
  localparam logic [2:0] ADDR_MODE   = 3'd1;
  localparam logic [2:0] ADDR_BAND   = 3'd2;
  localparam logic [2:0] ADDR_TRIM   = 3'd3;
  localparam logic [2:0] ADDR_STATUS = 3'd4;
  localparam logic [2:0] ADDR_BAND_Q = 3'd5;
  localparam logic [2:0] ADDR_TRIM_Q = 3'd6;
  localparam logic [2:0] ADDR_PRESET = 3'd7;

  logic nsel_refused;
  logic refuse;
  assign refuse = we && addr == ADDR_NSEL && wdata > 8'd6;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      nsel         <= 3'd4;
      run          <= 1'b1;
      bypass       <= 1'b0;
      trim_enable  <= 1'b1;
      manual       <= 1'b0;
      band_manual  <= 4'd8;
      trim_manual  <= 6'd0;
      nsel_refused <= 1'b0;
      restart      <= 1'b0;
      written      <= 1'b0;
    end else begin
      restart <= 1'b0;
      written <= we && !refuse;
      if (refuse) nsel_refused <= 1'b1;
      else if (we) case (addr)
        ADDR_NSEL: begin
          nsel    <= wdata[2:0];
          restart <= wdata[2:0] != nsel;
        end
        ADDR_MODE: begin
          {manual, trim_enable, bypass, run} <= wdata[3:0];
          restart <= wdata[3] != manual;
        end
        ADDR_BAND: begin
          band_manual <= wdata[3:0];
          restart     <= manual && wdata[3:0] != band_manual;
        end
        ADDR_TRIM: begin
          trim_manual <= wdata[5:0];
          restart     <= manual && wdata[5:0] != trim_manual;
        end
        ADDR_STATUS: nsel_refused <= 1'b0;
        default: ;
      endcase
    end

  always_comb
    case (addr)
      ADDR_NSEL:   rdata = {5'd0, nsel};
      ADDR_MODE:   rdata = {4'd0, manual, trim_enable, bypass, run};
      ADDR_BAND:   rdata = {4'd0, band_manual};
      ADDR_TRIM:   rdata = {2'd0, trim_manual};
      ADDR_STATUS: rdata = {1'b0, nsel_refused, cal_fail, los, locked, state};
      ADDR_BAND_Q: rdata = {4'd0, band};
      ADDR_TRIM_Q: rdata = {2'd0, trim};
      ADDR_PRESET: rdata = {5'd0, preset};
    endcase
endmodule
