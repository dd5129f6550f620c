`timescale 1ns / 1ps
// Reset test of sar_ctrl: every output known from the first clock edge in reset, through conversion and calibration.
module sar_ctrl_reset_tb;

  localparam real PERIOD = 71.4;
  localparam int  RESET_CYCLES = 3;
  localparam int  RUN_CYCLES = 700;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        EN = 1'b0;
  logic        CAL = 1'b0;
  logic        DEC = 1'b0;
  logic        TRIM_WE = 1'b0;
  logic [3:0]  TRIM_ADDR = '0;
  logic [5:0]  TRIM_WDATA = '0;
  logic        SMP, SEL, TRM, CKC, VALID, CAL_BUSY, BIAS_EN;
  logic [10:1] B;
  logic [5:0]  T, TRIM_RDATA;
  logic [9:0]  DOUT;

  sar_ctrl dut (.*);

  always #(PERIOD / 2.0) CLK = ~CLK;

  // OUTPUT WORD
  logic [48:0] outputs;

  assign outputs = {SMP, SEL, B, TRM, CKC, T, DOUT, VALID, CAL_BUSY, TRIM_RDATA, BIAS_EN};

  // UNKNOWN BITS
  // A bit counts once, however often it is seen unknown; both clock phases are sampled.
  logic [48:0] unknown = '0;
  int          samples = 0;

  task automatic look;
    for (int k = 0; k < $bits(outputs); k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
        unknown[k] = 1'b1;
    samples++;
  endtask

  // STIMULUS
  // Conversions with a DEC pattern, a calibration, trim writes, then a reset in the middle of a frame.
  initial begin
    repeat (RESET_CYCLES) begin
      @(posedge CLK) #1 look;
      @(negedge CLK) #1 look;
    end
    RST_N = 1'b1;
    EN = 1'b1;
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      @(negedge CLK);
      DEC = cycle % 3 == 0;
      CAL = cycle >= 100 && cycle < 110;
      TRIM_WE = cycle >= 680 && cycle < 690;
      TRIM_ADDR = 4'(cycle % 16);
      TRIM_WDATA = 6'(cycle);
      #1 look;
      @(posedge CLK) #1 look;
    end
    @(negedge CLK) RST_N = 1'b0;
    repeat (2) begin
      @(posedge CLK) #1 look;
      @(negedge CLK) #1 look;
    end
    $display("samples=%0d", samples);
    $display("unknown_outputs=%0d", $countones(unknown));
    $finish;
  end

endmodule
