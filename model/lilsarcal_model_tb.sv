`timescale 1ns / 1ps
// Converter model around the controller RTL: seeded draws of calibration, code transitions and a sine, or given inputs at given trim codes.
//
// Plusargs: +params=FILE +out=FILE +mode=measure|convert; measure takes +draws=N +seed=S (+first=D, +search),
// convert takes +inputs=FILE with `trim K CODE` lines for the ten steps and one `vin V` line an input.
//
// Measure writes, for each draw: `draw D`, ten `trim K CODE RESIDUAL_V`, 1023 `transition N V` (the lowest input
// that reads code N or above, noise off), `sine POINTS CYCLES AMPLITUDE_V` and one `code I DOUT` a sample, then
// `end D`; the file closes with `done DRAWS`. Transitions come from the decision levels of about 520 conversions,
// exact but for codes narrower than 0.001 LSB; +search bisects them instead, to 0.023 LSB with about 7200.
// Convert writes `convert I V DOUT` lines and `done INPUTS`. Any fault stops the run through $fatal.
module lilsarcal_model_tb;

  localparam real PERIOD          = 71.4;   // 14 MHz
  localparam int  STEPS           = 10;
  localparam int  CODES           = 1024;
  localparam int  CAL_CYCLES      = 570;
  localparam real SEARCH_STEP     = 1.5;    // LSB, one code and a half
  localparam int  SEARCH_HALVINGS = 6;
  localparam int  SINE_POINTS     = 1024;
  localparam int  SINE_CYCLES     = 511;    // odd, so coherent with 1024 points; 499 kHz at 1 MS/s
  localparam real SINE_DBFS       = -0.5;   // keeps the peaks inside the range under gain error
  localparam real SINE_PHASE      = 0.1;    // rad, keeps samples off exact code edges
  localparam real TWO_PI          = 6.283185307179586;
  localparam int  CYCLES_PER_DRAW = 40000;  // about 22000 used
  localparam int  INPUTS_MAX      = 256;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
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

  sar_ctrl ctrl (.*);

  lilsarcal_model model (.SMP, .SEL, .B, .TRM, .CKC, .T, .VIN(vin), .DEC);

  always #(PERIOD / 2.0) CLK = ~CLK;

  // RUN LIMIT
  // A fixed count of clock periods, so that a stalled controller stops the run
  int  cycle_limit = 0;

  initial begin
    wait (cycle_limit > 0);
    /* verilator lint_off ZERODLY */
    #(PERIOD * real'(cycle_limit));
    /* verilator lint_on ZERODLY */
    $fatal(1, "no end after %0d clock cycles", cycle_limit);
  end

  // TEXT INPUT
  // Splits a line into words ahead of any '#'; count is the word count, and the first three are returned
  task automatic split_line(string line, output int count, output string first, output string second,
                            output string third);
    int    words = 0;
    int    start = -1;
    int    stop = line.len();
    string word;
    first = "";
    second = "";
    third = "";
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#" && stop == line.len())
        stop = i;
    for (int i = 0; i <= stop; i++) begin
      bit blank;
      // tab, line feed and carriage return by code, since Icarus reads "\r" as "r"
      blank = i == stop || line[i] == " " || line[i] == 8'd9 || line[i] == 8'd10 || line[i] == 8'd13;
      if (!blank && start < 0)
        start = i;
      if (blank && start >= 0) begin
        word = line.substr(start, i - 1);
        words++;
        if (words == 1)
          first = word;
        else if (words == 2)
          second = word;
        else if (words == 3)
          third = word;
        start = -1;
      end
    end
    count = words;
  endtask

  // Decimal number: sign, digits with an optional point, optional exponent
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (text.len() == 0)
      return 1'b0;
    if (text[0] == "+" || text[0] == "-")
      i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-"))
        i++;
      digits = 0;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
      if (digits == 0)
        return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_count(string text);
    if (text.len() == 0 || text.len() > 6)
      return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9")
        return 1'b0;
    return 1'b1;
  endfunction

  task automatic read_parameters(string path);
    int    fd;
    int    line_number = 0;
    int    words;
    string line, name, text, extra, fault;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open parameter file %s", path);
    while ($fgets(line, fd) != 0) begin
      line_number++;
      split_line(line, words, name, text, extra);
      case (words)
        0: ;
        2: begin
          if (!is_number(text))
            $fatal(1, "%s line %0d: %s is not a number", path, line_number, text);
          fault = model.set_parameter(name, text.atoreal());
          if (fault != "")
            $fatal(1, "%s line %0d: %s", path, line_number, fault);
        end
        default: $fatal(1, "%s line %0d: not a `name value` line", path, line_number);
      endcase
    end
    $fclose(fd);
    fault = model.check_parameters();
    if (fault != "")
      $fatal(1, "%s: %s", path, fault);
  endtask

  // CONTROLLER SEQUENCES
  task automatic reset_controller();
    @(negedge CLK);
    EN = 1'b0;
    CAL = 1'b0;
    TRIM_WE = 1'b0;
    RST_N = 1'b0;
    repeat (2) @(negedge CLK);
    RST_N = 1'b1;
    @(negedge CLK);
  endtask

  // Calibrates from idle and returns in the first conversion frame, before it samples
  task automatic calibrate();
    int cycles = 0;
    CAL = 1'b1;
    @(posedge CAL_BUSY);
    @(negedge CLK);
    CAL = 1'b0;
    EN = 1'b1;
    while (CAL_BUSY) begin
      @(negedge CLK);
      cycles++;
    end
    if (cycles != CAL_CYCLES)
      $fatal(1, "calibration took %0d cycles", cycles + 1);
    if (!SMP || SEL)
      $fatal(1, "no conversion frame after calibration");
  endtask

  task automatic write_trim(int address, int code);
    @(negedge CLK);
    TRIM_ADDR = 4'(address);
    TRIM_WDATA = 6'(code);
    TRIM_WE = 1'b1;
    @(negedge CLK);
    TRIM_WE = 1'b0;
  endtask

  task automatic read_trim(int address, output int code);
    TRIM_ADDR = 4'(address);
    #1;
    code = int'(TRIM_RDATA);
  endtask

  // Converts v in the frame that is sampling now; returns after the frame's VALID, in the next frame
  task automatic convert(real v, output int code);
    if (!SMP || SEL || !EN)
      $fatal(1, "convert called outside a sampling conversion frame");
    vin = v;
    @(posedge VALID);
    #1;
    code = int'(DOUT);
  endtask

  // MEASUREMENTS
  int fd;

  // Code transitions from the decision levels: a conversion that reads code c bounds c's input interval by the
  // levels at which its ten decisions flip, and decision k (DOUT bit b = 10 - k) gives the edge between the
  // codes that differ first at bit b. Each conversion is placed just above the highest edge known so far, so
  // the walk takes about one conversion for two codes. An edge is kept from the conversion nearest to it, since
  // the MSB edge moves with the last decision of the frame before (memory_v).
  real edge_v    [0:CODES - 1];
  real edge_dist [0:CODES - 1];   // |code - edge + 0.5| of the conversion it came from; CODES when resolved
                                  // to a narrow code, UNKNOWN before

  localparam real UNKNOWN = 1.0e9;
  localparam real NARROW  = 1.0e-3;  // LSB above an edge; a code narrower than this is resolved to it

  task automatic learn(int c);
    int  m, low;
    real distance, v;
    if (model.bit_cycle != STEPS)
      $fatal(1, "%0d decisions in the last conversion", model.bit_cycle);
    for (int b = 0; b < STEPS; b++) begin
      low = c & ~((1 << b) - 1);
      m = ((c >> b) & 1) != 0 ? low : low | (1 << b);
      v = model.flip_vin[STEPS - b];
      distance = c >= m ? real'(c - m) + 0.5 : real'(m - c) - 0.5;
      if (m >= 1 && m < CODES) begin
        if (b < STEPS - 1 && edge_dist[m] < real'(CODES) && v != edge_v[m])
          $fatal(1, "edge %0d at %.9e V and %.9e V from the same earlier decisions", m, edge_v[m], v);
        if (distance < edge_dist[m]) begin
          edge_v[m] = v;
          edge_dist[m] = distance;
        end
      end
    end
  endtask

  task automatic transitions_from_edges();
    real lsb = model.vref / real'(CODES);
    real v;
    int  code, tries;
    for (int m = 0; m < CODES; m++)
      edge_dist[m] = UNKNOWN;
    v = -4.0 * lsb;
    convert(v, code);
    if (code != 0)
      $fatal(1, "code %0d at %g V, below the range", code, v);
    learn(code);
    for (int m = 2; m < CODES; m++) begin
      tries = 0;
      while (edge_dist[m] >= UNKNOWN) begin
        if (tries == 8)
          $fatal(1, "no conversion reaches code %0d", m - 1);
        v = edge_v[m - 1] + (NARROW + real'(tries) / 8.0) * lsb;
        convert(v, code);
        learn(code);
        if (code > m && edge_dist[m] >= UNKNOWN)
          for (int j = m; j < code; j++)
            if (edge_dist[j] >= UNKNOWN) begin
              edge_v[j] = 0.5 * (edge_v[m - 1] + v);
              edge_dist[j] = real'(CODES);
            end
        tries++;
      end
    end
    for (int m = 1; m < CODES; m++)
      $fdisplay(fd, "transition %0d %.9e", m, edge_v[m]);
  endtask

  // Check of the walk: each transition bisected between conversions, 1.5 LSB / 64 = 0.023 LSB
  task automatic transitions_by_search();
    real lsb = model.vref / real'(CODES);
    real resolution = SEARCH_STEP * lsb / real'(1 << SEARCH_HALVINGS);
    real lo, hi, mid;
    int  code_hi, code;
    lo = -4.0 * lsb;
    convert(lo, code);
    if (code != 0)
      $fatal(1, "code %0d at %g V, below the range", code, lo);
    hi = lo;
    code_hi = code;
    for (int n = 1; n < CODES; n++) begin
      if (code_hi < n) begin
        while (code_hi < n) begin
          lo = hi;
          hi = lo + SEARCH_STEP * lsb;
          if (hi > model.vref + 8.0 * lsb)
            $fatal(1, "code %0d not reached below %g V", n, hi);
          convert(hi, code_hi);
        end
        for (int h = 0; h < SEARCH_HALVINGS; h++) begin
          mid = 0.5 * (lo + hi);
          convert(mid, code);
          if (code >= n) begin
            hi = mid;
            code_hi = code;
          end else begin
            lo = mid;
          end
        end
      end
      if (hi - lo > 1.000001 * resolution)
        $fatal(1, "transition %0d bracketed to %g V only", n, hi - lo);
      $fdisplay(fd, "transition %0d %.9e", n, 0.5 * (lo + hi));
    end
  endtask

  task automatic sine();
    real amplitude = 0.5 * model.vref * $pow(10.0, SINE_DBFS / 20.0);
    real phase;
    int  code;
    $fdisplay(fd, "sine %0d %0d %.9e", SINE_POINTS, SINE_CYCLES, amplitude);
    for (int i = 0; i < SINE_POINTS; i++) begin
      phase = TWO_PI * real'((SINE_CYCLES * i) % SINE_POINTS) / real'(SINE_POINTS) + SINE_PHASE;
      convert(0.5 * model.vref + amplitude * $sin(phase), code);
      $fdisplay(fd, "code %0d %0d", i, code);
    end
  endtask

  task automatic measure(int unsigned seed, int first, int draws, bit search);
    int code;
    for (int d = first; d < first + draws; d++) begin
      // the draw starts from reset, so that it reads the same whichever draw ran before it
      reset_controller();
      model.start_draw(seed, d, 1'b1);
      model.set_noise(1'b1);
      calibrate();
      $fdisplay(fd, "draw %0d", d);
      for (int k = 1; k <= STEPS; k++) begin
        read_trim(k - 1, code);
        $fdisplay(fd, "trim %0d %0d %.9e", k, code, model.threshold(k, 6'(code)) - model.pattern_residue(k));
      end

      // transitions of the calibrated converter without noise, then the sine with it
      model.set_noise(1'b0);
      if (search)
        transitions_by_search();
      else
        transitions_from_edges();
      model.set_noise(1'b1);
      sine();
      $fdisplay(fd, "end %0d", d);
    end
    $fdisplay(fd, "done %0d", draws);
  endtask

  // Given inputs at given trim codes, noise and mismatch off
  task automatic convert_list(string path);
    int    in;
    int    line_number = 0;
    int    inputs = 0;
    int    step, code, words;
    int    codes [1:STEPS];
    real   levels [0:INPUTS_MAX - 1];
    string line, word, text, extra;
    for (int k = 1; k <= STEPS; k++)
      codes[k] = -1;
    in = $fopen(path, "r");
    if (in == 0)
      $fatal(1, "cannot open input file %s", path);
    while ($fgets(line, in) != 0) begin
      line_number++;
      split_line(line, words, word, text, extra);
      case (words)
        0: ;
        2: begin
          if (word == "vin" && is_number(text) && inputs < INPUTS_MAX) begin
            levels[inputs] = text.atoreal();
            inputs++;
          end else
            $fatal(1, "%s line %0d: expected `vin V` (at most 256) or `trim K CODE`", path, line_number);
        end
        3: begin
          step = is_count(text) ? text.atoi() : 0;
          code = is_count(extra) ? extra.atoi() : -1;
          if (word != "trim" || step < 1 || step > STEPS || code < 0 || code > 63 || codes[step] >= 0)
            $fatal(1, "%s line %0d: expected `trim K CODE` for steps 1 to 10, each once", path, line_number);
          codes[step] = code;
        end
        default: $fatal(1, "%s line %0d: expected `vin V` or `trim K CODE`", path, line_number);
      endcase
    end
    $fclose(in);
    for (int k = 1; k <= STEPS; k++)
      if (codes[k] < 0)
        $fatal(1, "%s: no trim code for step %0d", path, k);
    if (inputs == 0)
      $fatal(1, "%s: no inputs", path);

    reset_controller();
    model.start_draw(0, 0, 1'b0);
    model.set_noise(1'b0);
    for (int k = 1; k <= STEPS; k++)
      write_trim(k - 1, codes[k]);
    for (int k = 1; k <= STEPS; k++) begin
      read_trim(k - 1, code);
      if (code != codes[k])
        $fatal(1, "trim register %0d reads %0d after writing %0d", k - 1, code, codes[k]);
    end
    EN = 1'b1;
    @(posedge SMP);
    #1;
    for (int i = 0; i < inputs; i++) begin
      convert(levels[i], code);
      $fdisplay(fd, "convert %0d %.9e %0d", i, levels[i], code);
    end
    $fdisplay(fd, "done %0d", inputs);
  endtask

  // MAIN
  initial begin
    string       params, out, mode, inputs;
    int unsigned seed;
    int          first;
    int          draws;
    bit          search;
    seed = 1;
    first = 0;
    draws = 1;
    if (!$value$plusargs("params=%s", params))
      $fatal(1, "no +params=FILE");
    if (!$value$plusargs("out=%s", out))
      $fatal(1, "no +out=FILE");
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "no +mode=measure or +mode=convert");
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("first=%d", first));
    void'($value$plusargs("draws=%d", draws));
    search = $test$plusargs("search");
    read_parameters(params);

    fd = $fopen(out, "w");
    if (fd == 0)
      $fatal(1, "cannot write %s", out);
    if (mode == "measure") begin
      if (draws < 1 || first < 0)
        $fatal(1, "draws %0d from %0d", draws, first);
      cycle_limit = (search ? 8 : 1) * CYCLES_PER_DRAW * draws;
      measure(seed, first, draws, search);
    end else if (mode == "convert") begin
      if (!$value$plusargs("inputs=%s", inputs))
        $fatal(1, "no +inputs=FILE");
      cycle_limit = CYCLES_PER_DRAW;
      convert_list(inputs);
    end else begin
      $fatal(1, "unknown mode %s", mode);
    end
    $fclose(fd);
    $finish;
  end

endmodule
