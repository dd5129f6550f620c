# Design notes

Each entry is a design failure met while building lilsarcal, with its cause and the fix. Figures come from the
schematic (ngspice on the kit's devices, estimated wire loads). Each names its run: a bench through `signoff sim`
at the corner named, the CI sign-off run, or a scratch run outside the benches.

## Sampler

- **Input switch too narrow at ss_cold.** The Ron spread over 0-1.2 V was 74.5 ohm at ss_cold against the
  80 ohm line, with the input transmission gate peaking at 81 ohm near 0.9 V. The VIN switches were widened
  (low-Vt NMOS 40 to 60 um, low-Vt PMOS 160 to 240 um), and the spread is now 53.6 ohm (sampler bench, ss_cold).
- **Transmission gate on TOP.** A regular-Vt transmission gate onto TOP keeps the dead zone near 0.9-1.0 V at
  ss_cold, 1.7 V, and its PMOS conducts below threshold with TOP at VDD + 0.1 V during the MSB trial. The switch
  onto TOP is therefore one regular-Vt NMOS whose gate is bootstrapped to the middle node plus VDD in track.
  TOP still sees exactly one drain, the gate oxide never sees more than VDD, and the input select ahead of it
  stays a pair of transmission gates.
- **Ron read from a continuous track.** The first sampler bench tracked for about 10 us while ramping VIN. At
  ff_hot the bootstrap capacitor drooped over that time, which read as Ron rising with VIN (spread 77.6 ohm, first sampler bench).
  The bench now samples each VIN step afresh, 150 ns of hold and 350 ns of track, as in a conversion.
- **A comparison in ngspice control code.** `let x = a > b` in a .control block is a redirection to a file, so
  the bench's end-of-run check always passed. It now uses `gt`.
- **Bootstrap devices above their rating.** With VIN swept from -0.1 to 1.3 V, the switch onto TOP (MSW), the
  bottom-plate switch MNB6 and the cascode MNB7 carried the bootstrapped gate against a body at VSS: 2.87 V at
  ss_cold against the row sampler_soa's 1.95 V (sampler bench, ss_cold, schematic with the body at VSS). Fix: MSW
  and MNB6 sit in isolated p-wells (deep n-well) on the bottom plate cap_bot, MID in track and VSS in hold; MNB7's
  well is on its source gate_c, which a new PMOS (MPB9) holds at VDD in track; a PMOS (MPB5) replaces MNB5 so
  pgate stops a threshold above VSS; MPB4's gate is on gate_c. That alone read 1.907 / 1.906 / 2.147 V at tt /
  ss_cold / ff_hot (sampler bench, schematic with the switched bodies only).
- **Edge kicks past VDD at ff_hot.** The 2.147 V above came partly from the bench's coarse steps across fast
  edges, but with a 2 ps step limit the same circuit still read 2.006 V (scratch run of the bench's sources,
  ff_hot, VIN 1.3 V): phi rising kicked phi_b to 1.966 V through the phi_b inverter's overlaps, phi_b rising
  kicked gate_c to 2.006 V through MNB8 and MPB9, and MNB8 pulled gate_c down faster than the gate fell, giving
  MNB7 1.987 V drain to source. Fix: a 30 fF MIM capacitor (CPB) on phi_b with its inverter halved to 1/0.5 um
  (edges of 0.4-0.5 ns at ff_hot), a 12 fF MIM capacitor (CGC) on gate_c, and MPB9 at 4 um. The slower hold edge
  let MNB1 pull cap_bot, MSW's body, down before the switch opened, which raised the spread of the sampling charge
  to 1.15 mV; MNB1 went to 0.5 um and MNB8 to 8 um, so the switch opens first. Largest voltage across two
  terminals: 1.919 / 1.907 / 1.917 V at tt / ss_cold / ff_hot (sampler bench); 1.922 V with a 5 ps step limit
  (scratch run, ff_hot). Ron 126 / 144 / 154 ohm, its spread 20 / 44 / 15 ohm, leakage 0.14 / 0.22 / 0.09 nA
  (sampler bench). The cost is sampling charge: TOP's step 1 ns before to 15 ns after SMP falls, over VIN -0.1 to
  1.3 V at ss_cold, varies by 0.53 mV against 0.39 mV with the body at VSS and 0.89 mV with the switched bodies
  alone (the bench's deck rerun with gear on each schematic). The sampler stays schematic: a layout of it needs
  the deep n-well under MSW, MNB6 and MNB7 and the two new capacitors.

## DAC

- **MSB switch too small at ss_cold.** A 48 um PMOS to VREF measured 369 ohm with only 1.2 V of source-gate
  voltage, and the MSB missed settling by 2.7 LSB (55 LSB when B1 clears as B2 sets). The switch is now 128 um
  (NMOS 24 um) with inv_8 drivers; the MSB settles to about 0.01 LSB in 35 ns at ss_cold (scratch transient).
- **Bit weights read from a sum of current samples.** The first dac_carry deck integrated TOP's current with
  `meas integ` over 99 ns after each edge: the MSB read 512.32 Cu, B8 3.947 Cu, rising and falling edges apart by
  0.6-3.8 %, and the carry error 0.64 Cu on the schematic, whose units are exact. ngspice takes a first-order step
  after each source corner, where a trapezoidal sum of the samples is not the charge the capacitors took. The
  deck now feeds TOP's current into 1 pF through a current-controlled source, so the simulator integrates it as it
  integrates the array; the schematic reads 512.000 to 1.000, carry error 0.0003 Cu and TRM 0 Cu (`signoff sim
  signoff/lilsarcal.toml dac_carry --corner tt`, schematic DAC).

## Converter bench

- **Source name clash.** The bench's pin source for CAL was named like the VCAL source and ngspice stopped with
  "device already exists". Pin sources now carry a prefix of their own.
- **Pins moving on the clock's rising edge.** The first timeline changed RST_N, CAL, EN and TRIM_WE exactly at
  rising CLK edges, a race in the cosimulated controller. Pins now move on falling edges.
- **Calibration and conversion decks drew different mismatch samples.** To save run time, the pins held low in
  a deck once shared one driver, so the calibration deck had seven buffers fewer than the conversion deck. The kit
  draws mismatch device by device in netlist order, so the converter in the conversion deck was another sample
  than the one calibrated: five mismatch samples at tt read 2, 4, 3, 1 and 5 LSB, each with a uniform offset (CI
  sign-off run). Every pin now has its own driver in both decks, and a test holds the two decks' device lists
  equal. The five samples then read 1 LSB each, with trim codes from 17 to 33 at step 1 (`signoff sim`, tt).
- **Wake-up conversion (P3).** The converter's first input (0.0515 V) sat 468 LSB from the MSB threshold, so a
  slow bias after EN rose could not show. The conversion deck now holds EN low for 2.07 us after the trim writes,
  then converts 511.5 LSB (0.59941 V) three times: the first frame after EN rises, a steady frame and a later
  frame; the eight inputs follow. The bench prints wake_diff_lsb = |first - later code| with TOP - VREF before
  each of the two frames' MSB decisions. With EN acting only on the controller today, it reads 511 / 511, 0 LSB,
  -2.927 / -2.888 mV at tt and 511 / 511, 0 LSB, -3.254 / -3.225 mV at ff_hot (4456880, `signoff sim`). The MSB
  decision sits about half an LSB below the calibrated threshold, which lies at the calibration pattern's residue
  (sampling error and the gain term), not at TOP = VREF.
- **Truncation tolerance under XSPICE.** ngspice lowers trtol to 1 wherever an A device is present; restoring 7
  halved the calibration transient's time but left about 0.3 mV of numerical jitter on TOP at the decisions
  (against 0.01 mV at trtol 1), comparable to the 0.385 mV trim step. The bench keeps trtol at 1.

## Comparator

- **Preamplifier output near 0.4 V.** Regular-Vt PMOS diode loads of W = 3, L = 1 needed about 1.4 V of
  source-gate voltage at 20 uA. Low-Vt loads put the outputs at 0.93-1.55 V over the corners (scratch operating-point
  runs).
- **Trim reach of +-40 mV instead of +-12 mV.** The trim array made up most of the latch-node capacitance. A fixed
  MIM capacitor on each latch node and a current-limited latch tail brought the reach down; moving the trim to the
  latch's outer nodes made it worse (+-52 mV) and was undone (cmp_trim).
- **Trim step spread of 1.9x between ss_cold and ff_hot (R3).** A latch tail mirrored from IBIAS let the overdrive
  follow temperature. A resistor now sets the tail's overdrive and the latch pair is low-Vt, for a spread of 1.24
  (cmp_trim at the three corners).
- **Non-binary carries at ss_cold.** Width-scaled trim switches (0.42 to 13 um) behaved differently near cut-off
  (31 to 32 stepped 0.16 mV, cmp_trim at ss_cold). Identical low-Vt unit switches, repeated by the kit device's multiplier with the body
  at VDD, keep the carries binary.
- **Offset sigma of 4.1 mV.** Short load PMOS and small latch cross pairs dominated. L = 1 loads and W = 4, L = 0.3
  cross pairs gave 2.51 mV over 30 samples at tt, still 0.01 mV over the row.
- **Threshold shift after a large step at ss_cold.** With TOP at 0.6 V during sampling and stepped to VREF at
  the bit cycle, the threshold 35.7 ns later was 5-10 mV off (scratch transient, ss_cold), against about 0.5 mV
  without the step. Calibration drove steps 1-4 to code 0 and a conversion at 522 mV read 3 LSB high (converter
  bench, ss_cold). The cause was not isolated. After the load and latch-reset changes below, the same transient
  puts the threshold between 0 and 1 mV with or without the step.
- **Bench traps.** A 1 ns time step moved thresholds by up to 1 mV, so the comparator benches use 0.2 ns. The
  comparator shows 0.1-0.2 mV of hysteresis, so each threshold ramp starts with two decisions 1 mV below it.
- **Offset sigma over the line.** The first comparator read 2.51 mV (30 samples, tt) against 2.5. Gate-shift
  sensitivities times the kit's mismatch coefficients put the LVT PMOS loads first (diodes 1.58 mV, cross pair
  1.19 mV, at 10.9 mV um and 0.50 and 0.29 of the input), then the input pair (1.56 mV). The loads are now L 2
  (area doubled, lower gm/Id) with the cross pair at 0.5 of the diode, so the gain stays 4.6 and the trim step
  with it; their gates replace the 230 fF output MIMs (preamp tau 6.1 ns at tt, scratch transient). Sigma is 1.87/1.93/1.86 mV (cmp_offset at tt / ss_cold / ff_hot,
  CI sign-off run).
- **Gain raised with the loads.** L 2 at the old 0.6 ratio lifted the gain to 5.9; the fixed latch MIM cut to
  233 fF to hold the step left the trim DNL at 26 % and step_max at 0.56 mV (cmp_trim, ff_hot). Reverted to gain 4.6.
- **SR latch flipping in reset.** At ss_cold a W 1 reset PMOS on the 1 pF latch nodes left LP low while xb rose,
  ML3 pulled xa down and the NAND latch flipped: cmp_offset saw a false flip 18 mV from the threshold. The
  latch-node reset PMOS are now W 4.
- **Memory of the previous decision (L1).** The new cmp_memory bench steps INP at the rising clock edge from
  VREF + vprev to the threshold and bisects it for vprev from -0.6 to +0.6 V. The landed comparator spread its
  threshold by 1.83 / 1.32 / 2.08 mV (tt / ss_cold / ff_hot, schematic without wire estimates, `signoff sim`).
  Probing the nodes at the decision found two stores. The preamplifier was still saturated (0.8 V across op/om)
  when TOP stepped, and its 6 ns differential pole then followed TOP's own 3 ns settling tail, so 15 mV of the old
  polarity was left at the decision. Equalising op/om only after the latch had decided cut the spread to 1.3 mV,
  because the input was still settling when the switch opened. A transmission gate across op/om now conducts
  from CKC falling until a timer ends (15 / 22 / 13 ns at tt / ss_cold / ff_hot on the schematic, 27 / 35 / 24 ns as drawn, where CKC rising ends it at ss_cold). The timer discharges a 3 x 3 um
  MIM capacitor with 1/6 of the bias current, so its length follows no gate delay. The second store was the SR
  latch. A NAND input's capacitance depends on the state of the other input, so the held decision loaded xa and
  xb unequally by a fraction of a femtofarad and moved the threshold by 0.16 mV. Identical inverters now buffer
  xa and xb into a NOR latch. The spread is 0.045 / 0.044 / 0.058 mV (cmp_memory, schematic), and the trim's
  mean step moved from 0.335 / 0.288 / 0.393 to 0.373 / 0.346 / 0.409 mV (cmp_trim), because the shorter
  amplification time at ss_cold lowers the preamplifier's effective gain there most.
- **Preamplifier noise at the hot corner (model DNL).** The model's DNL at ff_hot read 0.83 LSB against 0.7 (model
  bench, clean-clone sign-off run of 325f373), with 0.131 mV rms of comparator noise in its decisions. Of that,
  0.130 mV was the preamplifier and 0.014 mV the latch (cmp_noise, ff_hot, extracted). The preamplifier's pole at
  9.8 MHz, not the latch's 59 MHz integration bandwidth, bounds the noise (scratch .ac/.noise run of the cmp_noise
  deck), so the input-referred noise power goes as kT gamma F / (gm1 tau): for an amplification time tau that the
  half cycle fixes, only the input pair's gm lowers it. The tail is now 80 uA (8x the bias), the input pair
  20 / 0.5 (the same 10 um2 of gate for offset and input capacitance, more gm/Id), the loads twice as wide, and the
  cross pair at 0.43 of the diode, so that the gain stays 4.6 and the trim step with it. Noise is 0.0997 mV at
  ff_hot (cmp_noise, extracted, `signoff sim`), and the model's DNL at ff_hot 0.44 LSB (model bench, ff_hot,
  `signoff sim`, extracted, before the latch-capacitor change below). The memory spread fell to 0.010 / 0.007 /
  0.050 mV (cmp_memory, extracted). The supply current rose from 94.3 to 129.6 uA at tt (supply bench, scratch
  configuration with the comparator's schematic; limit 150). Scratch runs on the schematic: 1.5x the current gave
  0.113-0.116 mV; twice the pair's width at L 1 gave 0.098 mV but doubled the gate area on TOP. In the clean-clone
  sign-off run of 33d85f0, with the 16 um latch capacitors as well: noise 0.100 mV, model DNL 0.40 / 0.37 / 0.46 LSB
  (tt / ss_cold / ff_hot), memory 0.012 / 0.010 / 0.090 mV, offset sigma 1.66 / 1.69 / 1.65 mV, supply 134.3 uA at
  tt (comparator 114.3 uA), all extracted.
- **Runts on OUTP taken for decisions (benches).** At ff, 125 C with the capacitors high, cmp_offset found no flip
  in the fine window for two of five samples (crossing run of the block benches). OUTP showed a runt above 0.9 V
  in a cycle whose decision was low, 4.4 mV below the threshold (sample 1, scratch transient): while the latch
  resolves, xa and xb fall together before they part, and both inputs of the NOR latch can pass their threshold
  for a moment. The coarse ramp took the runt for the flip, and the fine window then sat above the threshold.
  The same first-rise measure had read offsets of -9 to -11 mV in five and three of 29 samples at ff_hot on the
  schematic, before and after the preamplifier change (scratch runs); those samples were not traced, and runts
  are a likely cause. The
  controller registers DEC at CLK's rise, as CKC falls, so a runt in the middle of the evaluation is not a
  decision; cmp_offset, cmp_trim and trim_carry now read each decision 2 ns before CKC falls and time the flip in
  the first high one. cmp_offset at ff_hot then gave 30 of 30 samples and a sigma of 1.65 mV (extracted,
  `signoff sim`); cmp_trim at ff_hot and ss_cold gave the same figures as before, and trim_carry at tt the same
  largest step (0.357 mV, two samples). The runt itself stays in the circuit: it reaches the controller's DEC
  between clock edges.
- **Trim step at ff_hot once drawn (met at the fifth attempt).** With both blocks drawn the largest trim step was
  0.53 mV at ff_hot (row trim_step, 0.47 mV) while the reach at ss_cold was 10.68 mV (row trim_cover, 10 mV),
  cmp_trim on the extracted comparator and trim array. The mean step runs from 0.343 mV at ss_cold to 0.471 mV at
  ff_hot, a ratio of 1.37 against 1.18 on the schematic, and the bow of the trim curve makes the end steps 12-14 %
  larger than the mean. The step rises with temperature and with the MIM corner, and the drawn timer node carries
  about 20 fF more than its MIM, so the equaliser holds 27 / 35 / 24 ns (tt / ss_cold / ff_hot) instead of
  15 / 22 / 13 ns, which shortens the preamplifier's amplification at ff_hot. Attempts:
  1. The timer as first sized (1/6 of the bias): 0.53 mV at ff_hot, reach 10.68 mV at ss_cold, memory 0.005 /
     0.145 / 0.054 mV (cmp_trim, cmp_memory, extracted).
  2. A faster timer (0.35 of the bias, 15 / 19 / 14 ns as drawn): 0.50 mV at ff_hot, but the reach fell to 9.88 mV
     at ss_cold and the memory at ss_cold rose to 0.31 mV, because the input is still settling when the switch
     opens. A timer at 1/4 of the bias gave a memory of 0.25 mV at ss_cold. Reverted to the first timer.
  3. The comparator drawn with the trim array left as a schematic, to find the share of each layout: 0.50 mV at
     ff_hot, reach 10.27 mV at ss_cold. A longer timer on the schematic (3 x 3.6 um) left the ss_cold step where
     it was (mean 0.348 mV) and raised ff_hot's largest step to 0.46 mV.
  No scaling of the latch-node capacitance met both rows then: a factor s on the step needed 0.53 s <= 0.47 and
  10.68 s >= 10, that is s <= 0.887 and s >= 0.936.
  4. The preamplifier of twice the current above: 0.48 mV at ff_hot and 10.65 mV at ss_cold (cmp_trim,
     extracted), a reach over step of 22.2 against the 21.3 that both rows need. A cross pair at 0.44 of the diode
     (gain 4.57 against 4.46 at ff_hot) cut the reach to 10.49 mV and left the largest step at 0.48 mV: the largest steps are the end codes
     1-3 and 61-63, where the preamplifier's output swing compresses its gain.
  5. CFP and CFN from 15.5 to 16 um square (480 to 512 fF, about 32 fF more on each latch node): 0.46 mV at ff_hot
     and a reach of 10.29 mV at ss_cold (cmp_trim, extracted, `signoff sim`), both rows met with 2-3 % margin.
- **Step 1 is not equalised.** The equaliser's timer starts on a falling CKC edge. CKC is held low
  through sampling, so no edge comes with the MSB trial, and the preamplifier enters step 1 still carrying the
  sampling phase, when TOP tracks VIN. Calibration replays that with TOP at VCAL, so step 1's code sat away from
  the others: 21 against 25 at tt and 8 against 26 at ss_cold (converter bench, whole sign-off run, extracted). The
  MSB decision is close only for inputs near VCAL, whose history matches the calibration, so the conversions
  are not hurt, but step 1 used 18 of its 32 codes of reach at ss_cold. With the preamplifier at twice the
  current, step 1's code is 23 against 24 / 25 / 24 (tt / ss_cold / ff_hot, clean-clone sign-off run of 33d85f0)
  and within one code at the four crossings, so the gap no longer costs reach. A CKC pulse in the last sampling
  cycle (the controller enabling CKC one cycle earlier) would still start the timer as the MSB switches; not done.
- **No power-down.** Nothing in the bias path was switched, so the idle comparator drew its full 114 uA. BEN, a
  bias enable from the controller, now sits between IBIAS and VDD in the port list. While it is low an inverter's
  output turns on an NMOS (W 4, L 0.15) that sinks the 10 uA of IBIAS from nb to VSS, which turns off the
  preamplifier tail, its diode and the timer's ramp, and leaves the latch source's gate at IBIAS x RB (0.2 V) behind
  MLCLK, which CKC holds off. A second NMOS holds the timer node ts low through MTS, because with the ramp off tm
  would otherwise float towards the inverter's threshold. The new cmp_wake bench holds BEN low for 2 us with CKC low,
  then fires the first decision four clock cycles (286 ns) after BEN rises, beside a comparator whose bias stayed
  on. Standby current is 0.45 / 0.10 / 190 nA and the first decision's threshold is within 1 uV of the other's
  (bisection step 1 uV) at tt / ss_cold / ff_hot (cmp_wake, extracted, `signoff sim`). The bench sees a slow bias:
  with the decision 40 ns after BEN rises the shift is 0.33 mV (scratch run of the same deck at tt, schematic).
- **Trim step spread over the crossings (D1, traced, not mended).** The mean step runs from 0.291 mV at ss, 1.7 V,
  -40 C with the passives low to 0.499 mV at ff, 1.9 V, 125 C with the passives high (1.71x, budget 1.27). Its factors were traced on the schematic with scratch decks built from cmp_noise (`signoff sim --schematic` at each point):
  the resistor's drop, the latch pair's current and I/gm 2 ns after CKC rises, the preamplifier's gain at DC and at
  the decision (1 mV input step), and the unit's share of LP's capacitance in reset (MIM share in brackets).

  | point | RB drop (V) | pair current (uA) | pair I/gm, Vov (mV) | gain DC / at decision | unit share (%) |
  |---|---|---|---|---|---|
  | tt | 0.209 | | | 4.55 / 4.46 | 1.32 (81 % MIM) |
  | ss_cold | 0.223 | 64.7 | 50.6, 27 | 4.23 / 4.18 | 1.34 (83 %) |
  | ff_hot | 0.195 | | | 4.58 / 4.47 | 1.21 (76 %) |
  | ss, 1.7 V, 125 C | 0.243 | 58.9 | 67.7, 78 | 4.25 / 4.15 | 1.34 (82 %) |
  | ff, 1.7 V, 125 C | 0.195 | | | 4.55 / 4.43 | 1.15 (76 %) |
  | ss_cold, passives low | 0.167 | 48.5 | 47.6, 13 | 4.23 / 4.19 | 1.30 (79 %) |
  | ff_hot, passives high | 0.260 | 69.6 | 69.0, 85 | 4.58 / 4.40 | 1.30 (81 %) |

  The cause is the latch pair's I/gm. The pair works in weak to moderate inversion (Vov 13-85 mV) at 48-70 uA,
  where I/gm follows n kT/q: 47.6 mV at 233 K against 69.0 mV at 398 K, 1.45x between the two extreme points. The
  latch tail does not set that current at the cold points: the preamplifier's output common mode is 0.85 V at
  ss_cold against 1.45 V at ff_hot, so MLBIAS runs out of headroom, and the current rises at hot where the
  headroom returns. The resistor adds about 6 % (I/gm 50.6 against 47.6 mV between ss_cold's passives high and
  low). The unit's share is flat between the extreme points, since the MIM capacitors make 76-83 % of the
  latch-node capacitance and scale together, and the gain moves only 6 %, lower at ss, which narrows the spread.
  That leaves about 1.24x of the 1.71x that these static figures do not explain, and which was not traced.
  Holding I/gm from 233 to 398 K needs the pair's inversion coefficient to fall about fivefold from cold to hot,
  that is its current to fall about fourfold, where headroom now makes it rise. Scratch variants, each judged by
  the pair's I/gm at the two extreme points before any cmp_trim run (the schematic as it stands gives 47.6 to
  69.0 mV, 1.45x):
  1. RB twice as long (L 40): 54.4 to 93.2 mV (1.71x). The current rose from 87 to 179 uA at hot.
  2. Latch pair W 10 instead of 30, for strong inversion: 61.1 to 98.4 mV (1.61x); with MLBIAS W 30 as well,
     76.6 to 166.5 mV (2.17x).
  3. Latch tail mirrored from nb, 8x with no resistor: 47.9 to 67.0 mV (1.40x). The resistor's share was gone
     (ss_cold and ss_cold with passives low both 47.9 mV) but temperature was not.
  None was worth a cmp_trim run or a redraw, and the comparator is unchanged. A mend needs a latch bias whose
  current falls steeply with temperature while keeping headroom at ss, -40 C, or a trim share that falls with
  temperature. Neither was designed in this round.
