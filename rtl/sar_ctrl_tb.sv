`timescale 1ns / 1ps
// Self-checking testbench of sar_ctrl around the real-number converter model with planted per-step comparator offsets.
module sar_ctrl_tb;

  localparam real PERIOD     = 71.4;     // 14 MHz
  localparam real VREF       = 1.2;
  localparam real VCAL       = 0.6;
  localparam real LSB        = VREF / 1024.0;
  localparam real TRIM_STEP  = 0.385e-3; // input-referred threshold step per trim code
  localparam real OFFSET_MAX = 9.0e-3;   // planted offsets stay inside the trim reach
  localparam real DECIDE     = 5.0;      // CKC rise to a settled DEC from the model, ns
  localparam int  STEPS      = 10;
  localparam int  CAL_CYCLES = 570;
  localparam int  CYCLE_LIMIT = 16000;   // about twice a full run

  logic        CLK = 1'b0;
  logic        RST_N;
  logic        EN = 1'b0;
  logic        CAL = 1'b0;
  logic        DEC;
  logic        TRIM_WE = 1'b0;
  logic [3:0]  TRIM_ADDR = '0;
  logic [5:0]  TRIM_WDATA = '0;
  logic        SMP, SEL, TRM, CKC, VALID, CAL_BUSY, BIAS_EN;
  logic [10:1] B;
  logic [5:0]  T, TRIM_RDATA;
  logic [9:0]  DOUT;

  real         vin = 0.0;

  sar_ctrl dut (.*);

  lilsarcal_model model (.SMP, .SEL, .B, .TRM, .CKC, .T, .VIN(vin), .DEC);

  realtime toggle = 0.0;  // time of the last CLK edge

  always #(PERIOD / 2.0) begin
    toggle = $realtime;
    CLK = ~CLK;
  end

  // CHECK BOOKKEEPING
  int failures = 0;
  int checks = 0;
  int clock_cycles = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // CONVERTER MODEL
  // Ideal DAC (Ctot = 1024 Cu, no mismatch), no sampling error, noise or memory, a linear trim of TRIM_STEP a code
  // about code 32, and each step's offset planted in offset_sys, so V(TOP) = Vsampled + D * LSB and the
  // comparator flips at V(TOP) - VREF = offset of the bit cycle + (code - 32) * TRIM_STEP.
  bit decision [1:STEPS];  // the model's DEC after each CKC rise of a frame

  task automatic set(string name, real value);
    string fault;
    fault = model.set_parameter(name, value);
    check(fault == "", {"model parameter: ", fault});
  endtask

  task automatic configure_model();
    string fault;
    set("vref", VREF);
    set("vcal", VCAL);
    set("ctot_over_cu", 1024.0);
    set("cu_f", 27.0e-15);
    set("cu_sigma_rel", 0.0);
    for (int k = 1; k <= STEPS; k++) begin
      set($sformatf("units_%0d", k), real'(1 << (STEPS - k)));
      set($sformatf("offset_sys_%0d", k), 0.0);
    end
    set("units_trm", 1.0);
    set("lag_n", 2.0);
    set("lag_vin_0", 0.0);
    set("lag_v_0", 0.0);
    set("lag_vin_1", VREF);
    set("lag_v_1", 0.0);
    set("offset_sigma", 0.0);
    set("memory_v", 0.0);
    set("noise_rms", 0.0);
    for (int c = 0; c < 64; c++)
      set($sformatf("trim_v_%0d", c), (real'(c) - 32.0) * TRIM_STEP);
    set("trim_unit_sigma_rel", 0.0);
    set("temperature", 27.0);
    fault = model.check_parameters();
    check(fault == "", {"model parameters: ", fault});
    model.start_draw(0, 0, 1'b0);
    model.set_noise(1'b0);
  endtask

  // Offset of step k; the model reads offset_sys at every decision
  task automatic plant(int k, real offset);
    model.offset_sys[k] = offset;
  endtask

  function automatic real threshold(int k, logic [5:0] code);
    return model.threshold(k, code) - model.pattern_residue(k);
  endfunction

  // MIRROR OF THE TRIM REGISTERS
  logic [5:0] expect_code [1:STEPS];
  int         cal_frame = 0;    // calibration frames started since CAL_BUSY rose
  int         cal_step = 1;
  int         cal_trial = 5;

  // Reset returns every register to mid-scale
  always @(negedge RST_N)
    for (int k = 1; k <= STEPS; k++)
      expect_code[k] = 6'd32;

  // FRAME TIMING
  int         edges = 0;        // rising CLK edges since SMP rose
  int         pulses = 0;       // CKC pulses in this frame
  bit         frame_cal = 1'b0;
  int         frames_convert = 0;
  int         frames_cal = 0;
  int         valid_frames = 0;

  always @(posedge CLK)
    edges++;

  always @(negedge CLK) begin
    if (SMP)
      check(B == '0 && !TRM && !CKC, "DAC and comparator idle while sampling");
  end

  // Frame bookkeeping waits 1 ps so that every register of the edge has settled
  always @(posedge SMP) begin
    check($realtime == toggle && CLK, "SMP rises on a rising CLK edge");
    #0.001;
    edges = 0;
    pulses = 0;
    frame_cal = SEL;
    if (SEL) begin
      cal_step = cal_frame / 6 + 1;
      cal_trial = 5 - cal_frame % 6;
      cal_frame++;
      frames_cal++;
    end else begin
      frames_convert++;
    end
  end

  always @(negedge SMP) begin
    if (RST_N) begin
      check($realtime == toggle && !CLK, "SMP falls on a falling CLK edge");
      check(edges == 3, $sformatf("SMP high for 3.5 cycles (edges %0d)", edges));
      check(B == '0 && !TRM, "DAC low at the end of sampling");
      check(SEL == frame_cal, "SEL steady through sampling");
    end
  end

  // Zero-residue pattern of calibration step k: bits 2-10 except k, and TRM
  function automatic logic [10:1] pattern(int k);
    logic [10:1] word = '0;
    if (k > 1)
      for (int i = 2; i <= STEPS; i++)
        word[i] = i != k;
    return word;
  endfunction

  int result_want;
  bit result_ready = 1'b0;

  always @(posedge CKC) begin
    int pulse;
    check($realtime == toggle && !CLK, "CKC rises on a falling CLK edge");
    #0.001;
    pulses++;
    pulse = pulses;
    // a reset that lands in the same edge stops the frame, which the reset checks cover
    if (RST_N) begin
      check(edges == 3 + pulses, $sformatf("CKC pulse %0d in bit cycle %0d", pulses, edges - 3));
      check(!SMP, "CKC only after sampling");
      check(SEL == frame_cal && CAL_BUSY == frame_cal, "SEL and CAL_BUSY steady in a frame");
      if (pulses <= STEPS)
        check(T == expect_code[pulses],
              $sformatf("T = %0d in bit cycle %0d, expected %0d", T, pulses, expect_code[pulses]));
      if (frame_cal) begin
        logic [10:1] want;
        want = pattern(cal_step);
        if (pulses >= cal_step)
          want[cal_step] = 1'b1;
        check(pulses <= cal_step, "calibration frame ends after bit cycle k");
        check(B == want && TRM == (cal_step > 1),
              $sformatf("calibration step %0d bit cycle %0d: B %b TRM %b", cal_step, pulses, B, TRM));
      end else begin
        bit ok;
        ok = B[pulses] && !TRM;
        for (int k = 1; k < pulses; k++)
          ok &= B[k] == !decision[k];
        for (int k = pulses + 1; k <= STEPS; k++)
          ok &= !B[k];
        check(ok, $sformatf("conversion bit cycle %0d: B %b", pulses, B));
      end
    end

    // The model's decision, read once DEC has settled
    #(DECIDE);
    if (pulse <= STEPS && RST_N) begin
      decision[pulse] = DEC;

      // Trial resolved in the mirror: DEC = 1 keeps the bit, the next bit goes on trial
      if (frame_cal && pulse == cal_step) begin
        expect_code[cal_step][cal_trial] = DEC;
        if (cal_trial > 0)
          expect_code[cal_step][cal_trial - 1] = 1'b1;
      end

      // SAR result of the decisions, for VALID
      if (!frame_cal && pulse == STEPS) begin
        int word;
        word = 0;
        for (int k = 1; k <= STEPS; k++)
          word += !decision[k] << (STEPS - k);
        result_want = 1023 - word;
        result_ready = 1'b1;
      end
    end
  end

  always @(negedge CKC)
    if (RST_N)
      check($realtime == toggle && CLK, "CKC falls on a rising CLK edge");

  // COMPARATOR BIAS
  // A frame runs, after a rising edge, while SMP is high or the DAC word or TRM is set: SMP rises at the edge that
  // starts a frame, B[1] or the calibration pattern is set before SMP falls, and the edge that ends a frame clears
  // them. BIAS_EN must equal that at every rising edge: high from the edge at which SMP rises, through every frame
  // and calibration, and low from the edge that ends a frame with EN low and no calibration following it.
  bit running;

  always @(posedge CLK) begin
    #0.001;
    running = SMP || B != '0 || TRM;
    if (RST_N)
      check(BIAS_EN === running,
            $sformatf("BIAS_EN %b with a frame %0s", BIAS_EN, running ? "running" : "ended and none started"));
  end

  // A flip-flop output: it moves only at a rising CLK edge, or falls in reset
  always @(BIAS_EN)
    if (RST_N)
      check($realtime == toggle && CLK, "BIAS_EN moves on a rising CLK edge");
    else
      check(BIAS_EN === 1'b0, "BIAS_EN low in reset");

  always @(posedge SMP) begin
    #0.001;
    check(BIAS_EN, "BIAS_EN high when SMP rises");
  end

  // GATED CLOCK
  // The sequencer's clock is CLK through the kit's clock gate: whole pulses that rise and fall with CLK.
  int gated_edges = 0;

  always @(posedge dut.gclk) begin
    gated_edges++;
    check($realtime == toggle && CLK, "gated clock rises with CLK");
  end

  always @(negedge dut.gclk)
    check($realtime == toggle && !CLK, "gated clock falls with CLK");

  // Rising edges of the gated clock over the next n CLK cycles, from a falling edge to a falling edge
  task automatic gated_over(int n, output int count);
    int first;
    first = gated_edges;
    cycles(n);
    count = gated_edges - first;
  endtask

  // TRIM CLOCK
  // The trim registers take gclk through a second gate: whole pulses, and at a rising edge exactly when one of them
  // can load there, that is at a trim write (TRIM_WE at the edge), at a calibration's first edge (CAL_BUSY rises
  // at it) or at an edge inside a calibration (CAL_BUSY high before it); at no other edge, reset aside, so the
  // clock stays still through every conversion frame without a write.
  int trim_edges = 0;
  int trim_at_fall = 0;       // trim_edges at the last falling CLK edge
  bit busy_before = 1'b0;     // CAL_BUSY at the last falling CLK edge, which holds until the next rising edge
  int conversion_closed = 0;  // rising edges in a conversion frame at which the trim clock was seen still

  always @(posedge dut.trim_gclk) begin
    trim_edges++;
    check($realtime == toggle && CLK, "trim clock rises with CLK");
  end

  always @(negedge dut.trim_gclk)
    check($realtime == toggle && !CLK, "trim clock falls with CLK");

  always @(negedge CLK) begin
    busy_before = CAL_BUSY;
    trim_at_fall = trim_edges;
  end

  always @(posedge CLK) begin
    bit want;
    bit write;
    int pulsed;
    write = TRIM_WE;
    #0.001;
    want = write || busy_before || CAL_BUSY;
    pulsed = trim_edges - trim_at_fall;
    if (RST_N === 1'b1) begin
      if (pulsed > int'(want))
        check(1'b0, $sformatf("trim clock pulses %0d times at an edge with no trim write or calibration", pulsed));
      else
        check(pulsed == int'(want), write ? "trim clock missing at a trim write"
                                    : busy_before ? "trim clock missing inside a calibration"
                                    : "trim clock missing at a calibration's first edge");
      if (!want && BIAS_EN && !CAL_BUSY)
        conversion_closed++;
    end
  end

  // Result: DOUT = 1023 - D with VALID for the one cycle after bit 10
  always @(posedge VALID) begin
    valid_frames++;
    check($realtime == toggle && CLK, "VALID rises on a rising CLK edge");
    check(result_ready, "VALID only after a conversion frame");
    result_ready = 1'b0;
    check(DOUT == result_want, $sformatf("DOUT %0d, SAR expects %0d", DOUT, result_want));
    @(posedge CLK);
    #1;
    check(!VALID, "VALID lasts one cycle");
  end

  // CALIBRATION LENGTH
  realtime cal_start = 0.0;
  int      cal_runs = 0;
  bit      cal_running = 1'b0;

  always @(posedge CAL_BUSY) begin
    cal_start = $realtime;
    cal_running = 1'b1;
    cal_frame = 0;
    for (int k = 1; k <= STEPS; k++)
      expect_code[k] = 6'd32;
  end

  // A calibration cut short by reset is not counted
  always @(negedge CAL_BUSY) begin
    int cycles;
    if (cal_running && !RST_N)
      cal_running = 1'b0;
    if (cal_running) begin
      cycles = $rtoi(($realtime - cal_start) / PERIOD + 0.5);
      cal_runs++;
      cal_running = 1'b0;
      check(cycles == CAL_CYCLES, $sformatf("calibration lasts %0d cycles", cycles));
      check(cal_frame == 60, $sformatf("calibration runs %0d frames", cal_frame));
    end
  end

  // SEQUENCES
  // Waits n rising edges and returns on the falling edge, where the testbench drives inputs
  task automatic cycles(int n);
    repeat (n) @(posedge CLK);
    @(negedge CLK);
  endtask

  task automatic write_trim(int address, logic [5:0] data);
    @(negedge CLK);
    TRIM_ADDR = address[3:0];
    TRIM_WDATA = data;
    TRIM_WE = 1'b1;
    @(negedge CLK);
    TRIM_WE = 1'b0;

    // T takes a written code one cycle after the write
    @(posedge CLK);
    #1;
    if (address < STEPS && !CAL_BUSY)
      expect_code[address + 1] = data;
  endtask

  task automatic read_trim(int address, output logic [5:0] data);
    @(negedge CLK);
    TRIM_ADDR = address[3:0];
    #1;
    data = TRIM_RDATA;
  endtask

  // Converts the mid-LSB input of code n and returns DOUT
  task automatic convert(int n, output int code);
    vin = (n + 0.5) * LSB;
    @(negedge SMP);
    check(!SEL, "conversion samples VIN");
    @(posedge VALID);
    #1;
    code = DOUT;
  endtask

  task automatic reset_state(string when);
    logic [5:0] data;
    check(!SMP && !SEL && B == '0 && !TRM && !CKC && T == 6'd32 && DOUT == '0 && !VALID && !CAL_BUSY && !BIAS_EN,
          {"reset values ", when});
    for (int a = 0; a < STEPS; a++) begin
      TRIM_ADDR = a[3:0];
      #1;
      check(TRIM_RDATA == 6'd32, $sformatf("code %0d at mid-scale %s", a, when));
    end
  endtask

  task automatic no_unknown(string when);
    // XOR reduction, because Icarus's $isunknown misreads a concatenation
    check((^{SMP, SEL, B, TRM, CKC, T, DOUT, VALID, CAL_BUSY, TRIM_RDATA, BIAS_EN}) !== 1'bx,
          {"every output known ", when});
  endtask

  function automatic int sweep_code(int i, int n);
    return i == 0 ? 0 : i == n - 1 ? 1023 : (i * 1021 / (n - 1) + 37 * i) % 1024;
  endfunction

  int          seed = 7;
  real         offset [1:STEPS];
  int          n;
  int          code;
  int          errors;
  int          residue_uv;
  int          latency;
  int          count;           // gated clock edges over a window
  int          first;           // trim clock edges at the start of a window
  logic [5:0]  data;
  logic [5:0]  kept;
  logic [5:0]  found [1:STEPS];

  initial begin
    void'($value$plusargs("seed=%d", seed));
    configure_model();

    // Reset
    #1;
    RST_N = 1'b0;
    #10;
    no_unknown("in reset");
    reset_state("in reset");
    #(3 * PERIOD);
    @(negedge CLK);
    RST_N = 1'b1;
    gated_over(2, count);
    no_unknown("after reset");
    check(!SMP && !CKC && B == '0 && !VALID && !CAL_BUSY && !BIAS_EN, "idle after reset with EN low");
    check(count == 0, $sformatf("gated clock stopped after reset with EN low (%0d edges)", count));

    // Trim registers: write, read back, ignore out-of-range addresses
    for (int a = 0; a < STEPS; a++)
      write_trim(a, 6'((a * 23 + 5) % 64));
    write_trim(12, 6'd63);
    for (int a = 0; a < 16; a++) begin
      read_trim(a, data);
      check(data == (a < STEPS ? 6'((a * 23 + 5) % 64) : 6'd0),
            $sformatf("TRIM_RDATA %0d at address %0d", data, a));
    end

    // Ten codes and their complements, so that every bit of every register is seen at 0 and 1
    for (int a = 0; a < STEPS; a++)
      write_trim(a, ~6'((a * 23 + 5) % 64));
    for (int a = 0; a < STEPS; a++) begin
      read_trim(a, data);
      check(data == ~6'((a * 23 + 5) % 64), $sformatf("TRIM_RDATA %0d at address %0d, complement", data, a));
    end
    for (int a = 0; a < STEPS; a++)
      write_trim(a, 6'd32);

    // Start latency: SMP rises at the first edge that sees EN, VALID 14 edges later
    n = sweep_code(0, 24);
    vin = (n + 0.5) * LSB;
    @(negedge CLK);
    EN = 1'b1;
    @(posedge CLK);
    #1;
    check(SMP && !SEL && BIAS_EN, "SMP and BIAS_EN rise at the first edge that sees EN");
    latency = 0;
    while (!VALID && latency < 20) begin
      @(posedge CLK);
      #1;
      latency++;
    end
    check(latency == 14, $sformatf("first VALID %0d edges after the EN edge", latency));
    check(DOUT == n, $sformatf("first frame: input code %0d read %0d", n, DOUT));

    // Conversions of an offset-free comparator
    for (int i = 1; i < 24; i++) begin
      n = sweep_code(i, 24);
      convert(n, code);
      check(code == n, $sformatf("offset-free: input code %0d read %0d", n, code));
    end

    // Idle when EN falls, until it rises again: the frame under way ends, then the gated clock stops
    EN = 1'b0;
    cycles(20);
    gated_over(10, count);
    check(!SMP && !CKC && B == '0 && !BIAS_EN, "idle with EN low");
    check(count == 0, $sformatf("gated clock stopped with EN low (%0d edges in 10 cycles)", count));

    // Calibration from idle starts at the first edge that sees CAL; the trim clock runs from that edge through the
    // one that ends it
    first = trim_edges;
    CAL = 1'b1;
    @(posedge CLK);
    #1;
    check(CAL_BUSY && SEL && SMP && BIAS_EN, "calibration and BIAS_EN start at the first edge that sees CAL");
    CAL = 1'b0;
    @(negedge CAL_BUSY);
    #1;
    check(!BIAS_EN, "BIAS_EN falls as calibration ends with EN low");
    check(trim_edges - first == CAL_CYCLES + 1,
          $sformatf("trim clock open through a calibration from idle: %0d edges, %0d expected",
                    trim_edges - first, CAL_CYCLES + 1));
    cycles(2);
    gated_over(10, count);
    check(!SMP && !CAL_BUSY && !BIAS_EN, "idle after calibration with EN low");
    check(count == 0, $sformatf("gated clock stopped after calibration (%0d edges in 10 cycles)", count));
    EN = 1'b1;

    // Planted offsets inside the trim's reach, calibration requested mid-frame and started at the boundary
    for (int k = 1; k <= STEPS; k++) begin
      offset[k] = real'((k * 7919 + seed * 104729) % 18001 - 9000) * 1.0e-6;
      plant(k, offset[k]);
    end
    vin = 0.0;
    @(posedge SMP);
    cycles(6);
    CAL = 1'b1;
    @(posedge CAL_BUSY);
    #0.01;
    check(edges == 0 && SMP && !result_ready, "calibration starts at a frame boundary");
    CAL = 1'b0;
    cycles(40);
    write_trim(0, 6'd5);  // ignored while CAL_BUSY; the mirror and the T checks catch it taking effect
    @(negedge CAL_BUSY);
    @(posedge SMP);
    check(!SEL, "conversion resumes after calibration");

    // Codes found against the mirror and the planted offsets
    for (int k = 1; k <= STEPS; k++) begin
      read_trim(k - 1, found[k]);
      residue_uv = $rtoi(threshold(k, found[k]) * 1.0e6);
      $display("step %0d: offset %0.3f mV, code %0d, residue %0d uV", k, offset[k] * 1.0e3, found[k], residue_uv);
      check(found[k] == expect_code[k], $sformatf("step %0d code %0d, mirror %0d", k, found[k], expect_code[k]));
      check(threshold(k, found[k]) <= 0.0 && threshold(k, found[k]) > -TRIM_STEP,
            $sformatf("step %0d residue %0d uV within one trim step", k, residue_uv));
    end

    // Sweep with the codes found; the trim clock stays still through its conversion frames
    errors = 0;
    first = trim_edges;
    for (int i = 0; i < 64; i++) begin
      n = sweep_code(i, 64);
      convert(n, code);
      errors += code != n;
      check(code == n, $sformatf("calibrated: input code %0d read %0d", n, code));
    end
    $display("calibrated sweep: %0d of 64 codes wrong", errors);
    check(trim_edges == first, $sformatf("trim clock closed through conversion frames: %0d edges in 64 frames",
                                         trim_edges - first));

    // A trim write during a conversion frame lands, reads back on TRIM_RDATA and reaches T at its step's bit cycle;
    // the trim clock gives the frame the write's one edge
    @(posedge SMP);
    #0.01;
    first = trim_edges;
    cycles(2);
    write_trim(4, ~found[5]);
    read_trim(4, data);
    check(data == ~found[5], $sformatf("trim write during a conversion: step 5 reads %0d, %0d written",
                                       data, ~found[5]));
    @(posedge VALID);
    #0.01;
    check(trim_edges - first == 1, $sformatf("trim write during a conversion: %0d trim clock edges in the frame",
                                             trim_edges - first));
    @(posedge SMP);
    repeat (5) @(posedge CKC);
    #0.01;
    check(T == ~found[5], $sformatf("trim write during a conversion: T %0d in bit cycle 5, %0d written",
                                    T, ~found[5]));
    write_trim(4, found[5]);

    // Uncalibrated codes must miss, which shows the offsets act
    for (int a = 0; a < STEPS; a++)
      write_trim(a, 6'd32);
    errors = 0;
    for (int i = 0; i < 16; i++) begin
      n = sweep_code(i, 16);
      convert(n, code);
      errors += code != n;
    end
    $display("uncalibrated sweep: %0d of 16 codes wrong", errors);
    check(errors > 0, "planted offsets move uncalibrated codes");

    // Restore through TRIM_WE after a reset
    @(negedge CLK);
    RST_N = 1'b0;
    #(2 * PERIOD);
    no_unknown("in a second reset");
    reset_state("in a reset during conversion");
    @(negedge CLK);
    RST_N = 1'b1;
    for (int a = 0; a < STEPS; a++)
      write_trim(a, found[a + 1]);
    for (int i = 0; i < 16; i++) begin
      n = sweep_code(i, 16) ^ 10'h155;
      convert(n, code);
      check(code == n, $sformatf("restored codes: input code %0d read %0d", n, code));
    end

    // CAL for one cycle inside a conversion frame: the frame ends with its result, then calibration starts
    n = 700;
    vin = (n + 0.5) * LSB;
    @(negedge SMP);
    cycles(3);
    CAL = 1'b1;
    @(negedge CLK);
    CAL = 1'b0;
    @(posedge CAL_BUSY);
    #0.01;
    check(edges == 0 && SMP && VALID && DOUT == n,
          $sformatf("one-cycle CAL: frame result %0d (VALID %b) before calibration, input code %0d", DOUT, VALID, n));

    // Trim writes during calibration are ignored: step 1 is done, step 10 not yet started, step 2 under search
    cycles(40);
    read_trim(0, kept);
    write_trim(0, ~kept);
    write_trim(9, 6'd63);
    write_trim(1, 6'd5);
    read_trim(0, data);
    check(data == kept, $sformatf("write during calibration: step 1 code %0d, was %0d", data, kept));
    read_trim(9, data);
    check(data == 6'd32, $sformatf("write during calibration: step 10 code %0d before its search", data));
    @(negedge CAL_BUSY);
    for (int k = 1; k <= STEPS; k++) begin
      read_trim(k - 1, data);
      check(data == found[k], $sformatf("step %0d code %0d after writes in calibration, first run %0d",
                                        k, data, found[k]));
    end

    // Reset during calibration: every output and register back to reset, and conversions resume
    @(negedge CLK);
    CAL = 1'b1;
    @(posedge CAL_BUSY);
    @(negedge CLK);
    CAL = 1'b0;
    cycles(200);
    #(PERIOD / 4.0);  // with CKC high, in the middle of a decision
    RST_N = 1'b0;
    #1;
    no_unknown("in a reset during calibration");
    reset_state("in a reset during calibration");
    #(2 * PERIOD);
    @(negedge CLK);
    RST_N = 1'b1;
    cycles(3);
    check(!CAL_BUSY && !SEL && SMP, "conversion, not calibration, after a reset during calibration");
    for (int a = 0; a < STEPS; a++)
      write_trim(a, found[a + 1]);
    for (int i = 0; i < 8; i++) begin
      n = sweep_code(i, 8) ^ 10'h2aa;
      convert(n, code);
      check(code == n, $sformatf("restored after a reset during calibration: input code %0d read %0d", n, code));
    end

    // CAL high through reset starts calibration right after it
    EN = 1'b0;
    CAL = 1'b1;
    @(negedge CLK);
    RST_N = 1'b0;
    #(2 * PERIOD);
    @(negedge CLK);
    RST_N = 1'b1;
    cycles(2);
    check(CAL_BUSY, "CAL high at reset starts calibration");
    @(negedge CAL_BUSY);
    cycles(20);
    check(!SMP && !CKC && !CAL_BUSY, "idle after calibration with CAL still high and EN low");
    CAL = 1'b0;
    for (int k = 1; k <= STEPS; k++) begin
      read_trim(k - 1, data);
      check(data == found[k], $sformatf("step %0d code %0d, first run %0d", k, data, found[k]));
    end

    // FROM IDLE
    // EN, CAL and TRIM_WE low: the gated clock stops within two cycles (one to clear cal_seen after CAL fell)
    gated_over(2, count);
    gated_over(20, count);
    check(count == 0 && !BIAS_EN, $sformatf("idle: gated clock stopped (%0d edges in 20 cycles), BIAS_EN %b",
                                            count, BIAS_EN));

    // A trim write from idle lands, reads back, and reaches T as with a running clock; two gated edges: the
    // write and the one that copies step 1's code to T
    first = trim_edges;
    write_trim(0, 6'd45);
    gated_over(1, count);
    read_trim(0, data);
    check(data == 6'd45, $sformatf("trim write from idle: step 1 reads %0d, 45 written", data));
    check(T == 6'd45, $sformatf("trim write from idle: T %0d, 45 written to step 1", T));
    check(trim_edges - first == 1, $sformatf("trim write from idle: %0d trim clock edges, 1 expected",
                                             trim_edges - first));
    write_trim(6, 6'd9);
    read_trim(6, data);
    check(data == 6'd9, $sformatf("trim write from idle: step 7 reads %0d, 9 written", data));
    gated_over(20, count);
    check(count == 0 && !BIAS_EN, $sformatf("idle after trim writes: %0d gated edges in 20 cycles", count));
    write_trim(0, found[1]);
    write_trim(6, found[7]);
    cycles(2);

    // Reset while idle: the outputs reset, the clock stays stopped, and a conversion then starts at once
    RST_N = 1'b0;
    #1;
    no_unknown("in a reset while idle");
    reset_state("in a reset while idle");
    #(2 * PERIOD);
    @(negedge CLK);
    RST_N = 1'b1;
    gated_over(10, count);
    check(count == 0 && !BIAS_EN && !SMP, $sformatf("idle after a reset while idle (%0d gated edges)", count));
    for (int a = 0; a < STEPS; a++)
      write_trim(a, found[a + 1]);
    cycles(2);

    // A conversion from idle, EN dropped in its fifth bit cycle: the frame completes with its result, BIAS_EN
    // falls with VALID, the gated clock gives one more edge to clear VALID, then stops
    n = 389;
    vin = (n + 0.5) * LSB;
    EN = 1'b1;
    @(posedge CLK);
    #1;
    check(SMP && BIAS_EN && !SEL, "conversion and BIAS_EN start at the first edge that sees EN");
    cycles(7);
    EN = 1'b0;
    @(posedge VALID);
    #0.01;
    check(DOUT == n, $sformatf("EN dropped mid-frame: the frame reads %0d, input code %0d", DOUT, n));
    check(!BIAS_EN && !SMP, "EN dropped mid-frame: BIAS_EN falls with VALID, no frame follows");
    @(negedge CLK);
    gated_over(30, count);
    check(count == 1 && !VALID && !BIAS_EN && !SMP && !CKC && B == '0,
          $sformatf("idle after the frame: %0d gated edges in 30 cycles, 1 expected", count));

    // Reset while converting, EN high through it: outputs and BIAS_EN reset, conversions resume from the first
    // edge after it
    EN = 1'b1;
    @(posedge SMP);
    cycles(6);
    #(PERIOD / 4.0);
    RST_N = 1'b0;
    #1;
    no_unknown("in a reset while converting");
    reset_state("in a reset while converting");
    #(2 * PERIOD);
    @(negedge CLK);
    RST_N = 1'b1;
    @(posedge CLK);
    #1;
    check(SMP && BIAS_EN, "conversion and BIAS_EN resume at the first edge after reset");
    for (int a = 0; a < STEPS; a++)
      write_trim(a, found[a + 1]);
    convert(612, code);
    check(code == 612, $sformatf("after a reset while converting: input code 612 read %0d", code));
    EN = 1'b0;
    cycles(16);
    gated_over(10, count);
    check(count == 0 && !BIAS_EN, $sformatf("idle at the end: %0d gated edges in 10 cycles", count));

    check(cal_runs == 4, $sformatf("%0d calibrations", cal_runs));
    $display("frames: %0d conversion, %0d calibration, %0d results", frames_convert, frames_cal, valid_frames);
    $display("clock cycles %0d, gated edges %0d, trim clock edges %0d", clock_cycles, gated_edges, trim_edges);
    $display("conversion frame edges with the trim clock still: %0d", conversion_closed);
    check(conversion_closed > 1000, $sformatf("trim clock seen still at only %0d conversion edges", conversion_closed));
    $display("checks=%0d", checks);
    finish(failures);
  end

  // Run under vvp -N, where $stop exits with status 1
  task automatic finish(int count);
    $display("failures=%0d", count);
    if (count != 0)
      $stop(0);
    $finish(0);
  endtask

  always @(posedge CLK) begin
    clock_cycles++;
    if (clock_cycles == CYCLE_LIMIT) begin
      $display("FAIL: no end after %0d clock cycles", CYCLE_LIMIT);
      finish(failures + 1);
    end
  end

endmodule
