# lilsarcal datasheet

10-bit, 1 MS/s, single-ended SAR ADC hard macro in SKY130 with per-step comparator offset calibration.

Every figure below names the run that made it and whether it comes from the real-number model, the schematic or the
extracted layout (the comparator and the trim array are drawn; the sampler and the DAC stay schematic, and the
controller is simulated as the flow routes it, its kit cells as their own layouts extracted and its nets with the
wire capacitance of the flow's extraction).
Rows that are not met stand in signoff/pending with their figures.

## Features

- 0 to 1.2 V single-ended input from a 500 ohm source, 1.2 V reference, 1 LSB = 1.17 mV
- 1 MS/s at a 14 MHz clock: 14 cycles a conversion, 4 of them sampling
- top-plate-sampled binary capacitive DAC of 1024 unit MIM capacitors (3.5 um x 3.5 um)
- preamplifier and StrongARM latch comparator, one input held at VREF
- a 6-bit capacitive trim on the latch, with one code for each of the ten bit decisions, found at start-up by an
  on-chip calibration of 570 cycles, readable and writable through a trim port
- 1.7 to 1.9 V supply, -40 to 125 C
- power-down while EN is low: the comparator's bias off and the controller's clock gated, with CLK running

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V supply and ground |
| VIN | analog in | input, 0 to 1.2 V, from a source of 500 ohm or less |
| VCAL | analog in | 0.6 V level, sampled during calibration, from a source of 500 ohm or less |
| VREF | analog in | 1.2 V reference, from a buffer of 20 ohm or less |
| IBIAS | analog in | 10 uA bias current into the macro |
| CLK | in | 14 MHz clock |
| RST_N | in | asynchronous reset, active low; the trim codes reset to 32 |
| EN | in | converts continuously while high |
| CAL | in | a rising edge starts calibration |
| DOUT[9:0] | out | result of the last conversion |
| VALID | out | high for one cycle when DOUT changes |
| CAL_BUSY | out | high during calibration |
| TRIM_WE, TRIM_ADDR[3:0], TRIM_WDATA[5:0] | in | writes trim register TRIM_ADDR (0 is the MSB step) at a rising CLK edge; ignored during calibration |
| TRIM_RDATA[5:0] | out | trim register TRIM_ADDR, read at any time |

## Operating conditions

| quantity | min | typical | max | unit |
|---|---|---|---|---|
| VDD | 1.7 | 1.8 | 1.9 | V |
| temperature | -40 | 27 | 125 | C |
| VREF | | 1.2 | | V |
| VCAL | | 0.6 | | V |
| IBIAS | | 10 | | uA |
| CLK | | 14 | | MHz |
| VIN | 0 | | 1.2 | V |

The corners of the sign-off are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and
ff_hot (ff, 1.9 V, 125 C, resistors and capacitors low).

## Timing

A conversion frame is 14 CLK cycles. SMP (sampling) is high for cycles 0 to 3 and falls on the falling CLK edge
of cycle 3; TOP then holds VIN. Bit cycles 1 to 10 are cycles 4 to 13: bit k of the DAC word is set on the rising
edge that starts bit cycle k, the comparator decides on CKC, the inverted clock, half a cycle later, and the
decision clears the bit again at the end of the cycle where TOP stands above VREF. DOUT = 1023 - D, and VALID is
high for one cycle at the start of the next frame. With EN held high, frames follow each other without a gap
(1 MS/s at 14 MHz).

## Calibration

A rising edge on CAL starts calibration at the end of the frame that is running (at once when the converter is
idle); CAL_BUSY is high until it ends.
For each of the ten bit steps k, the controller samples VCAL = 0.6 V and switches the DAC to a pattern whose
nominal residue is zero: bits 2 to 10 other than bit k, and TRM, are set from bit cycle 1, and bit k is set in
bit cycle k (for step 1, bit 1 alone), 512 units in all, so TOP arrives at VREF with bit k switching in bit cycle
k, as in step k of a conversion, and the comparator sees that step's reference and kickback transient. The
comparator then decides in bit cycle k against step k's trim code. Six such frames, one a trial bit from 5 down
to 0, binary-search the code: a decision that TOP is above the threshold keeps the trial bit. Step k's frame
lasts 4 + k cycles, so calibration takes 6 x (40 + 55) = 570 cycles (40.7 us at 14 MHz).

The ten codes stay in their registers until reset or the next calibration. They can be read through
TRIM_ADDR / TRIM_RDATA (for example to store them off the macro) and written back through TRIM_WE, TRIM_ADDR and
TRIM_WDATA to restore them without calibrating; writes during calibration are ignored. Reset sets every code to
32, the middle of the range.

## How the calibration suits a single-ended 1.8 V design

- **One comparator input sits at VREF.** The DAC's top plate TOP carries the input and the DAC steps, and the
  comparator compares it with VREF = 1.2 V itself, so no second array or common-mode feedback is needed. The
  price is that the comparator works at a 1.2 V common mode on a 1.8 V supply: its NMOS input pair and the
  loads above it share the 0.6 V between the common mode and VDD (0.5 V at the slow corner's 1.7 V), and its
  offset is not the small, symmetric offset of a differential design at mid-supply.
- **The offset moves from step to step.** Only TOP moves. In bit cycle k it steps by about VREF / 2^k as the DAC
  switches, half a cycle before the decision, and the preamplifier and the latch carry that step's transient and
  the kickback of the last decision into the comparison. Each step therefore has its own offset. In a
  conversion, step 1 follows the sampling phase and the other steps follow a decision one cycle before, so
  step 1's code can sit apart from the others (one to three codes in the sign-off run, listed under Results).
- **Each step is calibrated under its own conditions.** The calibration frame of step k reproduces step k's
  switching with a pattern of zero nominal residue on the same array, the same reference and the same clock, so
  the code it finds cancels the offset together with the step's transient. The ten codes are applied at their
  own steps in every conversion.
- **What calibration cannot remove.**
  - Gain: the top-plate parasitic capacitance Cp adds to the array's total, so a step of the DAC moves TOP by
    1024 / (Ctot / Cu) of its nominal size; calibration makes each threshold sit at the pattern's residue, but
    does not change the scale. Ctot / Cu is given under Results.
  - Memory: what remains of the comparator's memory of its previous decision changes the threshold with the
    previous input. The calibration replays one history a step, so any spread over histories stays in the codes.
    The comparator shorts its preamplifier outputs after each decision to hold this below 0.2 mV.
  - Noise: each of the six trial decisions is a single noisy decision, so a trial near the threshold can go the
    wrong way; the search then ends up to about a step away from the best code. With the binary search's own
    quantisation this leaves a residual offset of a few tenths of an LSB a step, which the model gives as DNL.
  - Sampling error: the sampler's charge injection and its lag against VIN vary with VIN; calibration removes only
    their value at VCAL. The model takes this error from DC inputs and omits its growth with the input's slope,
    which sets the SNDR near Nyquist at the slow cold corner.

## When to calibrate again

Calibrate after power-up (or restore stored codes through the trim port), and again when the die temperature has
moved far from the temperature of the last calibration. The trim step grows with temperature, so a code found at
one temperature sets a different threshold at another. The comparator threshold against the trim code at tt and
1.8 V, at three temperatures (`signoff sim signoff/lilsarcal.toml cmp_trim --corner tt --at temp=-40,27,125`,
commit 9cff227, extracted comparator and trim array, one run each):

| temperature (C) | mean trim step (mV) | threshold at code 20 (mV) | threshold at code 23 (mV) | threshold at code 24 (mV) | threshold at code 32 (mV) |
|---|---|---|---|---|---|
| -40 | 0.323 | -3.58 | -2.64 | -2.35 | 0.14 |
| 27 | 0.368 | -4.07 | -2.98 | -2.63 | 0.17 |
| 125 | 0.451 | -4.96 | -3.65 | -3.22 | 0.22 |

At tt the calibration found code 23 for step 1 and 24 for the other steps (converter bench, tt, sign-off run of
33d85f0). Calibrated at 27 C, a move to 125 C shifts every step's threshold by about -0.6 mV (-0.67 mV at code 23,
-0.59 mV at code 24): that common part is an offset of the whole transfer curve, about half an LSB, and leaves
DNL and INL as they were. Only the difference between steps moves code edges against each other, and it grows as
(code gap) x (change in step): the step grows by about 0.00078 mV a code for each
degree ((0.451 - 0.323) mV over 165 C), so with step 1 one code from the others, as at tt and ff_hot (three at ss_cold in the
sign-off run of 9f15873), a move of 100 C adds about 0.08 mV (0.07 LSB) between step 1 and the others. A comparator whose
mismatch offset puts its codes further from 32 sees the same change at every step, which again cancels between
steps. Taking 0.2 LSB (0.23 mV) of added DNL as the budget, a gap of one or two codes allows the whole temperature
range; calibrate again after about 300 C divided by the gap in codes, and read the codes back after calibrating
(TRIM_RDATA) to know the gap of a given part.

## Power-down

The macro powers down by itself when EN is low; there is no separate pin. A frame that starts with EN high runs
to its end. At the CLK edge that ends a frame with EN low, the controller drops its comparator bias enable if
nothing else is left to do: no calibration running or requested, VALID cleared, and the last trim write copied to
the comparator. From that edge:

- the comparator's preamplifier tail, its latch current source and its equaliser timer draw nothing; the 10 uA
  into IBIAS still enters the macro and flows to VSS through the comparator's bias resistor and a switch, so the
  chip's bias source sees the same load;
- the controller's sequencer and trim registers stop: their clock passes through a kit latch clock gate
  (sky130_fd_sc_hd__dlclkp_1) that closes, and only that gate still sees CLK. While converting, the trim
  registers stay stopped behind a second gate of the same kind, which opens only for a calibration or a trim
  write, and the frame registers and DOUT behind a third, which opens at the edge that ends a frame;
- DOUT holds the last result, VALID is low, the trim codes are kept, and TRIM_RDATA still reads them.

Waking needs no command either. EN high, a rising edge on CAL, or TRIM_WE opens the clock gate at once (its latch
is transparent while CLK is low), so the next CLK rise is counted. With EN, that edge starts a frame's sampling
and raises the bias enable; the comparator's first decision comes 4.5 cycles later (321 ns at 14 MHz), and that
first frame converts as a later one does. A trim write from idle lands in its register (a code
written to step 1 also reaches the comparator's trim inputs) before the gate closes again. The frame timing is the same as with EN held high: data from the first frame is
valid at the start of the second.

| figure | value | source |
|---|---|---|
| supply current with EN low and CLK running, tt, one frame after a frame that ended with EN low, VDD pin without the 10 uA into IBIAS, VIN = 0.3 V, trim codes at 32, the clock pin's driver (a kit buf_2) included (uA) | 0.961 | standby deck of the supply bench, tt, extracted comparator and trim, routed controller with its cells extracted, 2 ns step (clean-clone sign-off run of 24f9bdc) |
| of which the clock pin's driver, controller, comparator (uA) | 0.715, 0.233, 0.010 | same run |
| the same at ff_hot (uA) | 5.67 (sampler leakage 3.36, controller 1.08, clock pin's driver 0.98, comparator 0.19) | the same standby deck run alone at ff_hot (`signoff sim`, scratch configuration, on 24f9bdc); `make supply-hot` runs it with the supply deck |
| comparator alone, BEN low (nA) | 0.45 / 0.10 / 191 at tt / ss_cold / ff_hot | cmp_wake, extracted, same run |
| threshold shift of the comparator's first decision after 2 us off (mV) | 0.001 / 0.001 / 0.001 | cmp_wake, extracted, same run (one 1 uV step of its search) |
| first frame after 2.07 us with EN low and a later frame, input at code 511.5 | 511 and 511 at tt, ss_cold, ff_hot and in five mismatch samples | converter bench, extracted, same run; also at the four crossings (crossings record) |
| bias enable to first decision | 4.5 CLK cycles | controller RTL (ctrl_bench) |

The standby figure includes the driver of the clock pin on the macro's VDD, as the chip's clock tree will be. The
controller is simulated as the netlist that the flow routes (`make ctrl-flow`), its clock tree included, each kit
cell as its own layout extracted and each net with the wire capacitance of the flow's extraction. CLK's only sink
is the first clock gate, which has no tree buffer ahead of it, so no buffer of the tree switches in standby; the
tree's buffers on the gated clocks switch while converting, and the supply figures hold them.

## Results

Figures of the clean-clone sign-off run of commit 24f9bdc (`.ci/run`: `signoff run signoff/lilsarcal.toml`
SIGNOFF OPEN, every failure in signoff/pending; `signoff/sar_comparator.toml` and `signoff/sar_trim.toml` SIGNOFF
PASS), one run at each corner unless samples are named.
"Extracted": the transistor benches simulate the drawn comparator and trim array from their C-only extraction,
with the sampler and the DAC as schematics, and in the supply bench's two decks (converting and standby) the routed
controller with its kit cells as their own layouts extracted. "Model": the real-number model (Icarus
and Verilator, identical figures) fed by block simulations of the extracted comparator and trim at the same
corner, worst of 100 seeded draws of mismatch and noise, each calibrated with noisy decisions.

| figure | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|
| conversion error after calibration, eight inputs (LSB) | 1 | 1 | 1 | 2 | extracted |
| conversion error, five mismatch samples at tt (LSB) | 1 in each | | | 2 | extracted |
| model code less transistor code, same eight inputs (LSB) | 1 | 1 | 1 | 1 | model against extracted |
| first frame after 2.07 us with EN low less a later frame, code 511.5 (LSB) | 0 | 0 | 0 | 0 | extracted |
| trim codes found, step 1 / steps 2-10 | 23 / 24 | 22 / 25 | 23 / 24 | | extracted |
| Cp on TOP (fF) and gain error (%) | 48.15, 0.177 | 48.33, 0.151 | 48.12, 0.209 | budget 0.16 % | extracted |
| DNL after calibration (LSB) | 0.38 | 0.37 | 0.45 | 0.7 | model |
| INL after calibration, endpoint (LSB) | 0.43 | 0.35 | 0.48 | 1.0 | model |
| SNDR, 1024-point sine at -0.5 dBFS near Nyquist (dB), an upper bound: the model leaves out the sampler's tracking error, most of all at ss_cold | 59.87 | 60.04 | 59.03 | 54 | model |
| Icarus and Verilator identical, draw by draw | yes | yes | yes | | model |
| comparator offset sigma, 30 samples (mV) | 1.58 | 1.64 | 1.57 | 2.5 | extracted |
| comparator memory, threshold spread over VREF +- 0.6 V (mV) | 0.0055 | 0.064 | 0.0895 | 0.2 | extracted |
| trim reach (mV) | 11.43 | 10.22 | 12.93 | at least 10 | extracted |
| largest / mean trim step (mV) | 0.400 / 0.363 | 0.356 / 0.326 | 0.444 / 0.412 | 0.47 | extracted |
| largest trim step at -40 C / 125 C (mV) | 0.356 / 0.510 | 0.356 / 0.528 | 0.334 / 0.466 | 0.47 (missed at 125 C) | extracted, trim_ends |
| trim reach at -40 C / 125 C (mV) | 10.10 / 14.03 | 10.23 / 15.20 | 9.25 / 12.93 | 10 (missed at ff_hot, -40 C) | extracted, trim_ends |
| largest major-carry trim step, 10 samples at tt (mV) | 0.334-0.356 | | | 0.47 | extracted |
| comparator noise, preamplifier (mV rms) | | | 0.100 | 0.47 | .noise estimate, extracted |
| sampler Ron, largest / peak-to-peak (ohm) | 126 / 20 | 143 / 43 | 155 / 16 | 350 / 80 | schematic |
| leakage into TOP in hold (nA) | 0.10 | 0.09 | 0.17 | 3 | schematic |
| bootstrap device, largest voltage across two terminals, input moving 100 mV between samples (V) | 1.908 | 1.907 | 1.920 | 1.95 | schematic |
| supply current converting, VDD pin without the 10 uA into IBIAS and the reference current, VIN = 0.3 V, trim codes at 32, second frame after EN rises (uA) | 146.57 | | | 150 (plan 140, missed) | extracted core, routed controller, 2 ns step |
| shares: comparator, controller, buffers, DAC drivers, sampler, clock driver (uA) | 118.11, 24.63, 1.35, 1.00, 0.76, 0.72 | | | | same run |
| reference current, VIN = 0.3 V, trim codes at 32; changes with the input code (uA) | 19.40 | | | reported | same run |
| supply bench, routed controller: first and second frame, CKC rises in the averaged frame (cycles, edges) | 14.00, 14.00; 10 | | | 14, 14; 10 (the RTL's) | same run |
| supply current with EN low and CLK running, one frame after a frame that ended with EN low, VDD pin without the 10 uA into IBIAS and the reference current, VIN = 0.3 V, trim codes at 32, the clock pin's driver (a kit buf_2) included (uA) | 0.961 | | 5.67 | 1 at tt | extracted core, routed controller, 2 ns step; ff_hot from the standby deck run alone on 24f9bdc |
| DAC alone: largest carry error, abs(C_TRM - Cu) (Cu = C_DAC / 1024) | 0.0003, 0 | 0.0003, 0 | 0.0018, 0 | 0.1, 0.1 | schematic, dac_carry |
| model on the DAC's unit counts alone, every other term ideal but kT/C: DNL (LSB) | 0.0171 | | | 0.1 | model, model_units |
| controller bench failures, unknown outputs after reset | 0, 0 | | | 0 | RTL around the model in Icarus |
| controller flow: violations, setup / hold slack (ns) | 0, 1.134 / 0.120 | | | 0, at least 0 | stock OpenROAD flow |

A full-scale input step between samples takes the switch onto TOP above 1.95 V, and XMN8A, XMN9 and XMN10A exceed
1.95 V drain to source at 1.9 V, so both fail that rating (signoff/pending).

The row "model against transistors" (model_agree) compares the transistor codes with a model built from the
converter bench's own transient at the same corner: Ctot / Cu and Cu from its first conversion, each
conversion's sampling error, and each step's threshold placed at the residue of the calibration pattern that the
transistor calibration settled on, with a straight-line trim and no noise, memory or mismatch. It tests the
model's SAR arithmetic, DAC weights and sampling against the transistors. It does not test the parameters from
which the model bench computes DNL, INL and SNDR (the trim curve, memory, noise and offsets of the block
simulations), which come from other runs at the same corner.

Every row of the specification is met at the three corners. The project's trim rows at -40 C and 125 C are not,
and stand in signoff/pending with their figures and the three recorded attempts behind them. At the crossings of
supply, temperature and the passives, the largest trim step and the reach still miss at three of the four
(signoff/pending, crossing_trim); the crossings record of this folder has every result.

## Curves

Made by `make doc-plots` (doc/plots.py) from the run folders of the clean-clone sign-off run of 9f15873, and by
`make doc-layout` (layout/plot.py) from the drawn blocks.

![DNL and INL](model_dnl_inl.png)

DNL and INL of the draw with the largest |DNL| over the three corners (model, ff_hot, draw 12 of 100).

![Spectrum](model_spectrum.png)

Spectrum of the same draw's 1024-point coherent sine near Nyquist (model).

![Trim curve](trim_curve.png)

Comparator threshold against the trim code, and the step between adjacent codes, at the three corners (cmp_trim,
extracted). The dashed line is the 0.47 mV limit on the step.

![Comparator memory](cmp_memory.png)

Comparator threshold after a previous decision at VREF + vprev, the input stepping as the DAC switches, at the
three corners (cmp_memory, extracted); the grey band is +-0.2 mV.

![Comparator layout](sar_comparator.png)

![Trim array layout](sar_trim.png)

The drawn comparator (11313 um2) and trim array (2763 um2), both with zero DRC errors and an LVS match
(`signoff run signoff/sar_comparator.toml`, `signoff run signoff/sar_trim.toml`).