- **Why no bias holds the step over temperature (D1, out of reach as drawn).** The step is the latch pair's I/gm
  times the unit's share of the latch-node capacitance, over the preamplifier's gain. The preamplifier's gain is a
  ratio of like devices (input pair against its cross-coupled loads), flat within 6 % over the corners (table
  above), so it does not cancel anything. In weak inversion I/gm is n kT/q whatever the current, so no choice of
  the latch pair's current holds it: the three variants above moved the figure between 1.40x and 2.17x, never
  below the 1.45x that temperature alone gives between 233 K and 398 K, against a budget of 1.27x over corners
  and temperature together. Only strong inversion with a current that falls about fourfold from cold to hot
  would hold it, and the preamplifier's output common mode (0.85 V at ss_cold) leaves the latch's current source
  no headroom at cold for the current that needs. A step that does not follow temperature has to be referred to
  VREF by a capacitor ratio, as the DAC's own steps are: a trim that injects charge onto the comparator's input
  side from VREF (a trim DAC on TOP) rather than unbalancing the latch. That changes the DAC and TOP's
  capacitance, so it belongs with the drawn DAC; with three recorded variants the trim rows at -40 C and 125 C
  and at the crossings stay listed as out of reach with their best figures (signoff/pending).
- **Calibration codes centred by a fixed offset (not kept).** The calibration finds codes 20-27 over the corners
  and crossings, where 32 +- 4 was the aim, because TOP sits 3-3.5 mV below VREF at each decision in calibration.
  LN was made 226 fF heavier than LP (CFP 14.2 um, CFN 17.7 um square, about 16 trim units), which lowered
  the threshold at code 32 by about eight codes. The trim curve at tt then ran from -14.75 mV (code 0) to +8.31 mV
  (code 63), mean step 0.366 mV, largest 0.44 mV, DNL 20 % (cmp_trim, tt, extracted, `signoff sim`), so
  trim_cover read 8.31 mV against its 10 mV. That row holds the reach about zero input. A shift of s mV needs a
  half span of 10 + s mV at the weakest point, and with a largest step of 0.47 mV and 5 % DNL even the budget's
  spread of 1.27 allows at most 63 x 0.353 / 2 = 11.1 mV, so s <= 1.1 mV, about three codes, where the codes need
  eight. At today's spread there is no room at all (9.2 mV half span at ss, -40 C, passives low). The change was
  undone. The systematic share has to be mended at its cause (VCAL's sampled charge and the Cp shortfall of 512
  units), outside the comparator.
