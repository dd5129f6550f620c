// One-vector wrapper of sar_ctrl for ngspice d_cosim, its bits in the order of the SPICE ports.
`timescale 1ns / 1ps
module sar_ctrl_cosim (
  input  logic [15:0] IN,
  output logic [19:0] OUT_A,
  output logic [18:0] OUT_B
);

  // d_cosim puts the first node of a bracket list on the leftmost bit of the first port. The outputs take
  // two ports, because the Icarus shim of ngspice handles at most 32 bits a port and hangs on a wider one.
  logic        CLK, RST_N, EN, CAL, DEC, TRIM_WE;
  logic [3:0]  TRIM_ADDR;
  logic [5:0]  TRIM_WDATA;
  logic        SMP, SEL, TRM, CKC, VALID, CAL_BUSY, BIAS_EN;
  logic [10:1] B;
  logic [5:0]  T, TRIM_RDATA;
  logic [9:0]  DOUT;

  assign {CLK, RST_N, EN, CAL, DEC, TRIM_WE, TRIM_ADDR[0], TRIM_ADDR[1], TRIM_ADDR[2], TRIM_ADDR[3],
          TRIM_WDATA[0], TRIM_WDATA[1], TRIM_WDATA[2], TRIM_WDATA[3], TRIM_WDATA[4], TRIM_WDATA[5]} = IN;

  assign {OUT_A, OUT_B} = {SMP, SEL, B[1], B[2], B[3], B[4], B[5], B[6], B[7], B[8], B[9], B[10], TRM, CKC,
                           T[0], T[1], T[2], T[3], T[4], T[5],
                           DOUT[0], DOUT[1], DOUT[2], DOUT[3], DOUT[4], DOUT[5], DOUT[6], DOUT[7], DOUT[8], DOUT[9],
                           VALID, CAL_BUSY,
                           TRIM_RDATA[0], TRIM_RDATA[1], TRIM_RDATA[2], TRIM_RDATA[3], TRIM_RDATA[4], TRIM_RDATA[5],
                           BIAS_EN};

  sar_ctrl controller (.*);

endmodule
