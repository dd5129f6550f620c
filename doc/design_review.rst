Design review of the plan
=========================

The plan was reviewed before any circuit was drawn, by reading the specification and the plan side by side and
working concrete cases through them. A second reading later added two cases (S1, S2), and a review of the first landed circuit, run on its
netlists, added six (L1-L6). A review of the drawn core (comparator and trim array drawn and extracted) added
eight (D1-D8), and a reading of the plan's next two stages against the specification added six (P1-P6); cases
marked "read" came from reading, not from a run. A later review of the supply figures and the documents added
three (J1-J3), and a review of the power-down and the sign-off's structure six (W1-W6), with five more from a
reading of the plan's next stage (Q1-Q5). Every fault below was shown
by a worked case; none of them eased a limit. The run that covers each one is named in the last column; the status
of each, with its latest figure, is kept in the review status table of the documentation folder.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - About 70-100 fF of parasitic capacitance on TOP against a 20 pF array is a 0.35-0.45 % gain error that
       calibration at 0.6 V cannot remove, so inputs near 0.05 V convert 2.6-3.2 LSB off.
     - high
     - One transmission gate on TOP, Cu about 27 fF (27.6 pF array), Cp / (1024 Cu) held to 0.16 % and measured
       in a transient.
     - converter bench: Cp and the codes of the 0.05 V and 1.15 V inputs at each corner
   * - R2
     - Six single decisions per trim bit with 0.35 mV of comparator noise leave about 0.3 LSB of residual offset
       per step. A major code edge is set by two steps, so DNL misses 0.7 LSB in about 40 % of parts.
     - high
     - Comparator noise, preamplifier and latch together, of 0.12 mV rms at ff_hot, by about 230 fF on each
       preamplifier output at a gain of about 4.
     - cmp_noise (preamplifier estimate and the latch share); the model's residual offset per step
   * - R3
     - With diode loads the latch common mode moves about 0.5 V over corners, so the input-referred trim step moves
       by 2x or more, beyond the 1.48 ratio that six bits allow between 10 mV reach and a 0.47 mV step.
     - high
     - Preamplifier gain set by a ratio of like devices, latch overdrive held over corners, complementary trim
       array with a code-independent load; step 0.385 mV nominal with max/min <= 1.27.
     - cmp_trim at tt, ss_cold and ff_hot, and at the crossings
   * - R4
     - An off low-Vt sampler device leaks 10-300 nA into TOP at ff_hot. With VIN idle at 0 V during calibration the
       droop is trimmed into the ten codes.
     - high
     - T-switch with the middle node held at VREF in hold and regular-Vt devices on TOP; leakage <= 3 nA at ff_hot
       for VIN at 0 and 1.2 V.
     - converter bench calibrating with VIN at 0 V; sampler bench (sampler_leak) at ff_hot
   * - R5
     - At ss_cold, 1.7 V, both devices of a plain transmission gate are near cut-off around VIN = 0.95 V, so Ron
       reaches 1-2 kohm and a full-scale step settles to only 2-3 LSB.
     - high
     - Input-side PMOS n-well switched to the middle node in track, low-Vt input side, Ron <= 350 ohm over 0-1.2 V.
     - sampler bench (sampler_ron) at ss_cold, 1.7 V
   * - R6
     - The MSB trial lifts TOP to 1.8 V at VIN = 1.2 V. At ff, 1.7 V, 125 C an off low-Vt PMOS on TOP conducts and
       codes near full scale read low.
     - medium
     - Regular-Vt devices on TOP, off with TOP at VDD + 0.1 V.
     - sampler bench leakage with TOP at VDD + 0.1 V; the converter at the crossing ff, 1.7 V, 125 C
   * - R7
     - Eight calibrate-and-convert transients of about 70 us plus 90 offset runs need 300-450 core-minutes,
       far beyond 30 minutes of CI.
     - medium
     - Calibration frames end after their own bit cycle (570 cycles), one ramp per offset run, the model only in
       the three corner runs, a time budget per bench.
     - CI log: the time of each bench and of the whole sign-off
   * - R8
     - Taking the DAC gain from the netlist's capacitors misses about 50 fF of device capacitance on TOP, so the
       model and the transistors differ by 2 codes at the range ends.
     - medium
     - The model takes the total TOP capacitance over Cu from a block transient at the same corner.
     - model_agree at the three corners, with an end-of-range input
   * - S1
     - With Ron allowed to vary from about 100 ohm to 350 ohm over the input range, the sampling lag
       (500 ohm + Ron) x 27.6 pF varies by 6.9 ns, a 13 mV error for a 500 kHz full-scale sine. The harmonic limits
       SNDR to about 45 dB, and neither the model nor the static converter bench would show it.
     - high
     - Ron peak-to-peak over 0-1.2 V held to 80 ohm at every corner, and the sampler's lag against VIN, simulated
       at each corner, fed into the model.
     - sampler bench (sampler_ron_spread); model_sndr once the model takes the lag
   * - S2
     - Trim units below 4.4 fF match poorly. At the major carry (code 31 to 32) every unit swaps, so a 3 % unit
       mismatch gives a 24 % sigma on that step and a 2-sigma part steps 0.66 mV, above 0.47 mV, costing about
       0.57 LSB of DNL. cmp_trim runs without mismatch and would not see it.
     - medium
     - Trim units and latch current sized for the carry steps under mismatch, held to 0.47 mV over fixed-seed
       mismatch samples, and trim-unit mismatch drawn in the model's samples.
     - trim_carry (trim_carry_step, ten mismatch samples at typical); the model once it draws trim mismatch
   * - L1
     - The landed comparator remembered its previous decision. With INP stepped as the DAC switches from
       VREF + vprev to the threshold, the threshold moved by up to 1.4 mV over vprev of -0.6 to +0.6 V at ff_hot.
       Calibration replays one history per step and a conversion above mid-scale has the opposite one, so the
       error followed the code.
     - high
     - A timed transmission gate shorts the preamplifier outputs from CKC falling until the DAC has settled, and
       identical inverters buffer the latch's outer nodes into the output latch, so that the held decision no
       longer loads them unequally. The spread is held to 0.2 mV as the project row cmp_memory.
     - cmp_memory at the three corners and the crossings; the converter's error at 1.15 V
   * - L2
     - convert_corners had no margin: the 1.15 V input read 2 LSB off at ff_hot, with Cp at 0.198 % of the
       array, and the bench printed codes only, so an error could not be traced to its cause.
     - high
     - The converter bench prints each conversion's sampling error and end residue beside its code; L1 mended.
     - converter bench at the three corners, schematic and extracted
   * - L3
     - The trim's largest step was 0.45 mV at ff_hot (limit 0.47) and its reach 10.81 mV at ss_cold (limit 10),
       with a step spread of 1.45 over the corners; extraction lowers the reach further.
     - medium
     - Step centred between the two limits with the latch-node wiring of the layout counted; trim_carry_step kept.
     - cmp_trim at the three corners, the crossings and extracted
   * - L4
     - The supply figure was one number, hiding the comparator's share (about 86 uA against a 45 uA budget).
     - low
     - The supply bench prints the comparator's, the controller's and the DAC drivers' shares beside idd_ua.
     - supply bench at tt
   * - L5
     - The bootstrapped gate of the switch onto TOP reaches VIN + VDD, about 3.1 V, and no bench showed that no
       device sees more than its rating across two terminals.
     - medium
     - The sampler bench prints the largest voltage across any two terminals of each bootstrap device, VIN from
       -0.1 to 1.3 V, held to 1.95 V as the project row sampler_soa.
     - sampler bench at the three corners
   * - L6
     - The documentation stood in two folders.
     - low
     - One folder, doc/.
     - the tree
   * - D1
     - The trim misses at three of the four crossings: largest step 0.54 mV at ss, 1.7 V, 125 C and 0.56 mV at
       ff, 1.9 V, 125 C with the capacitors high (limit 0.47), reach 9.15 mV at ss, 1.7 V, -40 C with the
       capacitors low (limit 10); mean step 0.291 to 0.499 mV (1.71 against the 1.27 budget), trim DNL 10-15 %.
     - high
     - A latch bias whose overdrive holds over temperature and the passives' corners, or a trim whose share tracks
       it; spread at most 1.27, trim DNL toward 5 %; the temperature ends kept in CI as project rows.
     - cmp_trim at the three corners; trim_ends (trim_ends_step, trim_ends_cover) at -40 C and 125 C; the crossings
   * - D2
     - No power-down (read): with EN low the preamplifier tail (80 uA) and the latch's current source keep their
       bias, so the idle macro draws at least 80 uA.
     - high
     - A bias enable from the controller, high through every frame and calibration; standby current at most 1 uA
       at tt, ff_hot printed; the first conversion after EN rises within the conversion rows.
     - standby bench (standby_current, standby_hot); cmp_wake (cmp_standby, cmp_wake); the converter's wake-up
       conversion (wake_up)
   * - D3
     - Gain error before the DAC is drawn: Cp of 47.5-48.5 fF is a 0.149-0.211 % gain error against a 0.16 % budget
       with the DAC a schematic; at ff, 1.7 V, 125 C the 1.19 V input reads 2 LSB high, 1 LSB of it gain.
     - high
     - Cp within 0.16 % with the whole core extracted; largest error 1 LSB at the three corners.
     - converter bench with the DAC and sampler extracted; the crossings
   * - D4
     - The sign-off took 42-61 minutes on 8 cores and about 300 CPU-minutes, the three configurations at
       signoff's default job count side by side (load average 24 on 8 cores).
     - medium
     - Job counts shared out in CI; a profile of one calibration transient and the cuts it shows, codes unchanged;
       the whole run within 30 minutes and a CPU budget, both printed by CI.
     - CI's log (bench times, sampled CPU by bench, wall time)
   * - D5
     - A stale number in the model (read): its header named another MIM model file and a unit sigma of 0.806 %,
       where the figures use the combined models' 0.129 %.
     - low
     - The header names the model file and the figure used, once.
     - the model's header
   * - D6
     - The converter and model benches import each other's helpers (read).
     - low
     - One module of shared bench helpers.
     - the tree
   * - D7
     - model_agree tests another parameter set than the model's figures (read): the agreement model is built from
       the converter's own transient, DNL, INL and SNDR from the block simulations.
     - low
     - The datasheet and the review status say what the agreement model is built from and what it does not test.
     - the datasheet
   * - D8
     - The model agrees with the transistors only at the limit (3 of 8 codes differ by one at tt), and misses step
       1's offset, which the transistor calibration puts one to two codes below steps 2-10.
     - medium
     - The model prints its end residue beside the transistors'; step 1's offset from a block transient that
       follows a sampling phase; at most one of the eight codes differs at each corner.
     - model_agree with the residues side by side
   * - P1
     - Standby is set by the clock, not the comparator: 106 flip-flops on the free-running 14 MHz CLK draw about
       14 uA against a 1 uA target, and the supply bench charged the clock pins from its own supply.
     - high
     - A kit clock gate in front of the sequencer and trim registers, woken by EN, CAL or TRIM_WE; standby with CLK
       running; the clock pin's driver on the macro's VDD.
     - standby bench; supply bench (idd_clk_ua); ctrl_bench cases from idle; the flow rows with the gate
   * - P2
     - Drawing the DAC stops the model (read): Magic writes dummy units as MIMs between VSS and VSS, which the
       model's unit count rejects, and both circuit-fault patches edit schematics.
     - medium
     - The unit count skips dummies; one shared error type; the faults move into the layout scripts.
     - tests of the unit count; the faults check
   * - P3
     - The supply row and the wake-up check cannot see a slow bias: the supply averaged the frame in which the bias
       wakes, and the converter's first input sits 468 LSB from the MSB threshold.
     - high
     - The supply averages the third frame; a conversion at code 511.5 after at least 2 us with EN low reads as
       in steady state.
     - supply bench (frames 1 and 3); the converter's wake-up conversion at the three corners (wake_up)
   * - P4
     - A short trim bench at the carries misses the failing step, which sits at the end codes.
     - medium
     - The short bench measures codes 0-3, 15-16, 31-32, 47-48 and 60-63.
     - trim_ends on the comparator before and after the power-down at ss_cold, 125 C
   * - P5
     - The CPU target does not add up: the eight converter runs take about 133 of 298 CPU-minutes, and the next
       stages add benches and two configurations.
     - medium
     - A CPU budget for every bench and configuration that sums to the target; CI prints CPU by bench and in all.
     - CI's log; the budget table of the design notes
   * - P6
     - The layout-DNL line reads 1 Cu on an ideal array, and the DAC's and sampler's configurations need locked
       limits files (read).
     - low
     - abs(C_k - lower bits - Cu) at most 0.1 Cu; the two limits files land with the DAC stage.
     - the DAC bench; signoff lock
   * - J1
     - The supply and standby benches simulated the controller's kit cells without junction areas or wiring, so
       the logic's share read about half.
     - medium
     - Kit cells extracted from their layouts; 1.9 fF of wire a driven pin.
     - supply and standby benches
   * - J2
     - The README and datasheet claimed more than their runs: SNDR without the sampler's tracking error, the
       sampler's rating after small steps only, what the supply figures hold, and no source impedance for VCAL.
     - low
     - Each condition stated in its table row.
     - the README and the datasheet
   * - J3
     - The supply benches simulated a synthesis the chip does not carry; the routed controller, with its tree and
       buffers, drew about 20 uA more.
     - high
     - Benches on the routed netlist; a leaner tree, no port buffers, a frame clock gate.
     - supply and standby benches
   * - W1
     - RST_N is released straight into every flip-flop, so a release inside the recovery window with CAL held
       high can split the calibration's start (read).
     - high
     - A two-flip-flop reset synchroniser on the gated clock; EN, CAL and TRIM_* synchronous to CLK.
     - the flow's recovery checks; ctrl_bench with the reset released at four phases of CLK
   * - W2
     - Power-down pulls the IBIAS pin from about 0.8 V to 0.2 V, so the chip's bias line must recharge on wake-up
       (read, calculated).
     - medium
     - Switch off only the preamplifier's tail; or state and bench a largest capacitance on IBIAS.
     - cmp_wake with the pin's voltage and the stated capacitance
   * - W3
     - cmp_wake runs at trim code 32, where a slow bias barely moves the threshold (read).
     - medium
     - cmp_wake at codes 0 and 63, the row on the worst.
     - cmp_wake at the three corners
   * - W4
     - The sign-off's time is set by its structure: the long supply run started after the converter runs, the
       MSB-unit fault repeated the model bench at three corners, thresholds came from long ramps, and the supply
       and standby windows sat late.
     - high
     - Rows longest run first; a short model row and a DAC bench for the fault; fewer decisions a threshold;
       earlier windows; a budget line for every bench.
     - CI's log: wall time, CPU by bench and in total
   * - W5
     - The datasheet mixed the bias enable's condition with the clock gate's (read).
     - low
     - Say which condition belongs to which.
     - the datasheet
   * - W6
     - The trim rows at -40 C and 125 C stay out of reach as drawn; the calibration codes are not centred.
     - medium
     - Rows kept printed as unmet with their best figures; the centring with the DAC's stage.
     - signoff/pending; the converter with the DAC drawn
   * - Q1
     - The CPU target was eased to 250 and its levers overstated (read).
     - medium
     - The aim stays 220 CPU-minutes; the next step 40 minutes and 250 CPU-minutes with a bottom-up budget table.
     - CI's log; the budget table
   * - Q2
     - Moving the MSB-unit fault to a DAC bench alone leaves no circuit fault that moves a model figure (read).
     - medium
     - A short model row on the netlist's unit counts that the fault fails, beside the DAC bench.
     - the faults check
   * - Q3
     - A successive-approximation search can move locked figures that sit within one step of their limits (read).
     - medium
     - Keep ramps where a locked row sits within a step; warm-up and settling rules where a search is used.
     - each changed bench before and after at every corner
   * - Q4
     - A DAC bench on the schematic reads zero and leaves TRM out (read).
     - low
     - Print each bit's weight and abs(C_TRM - Cu), as printed; tests with a known answer, both orders, a missing
       input and a floating top plate.
     - the DAC bench's tests; dac_carry
   * - Q5
     - The repairs move events out of the benches' fixed windows, and one failure would be silent (read).
     - medium
     - Windows centred on each code's threshold; the release latency stated and every bench's first event after
       it; the conversion deck reads the preloaded codes back.
     - cmp_wake at codes 0 and 63; supply, standby and converter decks after the change