- **Calibration codes centred at the sampler (two attempts, not kept).** At tt the decision in calibration sits about
  2.3-2.6 mV below VREF: sampling error near 0.6 V -0.92 mV, Cp shortfall of 512 units -1.03 mV, about -0.4 mV more
  at the decision (converter bench at tt on commit ad0b931 and a scratch copy, `signoff sim`, -j 2, sampler a
  schematic). Half the switch onto TOP (5 um, boost capacitor 11 um square) halved the sampling error (-0.36 to
  -0.50 mV) and moved the codes from 23 / 24 to 25 / 26, two of the eight needed; Ron rose to 228 ohm (236 at
  ss_cold), so the switch cannot be halved again within 350 ohm. A slow fall of the switch's gate (MNB8 0.42 um by
  4 or 16 um) let TOP follow MID as the input side opened, +15.8 and +51.6 mV on TOP; with the source's 600 ohm
  against TOP's 27.7 pF (17 ns) a slow turn-off cannot return the charge within the 35 ns after SMP falls. Both
  are recorded as attempts (records "Calibration codes centred", attempts 2 and 3); the Cp share belongs to D3.
- **Comparator rows with the power-down drawn.** Run on the extracted comparator and trim array
  (`signoff sim signoff/lilsarcal.toml`, -j 4, after the power-down change): offset sigma 1.58 / 1.63 / 1.57 mV
  (30 samples), trim reach 11.42 / 10.24 / 12.91 mV, largest step 0.40 / 0.37 / 0.46 mV, mean step 0.363 / 0.326 /
  0.412 mV, trim DNL 11.9 / 13.7 / 11.7 %, memory 0.008 / 0.063 / 0.090 mV, standby 0.45 / 0.10 / 190 nA, wake
  shift 0.001 / 0.001 / 0 mV at tt / ss_cold / ff_hot; noise 0.0997 mV (preamplifier, latch 0.0136 mV) at ff_hot;
  largest major-carry step 0.340-0.360 mV over ten samples at tt. cmp_trim at the crossings: ss, 1.7 V, 125 C
  largest step 0.532 mV, mean 0.482 mV, reach 15.18 mV; ff, 1.7 V, 125 C mean 0.408 mV, reach 12.81 mV; ss_cold
  with the passives low reach 9.12 mV, mean 0.290 mV, largest 0.320 mV; ff_hot with the passives high largest
  0.542 mV, mean 0.488 mV, reach 15.37 mV. The mean step spread is 0.290 to 0.488 mV, 1.68x.
  With the flip read from the ramp (commit ad0b931, `make -j2 crossing-blocks CROSSING_BENCHES="cmp_trim
  trim_carry"`, extracted) the four crossings read largest step 0.541 / 0.466 / 0.316 / 0.554 mV, mean 0.482 /
  0.408 / 0.290 / 0.488 mV, reach 15.17 / 12.82 / 9.13 / 15.38 mV and major-carry step up to 0.488 / 0.400 / 0.312
  / 0.488 mV (five samples): the same spread, 1.68x; only ff, 1.7 V, 125 C meets every trim row.
- **A late decision read as a 0.92 mV trim step (bench, mended).** cmp_trim at ff, 1.7 V, 125 C printed a largest
  step of 0.922 mV and a step of -0.148 mV, because code 30 read 0.011 mV between codes 29 (-0.911 mV) and 31
  (-0.137 mV). Cause, from the part's log: decision 6 of a fine pass sat so near the threshold that OUTP rose after
  the controller's read point, so decision 7 was the first read high, but OUTP's rise came before CKC rose in
  cycle 7. The measure of the flip's time searched for a rise from there, failed ("out of interval"), and the
  deck then took the input from the previous pass's text variables, so a stale value was stored as code 30's
  threshold without any error. Fix: the flip's input is the ramp's own value where the latch takes it (CKC's rise
  in the first cycle read high), less half a ramp step, computed from the window with no measure; and
  benches/cmp_trim.py fails a part whose log holds a failed measure or an unset variable (tests/test_cmp_trim.py).
  After the fix (`signoff sim signoff/lilsarcal.toml cmp_trim`, -j 1, extracted): ff, 1.7 V, 125 C reads code 30 at
  -0.53 mV, largest step 0.466 mV, mean 0.408 mV, reach 12.82 mV; tt reads largest step 0.400 mV, mean 0.363 mV,
  reach 11.43 mV (11.42 before), trim DNL 10.2 % (11.9 % before: the old read carried the latch's delay, which
  moves with the code).
