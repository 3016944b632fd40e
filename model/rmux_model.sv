// Edge replacement: the reference passes while SEL is high
`timescale 1ps/1fs
module rmux_model (
  input  logic x3,
  input  logic refd,
  input  logic sel,
  output logic m
);
  assign m = sel ? refd : x3;
endmodule
