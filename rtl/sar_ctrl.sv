// Sequencer of the SAR converter: conversion frames, per-step trim calibration and the ten trim registers,
// with the comparator's bias enable and three kit clock gates: one stops the registers' clock while idle, the
// second stops the trim registers' clock outside calibration and trim writes, the third clocks the frame registers
// and the result only at the edge that ends a frame.
module sar_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        CAL,
  input  logic        DEC,
  input  logic        TRIM_WE,
  input  logic [3:0]  TRIM_ADDR,
  input  logic [5:0]  TRIM_WDATA,
  output logic        SMP,
  output logic        SEL,
  output logic [10:1] B,
  output logic        TRM,
  output logic        CKC,
  output logic [5:0]  T,
  output logic [9:0]  DOUT,
  output logic        VALID,
  output logic        CAL_BUSY,
  output logic [5:0]  TRIM_RDATA,
  output logic        BIAS_EN
);

  localparam int         STEPS      = 10;
  localparam int         SAMPLE_END = 3;      // last sampling cycle; bit cycle k is cycle 3 + k
  localparam logic [5:0] CODE_MID   = 6'd32;

  // STATE
  logic             active;       // a frame is running
  logic             calibrating;  // the running frame is a calibration frame
  logic [6:0]       cycle;        // cycle of the frame, 0 to 13, in Johnson code (below)
  logic [3:0]       step;         // calibration step, 1 to 10
  logic [2:0]       trial;        // trim bit on trial, 5 down to 0
  logic             cal_seen;
  logic             cal_pending;
  logic [5:0]       code [1:STEPS];
  logic             smp_track;    // rising-edge half of SMP
  logic             smp_cut;      // falling-edge half of SMP
  logic             ckc_enable;

  // DECODE
  logic [STEPS:0]   in_bit;       // in_bit[k]: bit cycle k; in_bit[0]: last sampling cycle
  logic [STEPS:1]   at_step;
  logic [5:0]       on_trial;

  // The cycle count is a seven-bit Johnson counter, which shifts its top bit's inverse in at bit 0: cycle n holds
  // ones in bits 0 to n - 1 up to cycle 7, whose bits are all ones, and from there zeros in bits 0 to n - 8. Each
  // cycle decodes from two bits, so no counter bit or decoded term has a large fanout, which the flow would buffer
  // in nets that switch every cycle.
  logic [13:0] at_cycle;

  assign at_cycle[0] = !cycle[6] && !cycle[0];
  for (genvar n = 1; n < 7; n++) begin : g_fill
    assign at_cycle[n] = cycle[n - 1] && !cycle[n];
  end
  assign at_cycle[7] = cycle[6] && cycle[0];
  for (genvar n = 8; n < 14; n++) begin : g_empty
    assign at_cycle[n] = cycle[n - 7] && !cycle[n - 8];
  end

  logic sampling;   // cycle < SAMPLE_END: cycles 0 to 2 hold zeros in bits 2 and 6, and no later one does

  assign sampling = !cycle[2] && !cycle[6];

  assign in_bit = at_cycle[SAMPLE_END + STEPS:SAMPLE_END];

  always_comb begin
    for (int k = 1; k <= STEPS; k++)
      at_step[k] = step == 4'(k);
    for (int j = 0; j < 6; j++)
      on_trial[j] = trial == 3'(j);
  end

  // FRAME SEQUENCE
  logic frame_done;
  logic cal_request;
  logic start_cal;
  logic cal_decide;
  logic convert_done;
  logic next_active;
  logic next_calibrating;
  logic [3:0] next_step;
  logic [2:0] next_trial;
  logic last_trial;
  logic last_step;

  assign last_trial   = on_trial[0];
  assign last_step    = at_step[STEPS];
  assign frame_done   = !active || (calibrating ? |(in_bit[STEPS:1] & at_step) : in_bit[STEPS]);
  assign cal_request  = !calibrating && (cal_pending || (CAL && !cal_seen));
  assign cal_decide   = calibrating && frame_done;
  assign convert_done = active && !calibrating && frame_done;

  always_comb begin
    next_active      = active;
    next_calibrating = calibrating;
    next_step        = step;
    next_trial       = trial;
    start_cal        = 1'b0;

    if (frame_done) begin
      if (calibrating && !(last_step && last_trial)) begin
        if (last_trial) begin
          next_step  = step + 4'd1;
          next_trial = 3'd5;
        end else begin
          next_trial = trial - 3'd1;
        end
      end else if (cal_request) begin
        start_cal        = 1'b1;
        next_active      = 1'b1;
        next_calibrating = 1'b1;
        next_step        = 4'd1;
        next_trial       = 3'd5;
      end else begin
        next_active      = EN;
        next_calibrating = 1'b0;
      end
    end
  end

  // DAC WORD
  // Conversion: set bit k entering bit cycle k, clear it at its end on DEC = 1 (TOP above VREF).
  // Calibration: the step's zero-residue pattern from bit cycle 1, the step's own bit at its bit cycle.
  logic [STEPS:1] next_b;
  logic           next_trm;
  logic           pattern_on;  // bit cycle 1 of a calibration frame with a pattern

  assign pattern_on = calibrating && in_bit[0] && !at_step[1];

  for (genvar k = 1; k <= STEPS; k++) begin : g_dac
    assign next_b[k] = !frame_done && (calibrating
                                       ? B[k] || (pattern_on && k >= 2 && !at_step[k]) || (in_bit[k - 1] && at_step[k])
                                       : (B[k] && !(in_bit[k] && DEC)) || in_bit[k - 1]);
  end

  assign next_trm = !frame_done && (TRM || pattern_on);

  // Trim code of the coming cycle; step 1's code stands ready through sampling
  logic [STEPS:1] t_select;
  logic [5:0]     next_t;

  for (genvar k = 2; k <= STEPS; k++) begin : g_select
    assign t_select[k] = in_bit[k - 1] && !frame_done;
  end

  assign t_select[1] = !(|t_select[STEPS:2]);

  always_comb begin
    next_t = '0;
    for (int k = 1; k <= STEPS; k++)
      next_t |= {6{t_select[k]}} & code[k];
  end

  // Result: DOUT = 1023 - D, the last decision applied to B10
  logic [9:0] result;

  always_comb
    for (int k = 1; k <= STEPS; k++)
      result[STEPS - k] = !(k == STEPS ? B[k] && !DEC : B[k]);

  // CLOCK GATE
  // The registers run on gclk (the trim registers through a second gate, below), CLK through the kit's latch
  // clock gate, which stops once a frame has ended with EN low and nothing is left to do: no frame or calibration
  // running or requested, VALID cleared, the last trim write copied to T, and cal_seen equal to CAL. EN, TRIM_WE
  // and a change of CAL open the gate at once through its latch, which is transparent while CLK is low, so the
  // first CLK rise after them is delivered as before.
  logic gclk;
  logic clock_on;
  logic write_seen;   // a trim write in the last cycle, so that T takes a code written to step 1

  assign clock_on = EN || TRIM_WE || (CAL != cal_seen) || active || cal_pending || VALID || write_seen;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(CLK), .GATE(clock_on), .GCLK(gclk));

  // SEQUENCER
  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N) begin
      cycle       <= '0;
      cal_seen    <= 1'b0;
      cal_pending <= 1'b0;
      write_seen  <= 1'b0;
      smp_track   <= 1'b0;
      ckc_enable  <= 1'b0;
      B           <= '0;
      TRM         <= 1'b0;
      T           <= CODE_MID;
      VALID       <= 1'b0;
    end else begin
      cycle       <= frame_done ? 7'd0 : {cycle[5:0], !cycle[6]};
      cal_seen    <= CAL;
      cal_pending <= cal_request && !start_cal;
      write_seen  <= TRIM_WE;
      smp_track   <= frame_done ? next_active : sampling;
      ckc_enable  <= !frame_done && !sampling;
      B           <= next_b;
      TRM         <= next_trm;
      T           <= next_t;
      VALID       <= convert_done;
    end
  end

  // FRAME CLOCK GATE
  // active, calibrating, step and trial move only at an edge where frame_done is high (next_* hold them
  // otherwise), and DOUT only where convert_done, which implies it, is; so these nineteen flip-flops take gclk
  // through a third kit clock gate, open on frame_done: once a frame while converting, at every edge while no
  // frame runs. Fed from gclk, its latch is transparent whenever gclk is low, and frame_done, which depends on
  // registers alone, moves only after a gclk rise, so the gate passes or stops whole pulses.
  logic frame_gclk;

  sky130_fd_sc_hd__dlclkp_1 frame_clock_gate (.CLK(gclk), .GATE(frame_done), .GCLK(frame_gclk));

  always_ff @(posedge frame_gclk or negedge RST_N) begin
    if (!RST_N) begin
      active      <= 1'b0;
      calibrating <= 1'b0;
      step        <= 4'd1;
      trial       <= 3'd5;
      DOUT        <= '0;
    end else begin
      active      <= next_active;
      calibrating <= next_calibrating;
      step        <= next_step;
      trial       <= next_trial;
      if (convert_done)
        DOUT <= result;
    end
  end

  // TRIM REGISTERS
  // One load path for all ten: mid-scale at calibration start, a decision, or a write. A decision loads the
  // trial bit with DEC and sets the bit below it; a write at the calibration start edge is dropped.
  logic       write_ok;
  logic [5:0] load_data;
  logic [5:0] decision_bits;

  // TRIM CLOCK GATE
  // The sixty trim flip-flops hold through every conversion frame, so they take gclk through a second kit clock
  // gate, open only at an edge where one of them can load: a calibration's first edge (start_cal), every edge of
  // a calibration (its decisions), or a trim write (TRIM_WE, from idle too, since it opens the first gate as
  // well). Fed from gclk, its latch is transparent whenever gclk is low, so an enable that moves after a gclk
  // rise, or while the first gate is closed, can neither cut nor add a pulse; and the enable implies clock_on
  // (calibrating implies active, start_cal needs cal_pending or CAL differing from cal_seen). The extra edge
  // that write_seen gives the first gate is for T, a sequencer register, so this gate needs none; a write at
  // the calibration start edge finds the gate open through start_cal and is dropped there as before.
  logic trim_gclk;
  logic trim_clock_on;

  assign trim_clock_on = calibrating || start_cal || TRIM_WE;

  sky130_fd_sc_hd__dlclkp_1 trim_clock_gate (.CLK(gclk), .GATE(trim_clock_on), .GCLK(trim_gclk));

  assign write_ok = TRIM_WE && !calibrating && !start_cal;

  assign decision_bits = on_trial | {1'b0, on_trial[5:1]};

  always_comb
    for (int j = 0; j < 6; j++)
      load_data[j] = start_cal ? CODE_MID[j] : calibrating ? !on_trial[j] || DEC : TRIM_WDATA[j];

  for (genvar k = 1; k <= STEPS; k++) begin : g_code
    logic [5:0] load;

    assign load = {6{start_cal || (write_ok && TRIM_ADDR == 4'(k - 1))}}
                | {6{cal_decide && at_step[k]}} & decision_bits;

    for (genvar j = 0; j < 6; j++) begin : g_bit
      always_ff @(posedge trim_gclk or negedge RST_N)
        if (!RST_N)
          code[k][j] <= CODE_MID[j];
        else if (load[j])
          code[k][j] <= load_data[j];
    end
  end

  always_comb begin
    TRIM_RDATA = '0;
    for (int k = 1; k <= STEPS; k++)
      if (TRIM_ADDR == 4'(k - 1))
        TRIM_RDATA = code[k];
  end

  // SAMPLE AND COMPARATOR CLOCKS
  // SMP ends on the falling edge of the last sampling cycle, half a cycle ahead of the first DAC switching. The
  // gate passes whole CLK pulses, so gclk falls with CLK in every cycle that it rose, sampling included.
  always_ff @(negedge gclk or negedge RST_N)
    if (!RST_N)
      smp_cut <= 1'b0;
    else
      smp_cut <= in_bit[0];

  assign SMP = smp_track && !smp_cut;

  // ckc_enable changes just after a rising edge, while the inverted clock is already low, so the gate cannot glitch.
  // The strobe takes gclk, not CLK, so that CLK's only sink is the first clock gate and nothing on it switches in
  // idle: gclk is open in every cycle in which ckc_enable is high (ckc_enable rises only inside a frame, with active
  // high), so !gclk is !CLK there, falling with CLK's rise and rising with its fall, the gate's delay added, which
  // the flow's clock tree balances against the registers' as it did on CLK.
  assign CKC = ckc_enable && !gclk;

  // COMPARATOR BIAS
  // active is high from the edge that starts a frame's sampling (the edge at which SMP rises) through every
  // conversion and calibration frame, and falls at the edge that ends a frame with EN low and nothing pending.
  assign BIAS_EN = active;

  assign SEL      = calibrating;
  assign CAL_BUSY = calibrating;

endmodule