- **A comparison inside `let` (bench).** In ngspice's control language `let x = a > b` writes to a file named b,
  because `>` redirects output, so the first cmp_wake deck read every decision as low. The deck uses `gt`.

## Comparator layout

Figures here come from the extracted comparator (layout/sar_comparator.tcl, Magic's C-only extraction through
`signoff sim` or `signoff extract`) unless a line says schematic.

- **Dummies left in the LVS netlist.** The first layout tied each dummy's gate to the supply ring and both its
  contacts to the neighbouring finger's net (tail in the input pair, ls in the latch pair). netgen drops a dummy
  only when all its terminals are one net, so LVS counted one nfet_01v8 and one nfet_01v8_lvt too many. Each
  dummy's gate is now tied to its own outer contact.
- **Latch capacitors too close to the columns.** The MIM capacitors sat 1.2 um from the VSS column on metal 3,
  closer than Magic's capm.11 allows to unrelated metal 3. They now sit 1.8 um away.
- **Clock and bias coupled to one side.** With one CKC column, beside om and LN, and with the input pair and the
  loads both putting om's drains outside, om carried 46.0 fF of wiring against 42.7 fF on op, 1.3 fF to CKC
  against none on op, and LN 1.0 fF to CKC against 0.1 fF on LP. The nominal offset moved from 0.246 mV
  (schematic) to 0.385 mV (cmp_offset, tt, no mismatch). Paired nets now sit in mirrored columns, CKC has one on
  each side, and the loads put op's fingers outside where the input pair puts om's: op and om then carried 43.4 fF
  each and the offset read 0.259 mV. Once the equaliser and its timer were drawn, the west CKC column ran further
  up beside xa than the east one beside xb (1.39 against 0.94 fF), and the offset read 0.412 mV against 0.19 mV on
  the schematic. The timer row now feeds both CKC columns, and the offset reads 0.148 mV (same bench).
- **Trim reach at ss_cold.** The first layout, with the earlier latch, cut the reach to 9.33 mV (cmp_trim,
  ss_cold, trim array schematic; row trim_cover, 10 mV). Extraction puts 38 fF on each of LP and LN where the
  schematic estimated 3 fF, and 15 fF on xa and xb against 2 fF. About 22 fF of the latch-node figure is Magic's
  coupling between the two plates of the 15.5 x 15.5 um MIM capacitor at its edges (21.9 fF with the capacitor
  extracted alone), on top of the kit's device model. With the current latch the reach is 10.27 mV and the largest
  step 0.37 mV (same bench). The margin was thin; CFP and CFN are now 16 um square (Comparator, trim step at
  ff_hot).
- **Offset sigma margin.** The extracted comparator reads 2.45 / 2.48 / 2.37 mV at tt / ss_cold / ff_hot
  (cmp_offset, 30 samples, seed 1) against 2.5, where the schematic reads 1.87 mV at tt. The kit scales threshold
  mismatch as 1/sqrt(WL) device by device, so splitting a device into fingers keeps its expected sigma, but the
  extracted netlist holds more devices and the same seed draws other samples: with seed 2 the extracted comparator
  reads 2.02 mV at tt. No layout fix; the row is met with little margin, and a larger input pair or load area
  would widen it. With the preamplifier at twice the current (loads of twice the area, the input pair of the same
  area) and the decisions read before CKC falls, the sigma is 1.66 / 1.69 / 1.65 mV (clean-clone sign-off run of
  33d85f0); how much of the drop each change made was not separated.
- **BEN shorted to CKC and VDD.** The power-down inverter sits at the end of the timer row. Its input first rose on
  metal 2 to a track above the row, and that stub crossed the CKC track, while the track's end met the VDD rail's
  via; with both pins on metal 3 stubs instead, the narrow inv_1 put them 0.3 um apart against Magic's met3.2. BEN
  now leaves on a metal 3 stub to its port above the row, and benb runs on metal 2 inside the row, below CKC, to
  its column (LVS match, Magic DRC 0).

## Trim layout

Figures here come from the extracted trim array (layout/sar_trim.tcl, Magic's C-only extraction through
`signoff run --only drc,lvs,pex` or `signoff sim` on signoff/sar_trim.toml, comparator schematic) unless a line
says otherwise.

- **Drop islands beside the bottom plates.** Each unit reaches its switches through a metal-3 island under the bit
  line. At a row pitch of 4.7 um the island sat 0.45 um from the next row's bottom plate, and all 63 broke
  KLayout's capm.2b (1.2 um from a bottom plate) and Magic's capm.11 (1.34 um from a MIM). The rows are now
  5.3 um apart.
- **LP and LN wiring of 72 and 70 fF.** The first array, eight columns with their own LP and LN vertical each,
  put 15.8 fF between LP and LN and about 28 fF of line fringe on each. Neighbouring columns are now mirrored, so
  two LP (or LN) switches share one drain and the vertical on it. Seven columns by nine rows hold the 63 units
  with four verticals each, LP at the left edge and LN at the right, and LP and LN read 43.7 and 43.1 fF
  (3.5 fF between them). The shared drains cut the junction area on each node from 15.3 to 8.8 um2.
- **LP crossing more than LN.** The gate tracks and tap lines stopped short of the last LN vertical, and only LP
  ran past the bottom row's tracks to its bus: LP read 44.5 fF against 42.5 fF. The tracks and tap lines now
  run past the right edge, and the bottom row's tracks repeat above the top row.
- **Trim step too large at ff_hot (met after the comparator change).** With one comparator schematic held for both runs, the largest step went
  from 0.46 mV (trim schematic) to 0.50 mV (extracted) at ff_hot, against 0.47; the mean step rose 5.3 % and the
  reach with it (13.65 mV at ff_hot, 11.39 mV at ss_cold, 12.33 mV at tt with a largest step of 0.43 mV). Each
  unit's node carries about 2 fF that the schematic lacks: 0.5 fF is Magic's coupling between the edges of the
  two MIM plates, which the kit's model (area only) leaves out, and the rest is the top-plate stub, the bit line,
  the drop and the source bar. Extra load on LP and LN moves the step little (20 fF more on each cut the mean
  step by 2.4 %, scratch run at ff_hot), so no layout change reaches 0.47 mV with margin. Scratch runs of the
  extracted netlist with the units at 1.9 x 1.9 um gave a largest step of 0.47 mV at ff_hot and a reach of
  11.0 mV at ss_cold, and at 1.8 x 1.8 um 0.45 mV and 10.58 mV. With the extracted comparator of the same hour
  (signoff/lilsarcal.toml, `signoff sim cmp_trim`), the trim's layout key moved the largest step at ff_hot from
  0.50 to 0.53 mV and the reach at ss_cold from 10.27 to 10.68 mV. That reach over that step is 20.2, against the 21.3 that the
  two rows need (10 mV over 0.47 mV), leaves no unit size that meets both, so the comparator's step spread over
  the corners must narrow first (R3, L3); the unit can then be resized for the extracted load. Until then the row
  trim_step failed at ff_hot, in signoff/sar_trim.toml and in signoff/lilsarcal.toml. The comparator of twice the
  preamplifier current and 16 um latch capacitors meets it in both, 0.46 mV at ff_hot with the array unchanged
  (clean-clone sign-off run of 33d85f0).

## Crossings

- **Trim step and reach at the crossings (open).** Run before the comparator's memory and trim-margin changes
  (`make -j2 crossing-blocks`, schematic), the largest trim step was 0.52 mV at ss, 1.7 V, 125 C and 0.51 mV at
  ff, 1.9 V, 125 C with capacitors high (row trim_step, 0.47 mV), and the reach 9.71 mV at ss, 1.7 V, -40 C with
  capacitors low (row trim_cover, 10 mV). The major-carry step reached 0.4702 mV in two of five samples at
  ss, 125 C. The cause is the step's spread: its mean rises with temperature and with the MIM capacitors high, from
  0.310 to 0.470 mV across the crossings, 1.52x, while 11-13 % of trim DNL leaves room for only about 1.3x. Not
  mended here; the spread and the DNL must come down (R3, L3), and the three cases stay listed until cmp_trim
  meets its rows there. With the drawn blocks and the comparator of twice the preamplifier current (crossing
  runs of 9cff227 and e9bd088, extracted), ff, 1.7 V, 125 C meets both rows (0.46 mV, 12.89 mV), and the other
  three still miss: 0.54 and 0.56 mV at the hot cases, 9.15 mV at ss, -40 C with capacitors low, and a mean step
  from 0.291 to 0.499 mV (1.71x).
- **R6 input at the limit.** At ff, 1.7 V, 125 C the converter reads 1.19 V 2 LSB high (limit 2), where the run
  of 2380878 read 1 LSB (crossing converter run of e9bd088). The gain error from Cp accounts for 1.04 LSB of it,
  and Cp rose by about 2 fF with the wider input pair (0.198 to 0.206 %). Not mended: Cp is above its budget (R1).

## Run time (R7)

- **Converter runs too long under full load.** The first whole sign-off ran eight converter transients at once,
  and each calibration took about 25 minutes instead of 14 alone. Kit standard cells made up about 600 of the 750
  transistors simulated: the DAC's break-before-make drivers, the controller's output buffers, the bench's pin
  drivers and its output loads. The DAC's bits of 16 Cu and below now use one inverter for both switch gates, since
  the crowbar through switches that small is a few fC. The bench's outputs are loaded by a buf_1's input
  capacitance, since the cosimulated controller drives them through ideal bridges. The whole sign-off then took
  26 minutes, the longest converter run 17.8 minutes (CI sign-off run); after the calibration deck was made to
  hold the conversion deck's devices, 22.9 minutes and 17.1 minutes, and 19.8 and 15.5 minutes in the next (CI sign-off runs on clean clones).
- **The drawn blocks doubled the converter run.** Extraction splits the comparator's devices into fingers and the
  trim array into one switch a unit (126 switches against 12 multiplied devices in the schematic), and adds
  coupling capacitors: 3875 equations against 3090, and the device load time rose by about 1.7 (first 3 us of the
  calibration transient at tt, one core, three such runs side by side: 74 s extracted, 43 s schematic). KLU cut
  the extracted run to 47 s (0.64) in the same conditions, with the same timepoints. The supply deck with KLU ran past 22 minutes of CPU where it took 11 without,
  so it keeps the default solver. The converter still took 32.1 minutes a run in the clean-clone sign-off run of
  325f373, eight runs beside the model's and the supply's (load above 16 on 8 cores), and the whole sign-off 48
  minutes. Not mended.
