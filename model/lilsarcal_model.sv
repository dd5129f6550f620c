`timescale 1ns / 1ps
// Real-number model of the converter's analog core: sampler, capacitive DAC, comparator and trim array.
//
// EQUATIONS
// Sampling ends when SMP falls:
//   held = v_s + e_lag(v_s) + n_ktc,   v_s = SEL ? vcal : VIN,   n_ktc ~ N(0, k T / Ctot)
// e_lag is the sampling-error table, linearly interpolated and held at its end values outside it.
// DAC, top-plate sampled, bottom plates switched from VSS to VREF:
//   V(TOP) = held + VREF / Ctot * (sum_k B_k C_k + TRM C_trm)
//   C_k = sum over the units_k units of Cu (1 + d_u),   d_u ~ N(0, cu_sigma_rel)
//   Ctot = ctot_over_cu Cu + sum over every unit of Cu d_u
// Comparator, deciding at each rising CKC edge, k = the bit cycle (CKC pulses since SMP fell):
//   DEC = V(TOP) - VREF > v_th
//   v_th = v_os + offset_sys_k + memory_v s + v_n + v_trim(T)
//   v_os ~ N(0, offset_sigma) once a draw,   s = +1 after DEC = 1 and -1 after DEC = 0,
//   v_n ~ N(0, noise_rms) at every decision
// Trim, with the cmp_trim curve rising with the code as the controller's search expects (DEC = 1 keeps a
// trial bit, which raises the threshold):
//   v_trim(T) = trim_v_T - trim_v_32 + sum_i (T_i - M_i) e_i 2^i w,   M = 32,   w = (trim_v_63 - trim_v_0) / 63
//   e_i ~ N(0, trim_unit_sigma_rel / sqrt(2^i)), trim bit i being 2^i units
// The residual offset of step k is what calibration leaves at its decision: v_os + offset_sys_k + v_trim(code_k)
// less V(TOP) - VREF of the step's calibration pattern, noise and memory left out.
//
// PARAMETERS
// Given as `name value` lines, SI units, every name exactly once (the testbench reads the file):
// | name                          | meaning                                                                  |
// | vref                          | reference, V                                                             |
// | vcal                          | calibration level sampled with SEL = 1, V                                |
// | ctot_over_cu                  | total TOP capacitance over Cu, top-plate parasitic Cp included           |
// | cu_f                          | unit capacitance Cu, F (kT/C only)                                       |
// | cu_sigma_rel                  | relative sigma of one DAC unit, from the kit's MIM statistics            |
// | units_1 .. units_10           | DAC units of bit k (B[1] the MSB)                                        |
// | units_trm                     | DAC units of TRM                                                         |
// | lag_n                         | points in the sampling-error table, 2 to 64                              |
// | lag_vin_0 .. lag_vin_(n-1)    | table inputs, V, rising                                                  |
// | lag_v_0 .. lag_v_(n-1)        | sampling error at each input (held minus input), V                       |
// | offset_sigma                  | sigma of the comparator's offset, V                                      |
// | offset_sys_1 .. offset_sys_10 | systematic threshold of bit cycle k, V                                   |
// | memory_v                      | threshold shift after a previous DEC = 1 (the negative after DEC = 0), V |
// | noise_rms                     | comparator input-referred noise, V rms                                   |
// | trim_v_0 .. trim_v_63         | threshold at each trim code (cmp_trim curve), V                          |
// | trim_unit_sigma_rel           | relative sigma of one trim unit                                          |
// | temperature                   | temperature for kT/C, degrees C                                          |
//
// cu_sigma_rel is one unit's relative sigma, sw_mm_cmim / sqrt(wc lc), from the combined, continuous models that
// every bench simulates; run_model.py reads the term from the kit (0.129 % for the 3.5 um x 3.5 um unit).
module lilsarcal_model #(
  parameter real DECIDE_NS = 4.0      // CKC rise to DEC
) (
  input  logic        SMP,
  input  logic        SEL,
  input  logic [10:1] B,
  input  logic        TRM,
  input  logic        CKC,
  input  logic [5:0]  T,
  input  real         VIN,
  output logic        DEC
);

  localparam int  STEPS     = 10;
  localparam int  CODES     = 64;
  localparam int  CODE_MID  = 32;
  localparam int  LAG_MAX   = 64;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real KELVIN    = 273.15;
  localparam real TWO_PI    = 6.283185307179586;

  // PARAMETERS
  real vref, vcal, ctot_over_cu, cu_f, cu_sigma_rel, units_trm;
  real offset_sigma, memory_v, noise_rms, trim_unit_sigma_rel, temperature;
  real lag_n;
  real units      [1:STEPS];
  real offset_sys [1:STEPS];
  real lag_vin    [0:LAG_MAX - 1];
  real lag_v      [0:LAG_MAX - 1];
  real trim_v     [0:CODES - 1];

  localparam int SCALARS = 12;
  bit given        [0:SCALARS - 1];
  bit given_units  [1:STEPS];
  bit given_sys    [1:STEPS];
  bit given_lagvin [0:LAG_MAX - 1];
  bit given_lagv   [0:LAG_MAX - 1];
  bit given_trim   [0:CODES - 1];

  // Index n of a name "prefix" followed by decimal digits, or -1
  function automatic int index_of(string name, string prefix);
    string head, tail;
    int    n = 0;
    if (name.len() <= prefix.len())
      return -1;
    head = name.substr(0, prefix.len() - 1);
    tail = name.substr(prefix.len(), name.len() - 1);
    if (head != prefix || tail.len() > 4 || (tail.len() > 1 && tail[0] == "0"))
      return -1;
    for (int i = 0; i < tail.len(); i++) begin
      if (tail[i] < "0" || tail[i] > "9")
        return -1;
      n = 10 * n + int'(tail[i]) - int'("0");
    end
    return n;
  endfunction

  // Stores one parameter; returns "" or the reason it was refused
  function automatic string set_parameter(string name, real value);
    int n;
    int slot = -1;
    if      (name == "vref")                slot = 0;
    else if (name == "vcal")                slot = 1;
    else if (name == "ctot_over_cu")        slot = 2;
    else if (name == "cu_f")                slot = 3;
    else if (name == "cu_sigma_rel")        slot = 4;
    else if (name == "units_trm")           slot = 5;
    else if (name == "offset_sigma")        slot = 6;
    else if (name == "memory_v")            slot = 7;
    else if (name == "noise_rms")           slot = 8;
    else if (name == "trim_unit_sigma_rel") slot = 9;
    else if (name == "temperature")         slot = 10;
    else if (name == "lag_n")               slot = 11;
    if (slot >= 0) begin
      if (given[slot])
        return {name, " given twice"};
      given[slot] = 1'b1;
      case (slot)
        0:  vref = value;
        1:  vcal = value;
        2:  ctot_over_cu = value;
        3:  cu_f = value;
        4:  cu_sigma_rel = value;
        5:  units_trm = value;
        6:  offset_sigma = value;
        7:  memory_v = value;
        8:  noise_rms = value;
        9:  trim_unit_sigma_rel = value;
        10: temperature = value;
        default: lag_n = value;
      endcase
      return "";
    end

    n = index_of(name, "units_");
    if (n >= 1 && n <= STEPS) begin
      if (given_units[n])
        return {name, " given twice"};
      given_units[n] = 1'b1;
      units[n] = value;
      return "";
    end
    n = index_of(name, "offset_sys_");
    if (n >= 1 && n <= STEPS) begin
      if (given_sys[n])
        return {name, " given twice"};
      given_sys[n] = 1'b1;
      offset_sys[n] = value;
      return "";
    end
    n = index_of(name, "lag_vin_");
    if (n >= 0 && n < LAG_MAX) begin
      if (given_lagvin[n])
        return {name, " given twice"};
      given_lagvin[n] = 1'b1;
      lag_vin[n] = value;
      return "";
    end
    n = index_of(name, "lag_v_");
    if (n >= 0 && n < LAG_MAX) begin
      if (given_lagv[n])
        return {name, " given twice"};
      given_lagv[n] = 1'b1;
      lag_v[n] = value;
      return "";
    end
    n = index_of(name, "trim_v_");
    if (n >= 0 && n < CODES) begin
      if (given_trim[n])
        return {name, " given twice"};
      given_trim[n] = 1'b1;
      trim_v[n] = value;
      return "";
    end
    return {"unknown parameter ", name};
  endfunction

  function automatic bit whole(real value);
    return value == real'($rtoi(value));
  endfunction

  // Returns "" when every parameter is given and sound, else the first fault found
  function automatic string check_parameters();
    real units_sum;
    int  points;
    if (!given[0])  return "vref missing";
    if (!given[1])  return "vcal missing";
    if (!given[2])  return "ctot_over_cu missing";
    if (!given[3])  return "cu_f missing";
    if (!given[4])  return "cu_sigma_rel missing";
    if (!given[5])  return "units_trm missing";
    if (!given[6])  return "offset_sigma missing";
    if (!given[7])  return "memory_v missing";
    if (!given[8])  return "noise_rms missing";
    if (!given[9])  return "trim_unit_sigma_rel missing";
    if (!given[10]) return "temperature missing";
    if (!given[11]) return "lag_n missing";
    for (int k = 1; k <= STEPS; k++) begin
      if (!given_units[k]) return $sformatf("units_%0d missing", k);
      if (!given_sys[k])   return $sformatf("offset_sys_%0d missing", k);
    end
    for (int c = 0; c < CODES; c++)
      if (!given_trim[c]) return $sformatf("trim_v_%0d missing", c);

    if (!whole(lag_n) || lag_n < 2 || lag_n > LAG_MAX)
      return $sformatf("lag_n %g is not a whole number from 2 to %0d", lag_n, LAG_MAX);
    points = $rtoi(lag_n);
    for (int i = 0; i < LAG_MAX; i++) begin
      if (i < points && !given_lagvin[i]) return $sformatf("lag_vin_%0d missing", i);
      if (i < points && !given_lagv[i])   return $sformatf("lag_v_%0d missing", i);
      if (i >= points && (given_lagvin[i] || given_lagv[i]))
        return $sformatf("sampling-error point %0d beyond lag_n", i);
      if (i > 0 && i < points && lag_vin[i] <= lag_vin[i - 1])
        return $sformatf("lag_vin_%0d does not rise", i);
      if (i > 0 && i < points && lag_v[i] - lag_v[i - 1] <= lag_vin[i - 1] - lag_vin[i])
        return $sformatf("the held value falls with the input between lag points %0d and %0d", i - 1, i);
    end

    if (vref <= 0.0) return "vref must be positive";
    if (cu_f <= 0.0) return "cu_f must be positive";
    if (temperature <= -KELVIN) return "temperature below absolute zero";
    if (cu_sigma_rel < 0.0 || offset_sigma < 0.0 || noise_rms < 0.0 || trim_unit_sigma_rel < 0.0)
      return "a sigma is negative";
    units_sum = units_trm;
    if (!whole(units_trm) || units_trm < 0.0) return "units_trm is not a whole count";
    for (int k = 1; k <= STEPS; k++) begin
      if (!whole(units[k]) || units[k] < 1.0) return $sformatf("units_%0d is not a whole count", k);
      units_sum += units[k];
    end
    if (ctot_over_cu < units_sum)
      return $sformatf("ctot_over_cu %g is below the %g units of the array", ctot_over_cu, units_sum);
    if (trim_v[CODES - 1] <= trim_v[0])
      return "the trim curve must rise from code 0 to code 63";
    return "";
  endfunction

  // RANDOM NUMBERS
  // xorshift64* with Box-Muller: the same sequence in every simulator, seeded by splitmix64
  bit [63:0] state = 64'h9E3779B97F4A7C15;

  function automatic bit [63:0] splitmix(bit [63:0] x);
    bit [63:0] z = x + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function automatic bit [63:0] next_random();
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return state * 64'h2545F4914F6CDD1D;
  endfunction

  // Box-Muller on two 26-bit uniforms from one 64-bit word, the second normal kept for the next call: a
  // 64-bit step costs Icarus as much as the rest, and 26 bits still reach 5.9 sigma
  bit  spare_ready = 1'b0;
  real spare;

  function automatic real gauss();
    bit [63:0] r;
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare;
    end
    r = next_random();
    radius = $sqrt(-2.0 * $ln((real'(r[63:38]) + 0.5) / 67108864.0));
    angle = TWO_PI * (real'(r[37:12]) + 0.5) / 67108864.0;
    spare = radius * $sin(angle);
    spare_ready = 1'b1;
    return radius * $cos(angle);
  endfunction

  // STATE
  real held;
  int  bit_cycle;
  bit  previous;              // the last decision, for the memory term

  // DRAW
  bit  noise_on = 1'b0;
  real charge_high [0:31];    // charge of B[5:1], in Cu
  real charge_low  [0:63];    // charge of {B[10:6], TRM}
  real trim_table  [0:CODES - 1];
  real ktc_rms;
  real unit_error [1:STEPS];  // sum of the unit deviations of bit k, in Cu
  real trm_error;
  real ctot;                  // in Cu, deviations included
  real offset;
  real trim_error [0:5];

  // Seeds the generator from (seed, draw) and draws every mismatch, or none; the comparator forgets its last
  // decision, so that a draw does not depend on the one before
  function automatic void start_draw(int unsigned seed, int unsigned draw, bit mismatch);
    state = splitmix({seed, draw});
    if (state == 64'd0)
      state = 64'h9E3779B97F4A7C15;
    spare_ready = 1'b0;
    previous = 1'b0;
    ctot = ctot_over_cu;
    for (int k = 1; k <= STEPS; k++) begin
      unit_error[k] = 0.0;
      if (mismatch)
        for (int u = 0; u < $rtoi(units[k]); u++)
          unit_error[k] += cu_sigma_rel * gauss();
      ctot += unit_error[k];
    end
    trm_error = 0.0;
    if (mismatch)
      for (int u = 0; u < $rtoi(units_trm); u++)
        trm_error += cu_sigma_rel * gauss();
    ctot += trm_error;
    offset = mismatch ? offset_sigma * gauss() : 0.0;
    for (int i = 0; i < 6; i++)
      trim_error[i] = mismatch ? trim_unit_sigma_rel / $sqrt(real'(1 << i)) * gauss() : 0.0;

    // tables of the draw, so that a decision costs two look-ups
    for (int w = 0; w < 32; w++)
      charge_high[w] = charge({5'd0, 5'(w)}, 1'b0);
    for (int w = 0; w < 64; w++)
      charge_low[w] = charge({5'(w >> 1), 5'd0}, w[0]);
    for (int c = 0; c < CODES; c++)
      trim_table[c] = trim_shift(6'(c));
    ktc_rms = $sqrt(BOLTZMANN * (temperature + KELVIN) / (ctot * cu_f));
  endfunction

  function automatic void set_noise(bit on);
    noise_on = on;
  endfunction

  // SAMPLER
  function automatic real sampling_error(real v);
    int last = $rtoi(lag_n) - 1;
    if (v <= lag_vin[0])
      return lag_v[0];
    if (v >= lag_vin[last])
      return lag_v[last];
    for (int i = 1; i <= last; i++)
      if (v <= lag_vin[i])
        return lag_v[i - 1] + (lag_v[i] - lag_v[i - 1]) * (v - lag_vin[i - 1]) / (lag_vin[i] - lag_vin[i - 1]);
    return lag_v[last];
  endfunction

  // Input whose held value is h, noise off: the inverse of v + e_lag(v), which rises
  function automatic real input_for_held(real h);
    int last = $rtoi(lag_n) - 1;
    if (h <= lag_vin[0] + lag_v[0])
      return h - lag_v[0];
    if (h >= lag_vin[last] + lag_v[last])
      return h - lag_v[last];
    for (int i = 1; i <= last; i++)
      if (h <= lag_vin[i] + lag_v[i])
        return lag_vin[i - 1] + (h - lag_vin[i - 1] - lag_v[i - 1]) * (lag_vin[i] - lag_vin[i - 1])
                                / (lag_vin[i] + lag_v[i] - lag_vin[i - 1] - lag_v[i - 1]);
    return h - lag_v[last];
  endfunction


  initial begin
    DEC = 1'b0;
    held = 0.0;
    bit_cycle = 0;
    previous = 1'b0;
  end

  // A sample needs SMP high before it falls: Icarus also takes the first X to 0 as a falling edge
  bit smp_was_high = 1'b0;

  always @(posedge SMP)
    smp_was_high = SMP === 1'b1;

  always @(negedge SMP) begin
    real v;
    if (smp_was_high) begin
      smp_was_high = 1'b0;
      v = SEL ? vcal : VIN;
      held = v + sampling_error(v);
      if (noise_on)
        held += ktc_rms * gauss();
      bit_cycle = 0;
    end
  end

  // DAC
  // Switched charge in Cu
  function automatic real charge(logic [10:1] bits, logic trm);
    real sum = trm ? units_trm + trm_error : 0.0;
    for (int k = 1; k <= STEPS; k++)
      if (bits[k])
        sum += units[k] + unit_error[k];
    return sum;
  endfunction

  // V(TOP) - VREF at step k's decision in calibration, noise off: bits 2-10 and TRM, or bit 1 alone at step 1
  function automatic real pattern_residue(int k);
    real v = vcal + sampling_error(vcal);
    return v + vref * charge(k == 1 ? 10'b0000000001 : 10'b1111111110, k != 1) / ctot - vref;
  endfunction

  // TRIM AND THRESHOLD
  function automatic real trim_shift(logic [5:0] code);
    real shift = trim_v[code] - trim_v[CODE_MID];
    real weight = (trim_v[CODES - 1] - trim_v[0]) / real'(CODES - 1);
    for (int i = 0; i < 6; i++)
      shift += (real'(code[i]) - real'(CODE_MID >> i & 1)) * trim_error[i] * real'(1 << i) * weight;
    return shift;
  endfunction

  // Threshold of bit cycle k at a trim code, noise and memory left out
  function automatic real threshold(int k, logic [5:0] code);
    return offset + offset_sys[k] + trim_table[code];
  endfunction

  // COMPARATOR
  // flip_vin[k]: the input at which decision k of the last conversion flips, noise off and the earlier
  // decisions unchanged. It bounds the code's input interval, so a conversion locates code transitions exactly.
  // It is left stale while noise is on.
  real flip_vin [1:STEPS];

  always @(posedge CKC) begin
    real vth, shift;
    bit  decision;
    if ((^{B, TRM, T, SEL}) === 1'bx)
      $fatal(1, "lilsarcal_model: unknown DAC word or trim code at a decision");
    bit_cycle++;
    if (bit_cycle > STEPS)
      $fatal(1, "lilsarcal_model: decision %0d after one sampling", bit_cycle);
    vth = threshold(bit_cycle, T) + (previous ? memory_v : -memory_v);
    shift = vref * (charge_high[B[5:1]] + charge_low[{B[10:6], TRM}]) / ctot;
    if (noise_on)
      vth += noise_rms * gauss();
    else
      flip_vin[bit_cycle] = input_for_held(vref + vth - shift);
    decision = held + shift - vref > vth;
    previous = decision;
    DEC <= #(DECIDE_NS) decision;
  end

endmodule