- **cmp_trim took 11 minutes a run.** Its 0.2 ns time-step ceiling set about 4500 points a 0.9 us pass, 67
  passes a curve. At 1 ns the decisions moved (code 0's threshold by 0.13 mV, tt); at 0.5 ns every threshold stayed
  within one 22 uV ramp step of the 0.2 ns run, and the run took 5.2 minutes (KLU as well). The 64 codes now run as
  four parts of 16 codes side by side (benches/cmp_trim.py): 1.5 minutes alone at tt, 3.7 minutes in the sign-off
  run of 325f373.
- **Converter times read from a link's target.** The CI log's bench times took each run's span from the files in
  its folder, and followed the converter's link to the controller's compiled model, built before the sign-off
  started: the converter's longest run read 27.3 minutes in the clean-clone run of 33d85f0, where its files span
  15.4-17.9 minutes. The converter figures printed by earlier runs (32.1 and 38.8 minutes) carry the same error,
  from the build to the run's start. The span now counts a link when it was made (.ci/bench_times.py, with a test).
- **Sign-off of 33d85f0.** The clean-clone `.ci/run` took 42.3 minutes (exit 0, every configuration SIGNOFF
  PASS) and 298 minutes of CPU. In lilsarcal.toml, cmp_offset's 90 runs came first (5.9 minutes), then the eight
  converter runs filled the eight slots for 15.4-17.9 minutes each (budget 15), so the supply run started only
  as the first converter run ended and took 12.8 minutes, and the fault run of the model took 8 minutes after
  the rows. On 8 cores the 298 minutes of CPU alone need 37 minutes, so the aim of 30 needs less simulation, not
  another order. The clean-clone run of 157ba30, the same simulations, took 48.3 minutes and 338 minutes of CPU:
  the machine's speed moves by about 13 % from run to run; the run of 5243085 (comments only changed) took 61.1
  minutes and 429 minutes of CPU. Not mended.
- **cmp_offset and trim_carry in the sign-off.** cmp_offset ran 90 times (30 samples at three corners), each with
  two ramps of 40 decisions, and its runs spanned 11.8 minutes of the sign-off (clean-clone run of 2380878). The
  ramps are now 24 decisions of 1 mV and 20 of 0.1 mV: two tt samples moved by 51 and 28 uV, within the new
  step, and a run took 32 s of CPU instead of 51 (extracted, `signoff sim`). trim_carry's 0.2 ns time-step
  ceiling is now 0.5 ns, as cmp_trim's: the carry steps of two tt samples stayed within 0.02 mV (0.377 to
  0.357 mV at the 47-48 carry of one), and the run took 90 s instead of 137 s.

- **Supply and standby on the gate-level controller.** The synthesised controller alone is 34,241 circuit equations
  and 3.8 GB in ngspice (the kit's transistors carry body-resistor nodes), about 0.11 s of CPU a Newton iteration
  (scratch op and 0.3 us transients of the supply deck at tt). The supply deck over the third frame (3.3 us at a
  1 ns step ceiling) took 42.7 CPU-minutes alone (`signoff sim supply --corner tt`, so `minutes` is 60); a 5 ns
  ceiling cut the old deck's run by a fifth but moved the controller's share by 6 %, so the supply keeps 1 ns.
  The standby deck (one frame, then 2 us idle and four clock cycles averaged, 5 ns ceiling) took about 21
  CPU-minutes a corner (`signoff sim standby --corner tt,ff_hot`). Figures: 143.15 uA converting at tt (first frame
  131.82 uA), standby 0.450 uA at tt (clock driver 0.314, controller 0.127, comparator 0.005 uA) and 4.60 uA at
  ff_hot (sampler 3.36 uA of it), extracted comparator and trim.
- **Supply with the trim registers' own clock gate, and a 2 ns step ceiling.** The supply deck at tt
  (`signoff sim signoff/lilsarcal.toml supply --corner tt`, extracted comparator and trim, synthesised controller
  of 50042b6): 132.76 uA over the third frame (comparator 117.92, controller 11.63, clock driver 0.28 uA; first
  frame 123.79 uA), against 143.15 uA before the trim gate (controller 22.98 uA). The same deck with a 2 ns
  ceiling read 132.80 uA (comparator 117.95, controller 11.66 uA) in 29.6 CPU-minutes; on the controller before the
  trim gate, 1 ns and 2 ns read 143.15 and 143.83 uA over the third frame (comparator 116.86 against 117.75 uA),
  the 2 ns run in 28.8 CPU-minutes against 42.7 (scratch copies of the sign-off deck, ngspice -b, one thread,
  beside other runs). The deck now holds the step to 2 ns. The frames after the first agree within 0.05 uA
  (143.78 and 143.83 uA over frames 2 and 3 in the 2 ns run). Device bypass moved the comparator's share over the
  first frame by 4 uA against the run without it and was not taken.
- **cmp_offset in 28 decisions.** A coarse ramp of 12 decisions at 2 mV and a fine one of 16 at 0.25 mV replace 24
  and 20. A fine window of +-1.2 mV left the first decision above the threshold in one of two samples (the
  comparator's first decisions after power-up need the ramp to start 1 mV below it), so the window is +-2 mV.
  Two samples at tt read -0.602 / 0.423 mV against -0.76 / 0.342 mV with the old ramps, 12 s of CPU a run against
  about 16 s (`signoff sim cmp_offset --corner tt --samples 2`, extracted).
- **trim_ends costs more than planned.** The six runs (three corners at -40 C and 125 C) took 27.3 CPU-minutes,
  4.3 minutes of wall time on three cores (`signoff sim trim_ends`, extracted). Today's comparator at ss_cold,
  125 C read 0.542 mV before the power-down and 0.55 mV after it; both exceed the limit.
- **Not run on that commit.** The whole `.ci/run` was not run on a clean clone at a997652; `make crossings` ran
  its block benches only (`make -j 3 crossing-blocks`), with the results under crossing_trim. The clean-clone
  runs and the converter at the crossings since are recorded below and in the crossings record.
- **Profile of one converter run (before).** `signoff sim signoff/lilsarcal.toml converter --corner tt --samples 0
  -j 1` on 18836c6, with `rusage all` after each transient and the CPU of the ngspice process read by the bench
  (load average 4-5 on the 8 cores). Calibration deck (617 cycles, 44.1 us, 3955 equations): 101,664 timepoints,
  78,473 accepted and 23,187 rejected, 422,855 Newton iterations (4.2 a timepoint), 998 s of CPU. Of ngspice's
  999 s, device load took 730 s (73 %), factor 97 s (10 %), solve 30 s (3 %), truncation 31 s (3 %). Conversion
  deck (129.5 cycles): 24,998 timepoints (18,954 / 6,041), 105,659 iterations, 296 s of CPU, load 220 s. In all
  1294 s, 21.6 minutes a run, and as much at ff_hot (1017 + 278 s). perf on the calibration deck's first 5 us put
  91 % in ngspice's own code and 5.5 % in libm (the device models' exp and log); Icarus and the XSPICE digital
  models took 0.2 % together, so the controller's cosimulation costs nothing and the time is the analog devices.
  Of the 727 transistors, 406 were kit standard cells: the bench's 15 pin buffers (90), the macro's 20 control
  buffers (120) and the DAC's break-before-make drivers (196); then the extracted trim array (138) and
  comparator (114), the sampler (47) and the DAC switches (22), beside 1132 MIM units (plain capacitors). Within
  a cycle, the 2.5 ns after CLK rises held 30 % of the timepoints and the 2.5 ns after it falls 20 %; in a frame's
  first cycle about 70 steps of 12 ps fell in the nanosecond in which the controller's outputs pass the control
  buffers and the DAC drivers, with point-to-point ringing of a few tens of uV on the kit cells' body-resistance
  nodes (rbodymod = 1). The 2 ns ceiling set 23 % of the accepted steps, in the quiet middle of the cycles, at one
  or two iterations each.
- **Cuts tried on the calibration deck's first 5 us (paired runs, tt).** Against 42,702 iterations and 105 s of
  CPU: the pins driven straight from their sources, without the bench's kit buffers, 35,539 iterations (-17 %);
  with device bypass as well (a device whose terminal voltages moved less than the Newton tolerances keeps its last
  evaluation), 36,196 iterations and 54.6 s of CPU (-48 %), the load time 21 % below the run without bypass. A
  5 ns ceiling cut the accepted steps by 13 % but the iterations by 3.5 %, 10 ns by 5.5 %; Gear integration took
  22 % more iterations. TOP 3 ns before each decision moved by at most 27 uV without the pin buffers and 38 uV
  with bypass (12 uV rms), against a 385 uV trim step. The bench now drives the pins from their sources (the
  controller reads them through ideal bridges, so a buffer loads nothing of the macro) and runs with bypass; the
  ceiling stays 2 ns and the method trapezoidal. The pin buffers drew mismatch before the macro, so the five
  mismatch samples are other draws than before; both decks still draw the same one.
- **After.** Same command on 4456880, the conversion deck with the wake-up frames (199.5 cycles): calibration
  96,913 timepoints (76,131 / 20,004), 367,116 iterations, 703.5 s of CPU; conversion 33,585 timepoints, 130,445
  iterations, 201.5 s; cpu_s 905 s (15.1 minutes) at tt, 649.4 + 231.1 = 880.6 s (14.7 minutes) at ff_hot. The
  calibration ran at a load average of 12-15 (other work on the machine), where the paired 5 us runs predict about
  520 s. The ten calibration codes, the eight codes, err_max_lsb, the model's codes and model_diff_lsb are
  unchanged at tt and ff_hot; sampling errors and end residues moved by at most 0.030 mV and 0.032 LSB, Ctot/Cu
  by 0.04 (cp_ff 47.88 to 46.83 fF at tt, gain error 0.1755 to 0.1716 %).
  The converter's share of 80 CPU-minutes for eight runs (10 a run) is not met yet: the rest of each run is the
  macro's own devices, half of them kit cells in the control buffers and the DAC drivers.
- **ngspice 45's rusage gives elapsed time.** Its "Total elapsed time" and the analysis times read 7.1 s for a
  deck run twice at once on one core, whose CPU was 3.6 s each. The bench reads the CPU of the ngspice process
  (user and system, getrusage of the children, Icarus running inside it) and prints it as cpu_s; ngspice's split
  of load, factor and solve goes to the log as elapsed seconds. The first reader also required the accepted and
  rejected timepoints to add up to the timepoints, which ngspice does not (24,998 against 18,954 + 6,041): it
  stopped a run after its calibration, and now only checks that neither exceeds the count.

- **Benches that ran their own processes side by side.** The first clean-clone run of the power-down (3afb719, 8
  cores, `-j 8`) reached a load average of 21: cmp_trim ran four ngspice processes a run, trim_ends five and the
  model bench seven (its trim curve's four beside three other block decks), while signoff counted each run as one
  job. Under that load the converter took 16.9 CPU-minutes a run against 13-15 alone, and the supply, which
  started 25 minutes in, ran at half speed; the run was stopped after 31 minutes. Fix: cmp_trim and the model
  bench run their simulations one after the other, so that a run holds one core and `-j` sets the load (402673f).
- **Clean-clone sign-off of 402673f.** `.ci/run` on 8 cores, `signoff run signoff/lilsarcal.toml -j 8` with the two
  configurations of the drawn blocks beside it on one job: lilsarcal.toml SIGNOFF OPEN (every failure in
  signoff/pending) in 4461 s, sar_comparator.toml and sar_trim.toml SIGNOFF PASS in 262 s and 1386 s; 74 minutes in
  all and 412 CPU-minutes sampled. The load average stayed at 7-13. Signoff starts the runs in the order of the
  specification's rows, so the eight converter runs (rows convert_*) took the cores first and the supply (row
  supply_current, one run of 30.2 minutes) started 20 minutes in; the fault runs followed the rows for 1476 s,
  the model's fault (a missing MSB unit, caught by model_dnl) at each corner with its block simulations one after
  the other. Its two trim_ends rows carried out_of_reach as text where signoff wants the records' files, which it
  reported as errors under the pending rows; they now name doc/attempts. The 30-minute and 220 CPU-minute aims are
  missed (signoff_time). The clean-clone run of 5bb12d4 (out_of_reach naming the records, CI's log mended) gave
  the same figures, exit 0, in 81 minutes and 427 CPU-minutes (lilsarcal.toml 4902 s, its fault runs 1579 s).
- **The model bench past its 15-minute time-out (mended).** The clean-clone run of 6d9288e (`.ci/run`, 8 cores)
  failed: all three model runs were stopped at 14.6-14.7 minutes with no figure, so model_dnl, model_inl, model_sndr
  and model_simulators errored, and the model's fault (a missing MSB unit) could not be judged, as model_dnl failed
  without it. Cause, from the run's files: the model runs started 16 minutes into the sign-off beside the eight
  converter runs, and their block simulations, one after the other, took 14.5 minutes of wall time (trim curve in
  four parts 2.2-2.7 minutes each, memory 4 minutes, noise and core 1 minute) before the 100 draws began; in the
  run of 402673f the same bench took 34.8 CPU-minutes over three corners and finished, as it did in that of
  5bb12d4. The 15 minutes held no margin over the bench's own work under a full load. Fix: the model bench's
  time-out is 30 minutes, twice its wall time under load, in signoff/lilsarcal.toml; the bench and its figures are unchanged. The run took 75
  minutes and 421.5 CPU-minutes; the other configurations passed (sar_comparator.toml, sar_trim.toml).
- **Clean-clone sign-off of 928c368.** `.ci/run` on 8 cores with the model bench's 30-minute time-out, exit 0 in
  4226 s: lilsarcal.toml SIGNOFF OPEN in 4183 s (29 of 31 rows met, the two failures trim_ends_step and
  trim_ends_cover under their pending rows; faults 3 of 3), sar_comparator.toml and sar_trim.toml SIGNOFF PASS in
  205 s and 1178 s beside it; 69 minutes of sign-off wall time and 372.8 CPU-minutes sampled (converter 101.8,
  faults 38.7, standby 33.4, model 32.1, supply 30.4). The model took 13.2 minutes at most a run, inside its new
  time-out. The figures its report holds read as in the run of 5bb12d4 (codes 23 / 24, Cp 46.83 fF, gain error
  0.1716 %, supply 132.8 uA and standby 0.405 uA at tt, model DNL 0.6148 LSB at tt), except the major-carry step,
  0.334-0.356 mV over ten samples at tt against 0.340-0.360 mV, since trim_carry reads the flip from the ramp
  (f1440f9). The rows took 2855 s and the fault runs 1326 s more; one-minute load averages of 2.5 and 1.1 were
  read during the fault runs on the 8 cores. The model's fault ran its rows with `-j 2` (the command in its fault
  folder), so its three corners ran two at a time. Not mended: the share of cores a fault run gets is signoff's,
  and the fault's row, model_dnl, is the check that must catch it. The clean-clone run of f0baf95 (records only
  changed since) gave exit 0 in 3999 s: the same two failures under their pending rows, faults 3 of 3, the two
  drawn blocks' configurations SIGNOFF PASS, the same major-carry range (0.334-0.356 mV), 65 minutes of sign-off
  wall time and 362.1 CPU-minutes sampled (its rows 2608 s, its fault runs 1346 s).
- **CPU budget.** Budget a bench (or configuration) against the sampled CPU of the clean-clone run of 402673f
  (`.ci/run`, build/ci/cpu.txt, CPU-minutes of every process in the run's folders):

  | bench or configuration | runs | budget | 402673f |
  |---|---|---|---|
  | converter | 8 (three corners, five samples) | 80 | 116.5 |
  | fault runs | 3 (the model's at each corner, sampler, logic) | 15 | 43.0 |
  | model | 3 | 20 | 34.8 |
  | standby | 2 (tt, ff_hot) | 16 | 33.1 |
  | supply | 1 (tt) | 25 | 28.6 |
  | cmp_trim | 3 | 12 | 25.7 |
  | cmp_offset | 90 | 15 | 20.8 |
  | trim_ends | 6 | 12 | 18.6 |
  | cmp_wake | 3 | 3 | 13.9 |
  | trim_carry | 10 | 8 | 13.9 |
  | cmp_memory | 3 | 3 | 11.1 |
  | sampler | 3 | 2 | 7.9 |
  | controller flow, build and tests (build/flow and the project's root) | 1 | 4 | 20.2 |
  | sar_comparator.toml | 1 | 2 | 3.6 |
  | sar_trim.toml | 1 | 3 | 20.4 |
  | sum | | 220 | 412.3 |

  The budget follows the plan's split (P5): the converter's share is what is left for eight transients once the
  block benches are held to a few minutes of CPU a run. Nothing is within it yet. Two cuts were taken on this
  commit (the supply's 2 ns step ceiling, 29.6 against 42.7 CPU-minutes alone; the benches' own processes one
  after the other, which lowered the load and the converter's CPU a run), and two were tried and not taken (device
  bypass in the supply, which moved the comparator's share by 4 uA; a standby window earlier than two frames
  after the last frame, where the comparator's share is still decaying: 0.478 uA a quarter frame after the frame
  against 0.450 uA two frames after, scratch runs at tt). The converter's calibration (617 cycles of the extracted
  core with half its transistors in kit cells) and the gate-level controller in the supply and standby decks are
  most of what is left; the 30-minute wall also needs the supply to start first, which signoff's order of runs
  does not give.
- **Controller cells extracted (run of 560c578).** The clean-clone run of 560c578 took 92 minutes on 8 cores and
  505.8 CPU-minutes sampled (rows 4048 s, fault runs 1465 s): supply 54.4 CPU-minutes (one run of 58.3 minutes,
  time-out 100), standby 57.7 (two runs of 30 minutes, time-out 80, started after the locked rows' runs),
  converter 137.6, faults 42.7, model 40.3. The extracted cells roughly doubled the supply's and standby's runs;
  the table above is not yet re-based on this run.
- **Routed controller in the supply and standby decks (run of 9f15873).** The clean-clone run of 9f15873 took 162
  minutes on 8 cores and 724.3 CPU-minutes sampled (sign-off 155 minutes, fault runs 1334 s): supply 126.5
  CPU-minutes (one run, time-out 240), standby 148.7 (two runs, time-out 180), converter 204.8, model 42.1,
  faults 39.5. The routed netlist at a 1 ns ceiling more than doubled the supply's and standby's runs, and each
  of the three runs held about 5.4 GB, so about four such runs fit side by side in this machine's 23 GB.
  Mended in the next entry, whose table is re-based on this run and the next.
- **Supply and standby side by side, faults on short benches (run of 24f9bdc).** In the run of 9f15873 the
  supply deck (3.3 us) ran 126.5 minutes from the start and the standby deck, whose rows are the project's, started
  only after every run of the locked rows and ran 75 minutes a corner. A profile of the supply deck (0.6 us at tt,
  `rusage all`, alone): 46,549 equations for 3895 nodes (the kit's rbodymod = 1 puts three body nodes in every
  transistor), 948 accepted and 129 rejected steps, 4.2 Newton iterations a step, of 983 s: factor 490 s, load
  295 s, solve 114 s, reorder 52 s; about 5.4 GB a process, since every transistor instance copies the kit's
  model cards. KLU took the operating point through source stepping and ran past 24 minutes of the same 0.6 us,
  and was stopped. Now: the supply averages the second frame and stops at 2.3 us; the standby window opens two
  frames after the last frame's start, one after its end, and the deck stops at 2.56 us; both hold the step to
  2 ns; benches/supply.py runs both decks side by side as the supply bench, so both start first. Checks, scratch
  runs of the sign-off decks at tt, four side by side: second frame 146.586 uA at 1 ns and 146.573 uA at 2 ns,
  frames 14.0004 / 14 and 14.0003 / 14, ten strobes in each (75 against 82 CPU-minutes); standby at 1 ns 0.9612 uA
  one frame after the frame's end against 0.9560 uA two frames after, comparator 9.9 against 5.3 nA. In the CI run
  the standby deck at 2 ns read 0.9608 uA (clock driver 0.7148, controller 0.2325 uA, as at 1 ns), so no clock
  pulse passes the closed gate at 2 ns. The MSB-unit fault now fails dac_carry and model_units_dnl, runs of
  seconds, in place of model_dnl at three corners. The clean-clone run took 88 minutes on 8 cores and 429.4
  CPU-minutes sampled (lilsarcal.toml -j 7, 4912 s, its rows 4418 s and fault runs 493 s): the supply run 72.1
  minutes of wall and 125.4 CPU-minutes (cpu_s 7524 s, the supply deck about 68 and the standby deck about 57),
  converter 129.3 (19.8 minutes the longest run), model 34.9, faults 8.6.
- **CPU budget, re-based.** Runs and sampled CPU-minutes of the clean-clone runs of 9f15873 and 24f9bdc
  (`.ci/run`, build/ci/cpu.txt), with the step of 250 and the aim of 220 bench by bench:

  | bench or configuration | runs | 9f15873 | 24f9bdc | step (250) | aim (220) | lever left |
  |---|---|---|---|---|---|---|
  | supply (converting and standby decks) | 1 at tt, 2 decks | 126.5 + 148.7 (standby, 2 runs) | 125.4 | 125 | 110 | none found at the step the frames need: fewer transistors in the controller |
  | converter | 8 | 204.8 | 129.3 | 60 | 55 | load: 13-15 a run alone, 16-25 beside the supply decks |
  | model | 3 | 42.1 | 34.9 | 15 | 12 | its trim curve repeats cmp_trim's at each corner |
  | cmp_trim, sar_trim.toml's cmp_trim | 3 + 3 | 27.6 + 22.6 | 22.1 + 18.7 | 12 + 8 | 10 + 7 | ramps kept: trim_step 0.444 mV against 0.47 |
  | cmp_offset (lilsarcal, sar_comparator) | 90 + 30 | 21.8 + 4.1 | 17.5 + 4.0 | 6 | 5 | a search of fewer decisions (Q3's rules) |
  | trim_ends | 6 | 20.7 | 15.2 | 4 | 3 | the same |
  | cmp_wake, and its codes 0 and 63 to come (W3) | 3 | 15.3 | 13.4 | 4 + 2 | 3 + 2 | every code's comparators in one deck |
  | trim_carry | 10 | 14.9 | 12.3 | 3 | 3 | a search of fewer decisions |
  | cmp_memory | 3 | 10.2 | 9.7 | 2 | 2 | the same |
  | sampler | 3 | 10.6 | 7.4 | 2 | 2 | |
  | faults | 4 | 39.5 | 8.6 | 3 | 3 | the sampler fault on one corner's row |
  | dac_carry, model_units, cmp_noise | 3 + 1 + 1 | 0.1 | 0.6 | 1 | 1 | |
  | build, flow and tests (the project's root) | 1 | 13.9 | 9.6 | 3 | 2 | |
  | drawn DAC and sampler, their configurations | | | | 0 (planned 25-45) | 0 | a leaf's own row in its own configuration only |
  | sum | | 724.3 | 429.4 | 250 | 220 | |

  Within its line: only the short benches' (0.6 against 1). The supply bench (125.4 against 125) sets the wall
  time; the faults fell from 39.5 to 8.6 against 3 (the sampler fault runs the sampler bench at three corners); the
  converter is 69 over its line, its runs slowed by the supply decks beside them; the model and the ramp benches
  (cmp_offset, trim_ends, cmp_wake, trim_carry, cmp_memory: 107 CPU-minutes) need searches of fewer decisions,
  cmp_wake in one deck and no second trim curve in the model to reach their 36. The aim of 220 also needs the
  supply bench at 110, which no lever tried here gives.
- **Step ceilings of cmp_wake and cmp_memory (not taken).** Scratch copies of the decks on cc32018, extracted
  comparator and trim, `signoff sim` at tt on one core each. cmp_wake spends most of its 16 transients in the
  2 us with the bias off at the 0.5 ns ceiling (328 s of CPU a run). At a 5 ns ceiling the run took 76 s, but the
  thresholds at the decision moved from 0.210 / 0.209 mV (waking / steady comparator) to 0.709 / 0.638 mV and the
  shift from 0.001 to 0.071 mV: the steady comparator, whose bias never turns off, moved as much, so the error is
  the integration of the tracking preamplifier and the latch at long steps, not the wake-up. Holding 0.5 ns steps
  from 100 ns before BEN rises to the decision by the corners of a pacing source made ngspice cut its step after
  every corner; its first transient ran past five minutes and was stopped. cmp_memory at 0.5 ns instead of 0.2 ns
  took 165 s of CPU against 259 s, but its thresholds moved by up to 8 uV and the memory read 3.5 uV against
  7.5 uV, the trend over the previous input lost. Both decks keep their ceilings. With these, three attempts at
  the sign-off time stand recorded ("Sign-off time, attempt 1" to "attempt 3"); the row stays pending.

## Controller flow

- **Strobe latency traced through its enable register.** CKC is a clock generated on its port. Without
  -combinational, OpenSTA also traced CLK's rise through ckc_enable's register and the gate as the strobe's
  latency, and in the flow's two-corner session it set the fast corner's latency against slow data: the trim
  code's setup slack to the strobe read 0.23 ns in the flow's final report and 1.31 ns timed one corner at a
  time (first make ctrl-flow runs). Fix: -combinational on CKC, and the figures are timed one corner a session
  in OpenSTA (flow/flow_figures.py). The flow's own repair still sees the mixed latency: it reports setup misses
  (RSZ-0062, T[5] at -0.017 ns against its margin) that the per-corner timing does not show.
- **Delay cells as port buffers.** The flow's buffer_ports picked clkdlybuf4s15_1, and SMP and CKC kept it:
  0.7 ns and a 0.43 ns edge at the slow corner, on the strobe too (make ctrl-flow). Fix: BUFFER_PORTS_ARGS
  named buf_4; the flow now buffers no port (DONT_BUFFER_PORTS, for the supply: power-down entries below).
- **-delay_buffer_derate 0 kept the delay chain.** With it in CTS_ARGS the tree builder still inserted its 16
  clkbuf_4 for latency balancing (make ctrl-flow, scratch runs); -no_insertion_delay is the switch that stops it.
- **Two output ports on one net.** Without port buffers the flow wires SEL to CAL_BUSY's net (both are
  calibrating), and rtl/spice_ports.py refused two ports on one net. It now joins them with a 0 V source, as the
  metal does.
- **Strobe without clock uncertainty.** set_clock_uncertainty on all clocks came before CKC was created, so
  paths to the strobe carried none and the DAC word's setup slack read 1.155 ns instead of 0.955 ns (scratch
  OpenSTA run, slow corner). The uncertainty now follows both clocks.
- **Strobe enable not timed (open).** OpenSTA infers no gating check on the nor2b gate that forms CKC, refuses an
  output delay relative to the clock defined on CKC, and ends ckc_enable's path there, so check_setup lists CKC
  as unconstrained. The enable has from CLK's rise to its fall to settle (35.7 ns); its race against CLK's rise
  at the gate is argued in the RTL, not timed. In the routed netlist of 9f15873 the gate and ckc_enable's
  flip-flop hang on one leaf of the tree, so the enable moves a clock-to-output after the gate's clock input
  (0.21 ns at the fast corner, 0.73 ns at the slow one, scratch OpenSTA runs), and the supply bench counts ten
  strobes in a frame at tt.

## Controller power-down

- **The controller's clock ran in idle (P1).** All 106 flip-flops (91 dfrtp_1, 14 dfstp_1, 1 dfrtn_1) sat on the
  free-running 14 MHz CLK, about 13.8 uA at 0.13 uA a clock pin whatever EN did. Fix: the sequencer and the ten
  trim registers take CLK through the kit's clock gate (dlclkp_1), which closes once a frame has ended with EN low
  and nothing is pending, and opens combinationally on EN, TRIM_WE or a change of CAL; BIAS_EN is the frame
  register `active`. Count on the synthesised netlist (build/synth, scratch count of its cells' clock pins, commit
  613d7b0): 107 flip-flops on the gated clock (92 dfrtp_1, 14 dfstp_1, 1 dfrtn_1, the one more being the trim
  write's tail flag below), none on CLK; CLK's clock pins are the gate's CLK and the strobe's nor2b_1 input. At
  the 0.13 uA a clock pin of the tool notes the idle clock current falls from 13.8 uA to 2 x 0.13 = 0.26 uA, and
  converting stays 109 x 0.13 = 14.2 uA. The tt Liberty's internal power at the fastest slew puts more on each pin:
  dfrtp_1 40.5 fJ a cycle plus 1.8 fF (0.36 uA), dlclkp_1 26.3 fJ with its gate closed plus 4.2 fF (0.31 uA),
  nor2b_1 4.4 fF (0.06 uA): 0.37 uA idle, against 38 uA for 106 flip-flops clocked.
- **A gate that closes with CAL's edge unrecorded.** Waking on the level of CAL alone would keep the clock
  running while CAL stays high, and a gate that closed with cal_seen high after CAL fell would miss the next rising
  edge of CAL. The gate wakes on CAL differing from cal_seen, so one edge records each change of CAL, and CAL held
  high after a calibration leaves the clock stopped.
- **A trim write from idle reached T one cycle late or never.** T takes step 1's code at the edge after the one
  that writes it. With the gate closing as TRIM_WE fell, T kept the old code until the next frame started, unlike a
  running clock. A flag of the last cycle's TRIM_WE keeps the gate open one edge more (ctrl_bench: a copy without
  it fails "trim write from idle: T").
- **Clock tree of clkbuf_16 on CLK.** The flow's clock tree synthesis took clkbuf_16 as root and sink buffer and
  put three of them (root and two leaves) on CLK for its two sinks; they switch in idle, about 3 x 1.3 = 3.9 uA by
  the Liberty's internal power, which the synthesised netlist in the supply bench does not hold (make ctrl-flow).
  Fix: CTS_BUF_LIST of clkbuf_2 and clkbuf_4: three clkbuf_4 on CLK, about 1.0 uA, with 0 violations, setup
  slack 1.644 ns and hold slack 0.149 ns (make ctrl-flow; with clkbuf_16 1.507 / 0.157 ns, with clkbuf_8 1.550 /
  0.162 ns). Open: the three buffers on CLK still exceed the 1 uA standby budget on their own in the drawn
  controller; a CLK with one sink (the strobe's gate on the gated clock, where it behaves the same since the gate is
  open whenever ckc_enable is high) would leave CLK without a tree.
- **Trim registers clocked through every frame.** code[1..10]'s 60 flip-flops ran on gclk, yet load only at a
  calibration's start, its decisions or a trim write. Fix: a second dlclkp_1 on gclk, open on calibrating, start_cal
  or TRIM_WE; CKC from gclk. Clock pins (make synth, scratch count, commit 010e5e5): gclk 107 flip-flops to 47, the
  trim gate and the strobe; trim gate 60; CLK 2 to 1. Controller VDD, second conversion frame (ngspice -b, gate-level
  controller alone, scratch deck, tt, 14 MHz, tran 1n, bypass=1): 22.73 uA at a997652, 11.70 uA at 010e5e5. make
  ctrl-flow at 010e5e5: 0 violations, 1.514 / 0.157 ns; at a997652 CLK also fed 11 delay clkbuf_4 to the strobe.
- **Supply figures without the cells' junction areas.** The supply and standby decks took the controller's cells
  from the kit's SPICE netlists, which carry no drain or source areas and no wiring, and put no wire load between
  the cells: the controller read 11.66 uA of a 132.80 uA supply and 0.121 uA of a 0.405 uA standby at tt. Fix:
  every kit cell of the controller, and the output loads, simulated as its own layout extracted (signoff's
  `parasitics = "c"` in signoff/lilsarcal.toml), and 1.9 fF of wire on each net for every pin it drives, the
  routed controller's extracted wire capacitance over its sink count (6_final.spef of make ctrl-flow: 1.86 fF a
  sink on 741 signal nets, 1.92 fF on the clock trees; the kit's Liberty wire-load table gives 0.33 fF for one
  sink). Supply 147.82 uA (controller 26.84 uA), standby 0.615 uA (clock driver 0.374, controller 0.232 uA), tt,
  clean-clone sign-off run of 560c578, in which the supply took 58.3 minutes and each standby run 30. Open: the plan's 140 uA.
- **The gate-level controller's first frame a cycle short at a 2 ns step.** The supply deck of 560c578,
  rerun with its waveforms saved (tt), gave SMP at 3.53, 16.53, 30.53 and 44.53 clock periods and b1 at 6.53: the
  first frame after EN rises has three sampling cycles, and the later frames are regular, 14 cycles with DOUT 253
  each, so the averaged third frame is a whole conversion frame. The same deck with the kit's plain cells and no
  wire loads kept the RTL's timing (SMP at 3.52, 17.52, 31.52, 45.52; 132.80 uA). In a scratch deck of the
  controller alone (DEC toggling each cycle, kit plain cells, 2 ns ceiling) SMP of the second frame rose a cycle
  early: smp_track's D moved 1.35 ns after gclk's mid-rail crossing (gclk rises in 1.1 ns, one dlclkp_1 on 47
  flip-flops), in frames 1 and 2 alike within 5 ps, and was taken in frame 2, far outside any hold window of the
  cell; at a 0.2 ns ceiling the same deck kept the RTL's timing. The step ceiling, with the slower gclk edge that
  the extracted cells and wire loads give, is the likely cause. Fix: the routed controller, whose tree gives fast
  clock edges, at a 1 ns ceiling; the supply bench prints the frames' lengths and strobes, judged as rows
  (14.00 and 14.00 cycles, 10 strobes, run of 9f15873).
- **Clock gate pulses in idle with buf_2 extracted.** With the kit's buf_2 extracted too (the clock pin's
  driver, the 21 control buffers, bench drivers), the standby deck's gclk carried full pulses at irregular cycles
  with clock_on held at 0 V (standby 6.07 uA, controller 5.64 uA, tt, scratch run). The gate alone with the same
  driver and 190 fF of load did not pulse in 70 cycles. The standby deck's 5 ns step ceiling is the first suspect,
  as in the supply deck's short first frame. Fix: the standby deck on the routed controller at a 1 ns ceiling, buf_2
  extracted with the other kit cells: standby 0.956 uA (controller 0.232 uA), tt, clean-clone
  sign-off run of 9f15873.
- **Supply figures on a controller the chip does not carry.** The supply and standby benches took the project's own
  Yosys synthesis of sar_ctrl (one dlclkp_1 on 47 flip-flops, no tree, no port or repair buffers). The netlist
  that the flow routed had a chain of 16 clkbuf_4 balancing gclk's latency against the trim gate's tree, 13 of them
  ahead of the strobe's nor2b alone, 11 dummy clock loads, 53 buf_4 port buffers, and
  buf_4 on the binary cycle count's shared decode terms, which switch every cycle: 44.3 uA against about 25 uA for
  the controller alone (OpenSTA report_power with the SPEF and a gate-level run's activity, scratch runs). Fix: the
  benches simulate the routed netlist with the flow's extracted wire (`make ctrl`); the tree without latency
  balancing or dummy loads, no port buffers, a third clock gate for the 19 registers that move only at a frame's
  end, and a seven-bit Johnson cycle count: 23.6 uA by the same estimate. Supply 146.59 uA (controller
  24.69 uA), frames of 14.00 and 14.00 cycles, 10 strobes in the averaged frame, tt,
  clean-clone sign-off run of 9f15873.

## Real-number model

- **Simulators drew different noise.** Icarus took SMP's first change, from unknown to 0 at time zero, as the end
  of a sampling window and drew a kT/C sample that Verilator did not, so every later draw differed (first model
  runs). The model now samples only after SMP has been seen high.
- **One draw depended on the one before.** The comparator's last decision carried the memory term into the next
  draw's first decision. Each draw now starts from reset with the last decision cleared.
- **Transitions by bisection were too slow.** Bisecting each of the 1023 code edges through the controller cost
  10.6 s a draw in Icarus. The bench now walks the comparator's decision levels, about 520 conversions a draw,
  exact to 0.001 LSB; `make model-check` holds it against a bisection (within 0.012 LSB, 0.09 LSB at the MSB edge,
  which depends on the previous frame's last decision).
- **Icarus limits.** A case on strings, "\r", function output arguments, a queue inside an automatic task (a
  crash) and dist/before as names were each rewritten.
- **Which kit statistics for the MIM units.** The first runner read the mismatch term of the kit's older
  ngspice model files (2.8 %um on czero, 0.81 % for a 3.5 um unit), which gave the model a DNL of 0.83 LSB at tt
  with block-simulation parameters (model bench, tt). The benches simulate the kit's combined, continuous models,
  whose term is sw_mm_cmim = 0.47 %um (0.129 % for the unit); the converter's mismatch samples draw from those.
  The model now reads the same models, so its DAC mismatch is that of the transistor runs: DNL 0.435 LSB at tt
  (same parameters, 100 draws).
- **Model agreement two codes low.** The first agreement run in the converter bench placed each step's threshold
  at zero at its preloaded code, and the model read 1-2 codes below the transistors on the eight inputs (tt,
  model_diff_lsb 2, from the converter run's own figures). Calibration sets each threshold at the residue of its
  calibration pattern, VCAL plus its sampling error plus 512 units over Ctot / Cu less VREF, not at zero. The
  bench now places the thresholds there: model_diff_lsb 1 at tt, and 1 / 1 / 1 in the clean-clone run of 2380878.
- **DNL at ff_hot (mended in the comparator).** The sign-off run of 325f373 gave 0.69 / 0.39 / 0.83 LSB at tt / ss_cold / ff_hot
  (model bench, limit 0.7). The residual offset after calibration reaches 0.72 mV a step at ff_hot: the binary
  search leaves up to one trim step (0.47 mV mean at ff_hot) by its own quantisation, and a noisy trial near the
  threshold (0.131 mV rms) sends the search to the wrong half. DNL at a code edge is the difference of two steps'
  residuals (R2). The worst of 100 draws is a tail figure: with the same draws, the ff_hot parameters gave 0.48 LSB
  with the sampling-error table of the sampler before its well change and 0.81 LSB with a flat -1 mV table
  (scratch runs of the model), so the design sits at the limit rather than past it by one cause. On the same
  ff_hot parameters and draws, 0.7 times the noise (0.091 mV rms) gives 0.47 LSB, and a trim curve scaled to a
  0.40 mV mean step gives 0.70 LSB (scratch runs of the model): comparator noise is the stronger lever, and R2's
  0.12 mV budget is not enough for 0.7 LSB at the worst of 100 draws. The fix lies in less comparator noise at the
  hot corner (a larger preamplifier gain or load, at the cost of its recovery in the half cycle) or a smaller
  step there (the step's spread, R3, L3). The preamplifier now runs at twice the current (Comparator, preamplifier
  noise at the hot corner), and the model reads 0.44 LSB at ff_hot.
- **DNL at tt from 0.40 to 0.61 LSB (traced: the worst draw, not a design change).** The model bench at tt gave
  0.4027 LSB on commit 33d85f0 and 0.6148 LSB on ad0b931 (`signoff sim signoff/lilsarcal.toml model --corner tt`,
  one run on each commit, seed 1). Of the parameter files the two runs wrote, only the trim curve moved by more
  than a microvolt: the new flip read gives levels within 0.08 mV of the old (steps quantised to the ramp's 22 uV
  grid, mean step 0.363 against 0.368 mV); the systematic offsets moved 0.01 mV, memory 0.5 uV, noise 0.03 %.
  Swapping groups into the old file (scratch runs of `model/run_model.py measure`, 100 draws, seed 1): the new trim
  curve alone gives 0.6122 LSB, everything else new with the old curve 0.3966 LSB. The worst of 100 draws then moves
  with the seed as much as with the curve: seeds 1 / 2 / 3 give 0.403 / 0.596 / 0.374 LSB on the old parameters and
  0.615 / 0.616 / 0.365 LSB on the new. The largest residual after calibration is that of the MSB step (0.67 mV on
  the new curve at seed 1 against 0.48 mV on the old): the binary search leaves up to one trim step, 0.36 mV, and
  a noisy trial near the threshold a step more (see the entry above), so a shift of the levels by a fraction of a
  step decides which draw lands a residual near its worst. Cause: the 0.5 LSB stretch row sits inside the spread of
  the worst-of-100 figure; the old curve misses it at seed 2 as well. The lever is the one above: less comparator
  noise or a smaller step at the MSB, not the power-down or the clock gates. The stretch row stays listed.
- **A model row on the unit counts alone, first cut.** model_units runs the model once with the DAC's unit counts
  from the netlist and every other term ideal, so that a unit lost from a bit moves a model figure in seconds
  instead of the model bench's three corners. With the drawn trim's 0.4 mV steps its DNL read 0.3413 LSB at tt:
  with no offset, calibration leaves each step up to one trim step from its threshold, 0.34 LSB. The ideal trim is
  now 10 uV a code: 0.0171 LSB, the walk's resolution, and 0.5366 LSB with the MSB drawn with 511 units (`signoff
  sim signoff/lilsarcal.toml model_units --corner tt`, on the schematic and on a scratch copy with
  tests/faults/dac_msb_unit_missing.patch applied; dac_carry read 1.0008 Cu on the same copy).
