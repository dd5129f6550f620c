# Crossings

CI judges every row at three corners: tt, ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot
(ff, 1.9 V, 125 C, resistors and capacitors low). Before the corners count as closed, each block's short
benches run once at the crossings that the specification's ranges allow, and then the converter. These runs are too
long for CI and are kept outside it.

## Crossings

| crossing | process | VDD (V) | temperature (C) | resistors and capacitors | how it is run |
|---|---|---|---|---|---|
| ss_hot | ss | 1.7 | 125 | high | corner ss_cold of signoff/lilsarcal.toml with `--at temp=125` |
| ff_1v7_hot | ff | 1.7 | 125 | low | corner ff_hot of signoff/lilsarcal.toml with `--at vdd=1.7` |
| ss_cold_passives_low | ss | 1.7 | -40 | low | its own corner in crossings/lilsarcal_crossings.toml |
| ff_hot_passives_high | ff | 1.9 | 125 | high | its own corner in crossings/lilsarcal_crossings.toml |

Slow and hot could run at 1.7 or 1.9 V; 1.7 V is taken, the supply at which the slow devices have the least
headroom. The crossed passives need corners of their own, so crossings/lilsarcal_crossings.toml includes
signoff/lilsarcal.toml (its benches, decks, rows and cells, layouts included once they land) and adds only the two
corners. It sits outside signoff/, so CI does not run it.

`make -j2 crossings` runs every bench at every crossing, two runs at a time and one core a run: first the blocks
(`make crossing-blocks`: sampler, cmp_offset, cmp_trim, cmp_noise, cmp_memory, trim_carry), then the converter
(`make crossing-converters`). cmp_offset and trim_carry take five mismatch samples, so their figures are a spread
and not the sigma of 30 samples that CI takes. The supply bench is left out: it runs about 8 minutes, and its row
is judged at tt alone. Each run writes signoff sim's output with its exit status to
build/crossings/CROSSING/BENCH.txt, and its decks and logs to build/crossings/CROSSING/BENCH/. A run that misses
a row or gives no figures fails the target, after every run has been tried.

At ff, 1.7 V, 125 C the converter also converts 1.15 V and 1.19 V (R6: the MSB trial lifts TOP to about VIN + 0.6 V,
above VDD). The crossings target passes these inputs through the variable CONVERTER_EXTRA_INPUTS_V, which the
converter bench reads only when it is set; CI never sets it, so the CI converter run is unchanged.

## Results of the block benches

Run: `make -j4 crossings` on commit 9cff227 (the comparator with twice the preamplifier current and 16 um latch
capacitors), then `make -j4 crossing-blocks CROSSING_BENCHES="cmp_offset trim_carry cmp_trim"` on commit e9bd088,
whose comparator benches read each decision as OUTP before CKC falls; cmp_noise, cmp_memory and the sampler are
from the first run, whose decks e9bd088 left as they were. The drawn comparator and trim array are extracted
(C only), as every bench of signoff/lilsarcal.toml simulates them; the sampler is a schematic. Rows that miss
their limit are marked "missed".

| figure | ss_hot | ff_1v7_hot | ss_cold_passives_low | ff_hot_passives_high | limit |
|---|---|---|---|---|---|
| comparator offset sigma, 5 samples (mV) | 2.26 | 2.20 | 2.24 | 2.22 | 2.5 (30 samples) |
| trim reach (mV) | 15.47 | 12.89 | 9.15 missed | 15.70 | at least 10 |
| largest trim step (mV) | 0.54 missed | 0.46 | 0.32 | 0.56 missed | 0.47 |
| smallest / mean trim step (mV) | 0.44 / 0.491 | 0.35 / 0.411 | 0.25 / 0.291 | 0.46 / 0.499 | |
| trim DNL (%) | 10.4 | 14.8 | 14.1 | 12.2 | 5 (budget) |
| largest major-carry trim step, 5 samples (mV) | 0.467-0.487, 2 missed | 0.387-0.410 | 0.277-0.297 | 0.467-0.500, 4 missed | 0.47 |
| comparator noise, preamplifier / latch (mV rms) | 0.102 / 0.013 | 0.098 / 0.014 | 0.081 / 0.008 | 0.101 / 0.013 | 0.47 (preamplifier) |
| preamplifier gain | 4.23 | 4.43 | 4.41 | 4.46 | |
| comparator memory, threshold spread over VREF +- 0.6 V (mV) | 0.069 | 0.078 | 0.023 | 0.003 | 0.2 |
| sampler Ron, largest / peak-to-peak (ohm) | 175.1 / 25.8 | 172.0 / 21.4 | 144.0 / 43.7 | 152.5 / 14.1 | 350 / 80 |
| leakage into TOP in hold (nA) | 0.105 | 0.078 | 0.183 | 0.034 | 3 |
| bootstrap, largest voltage across two terminals (V) | 1.914 | 1.913 | 1.906 | 1.917 | 1.95 |

The sampler meets every row at every crossing, its bootstrap rating included. The memory fix holds at every
crossing (0.003 to 0.078 mV against 0.2 mV), and the offset sigma of five samples is 2.20-2.26 mV.

ff, 1.7 V, 125 C now meets both trim rows (0.46 mV, 12.89 mV), which it missed before the preamplifier change
(0.54 mV). The other three cases still miss: the mean step runs from 0.291 mV (slow, cold, capacitors low) to
0.499 mV (fast, hot, capacitors high), a ratio of 1.71 against 2.0 before and the plan's 1.27. The step rises with
temperature and with the MIM capacitors high. With a trim DNL of 10-15 %, no centring of the step meets both limits
across these crossings; the spread itself has to shrink (R3, L3). This stays listed as crossing_trim in
signoff/pending.

The earlier run of these benches, before the comparator's noise change and with the first-rise measure, found no
flip in one or two of the five offset samples at ff, 125 C with the capacitors high: a runt on OUTP while the latch
resolved was taken for the coarse flip (design notes, comparator). With decisions read before CKC falls all five
samples measure there.

After the comparator's power-down was added, cmp_trim was run again at the four crossings (`signoff sim`, -j 4,
extracted): largest step 0.532 / 0.922 / 0.320 / 0.542 mV, mean step 0.482 / 0.408 / 0.290 / 0.488 mV and reach
15.18 / 12.81 / 9.12 / 15.37 mV at ss_hot / ff_1v7_hot / ss_cold_passives_low / ff_hot_passives_high. The 0.922 mV
at ff_1v7_hot is one code (30) misread by the search; searched again it sits where its neighbours put it, and the
largest step there is 0.45 mV (design notes, comparator). The three other cases miss as before.

With the trim benches' flip read taken from the ramp where the latch takes it (commit ad0b931), cmp_trim and
trim_carry were run again at the four crossings: `make -j2 crossing-blocks CROSSING_BENCHES="cmp_trim trim_carry"`
on commit ad0b931, the comparator and trim array drawn and extracted (C only), trim_carry with five mismatch
samples. Rows that miss their limit are marked "missed".

| figure | ss_hot | ff_1v7_hot | ss_cold_passives_low | ff_hot_passives_high | limit |
|---|---|---|---|---|---|
| trim reach (mV) | 15.17 | 12.82 | 9.13 missed | 15.38 | at least 10 |
| largest trim step (mV) | 0.541 missed | 0.466 | 0.316 | 0.554 missed | 0.47 |
| smallest / mean trim step (mV) | 0.440 / 0.482 | 0.354 / 0.408 | 0.272 / 0.290 | 0.442 / 0.488 | |
| trim DNL (%) | 12.2 | 14.1 | 9.2 | 13.4 | 5 (budget) |
| largest major-carry trim step, 5 samples (mV) | 0.466-0.488, 2 missed | 0.400 | 0.277-0.312 | 0.466-0.488, 3 missed | 0.47 |

The mean step runs from 0.290 to 0.488 mV, 1.68x against the plan's 1.27x, as before the new read; ff, 1.7 V, 125 C
meets every trim row, and the other three crossings miss as before (signoff/pending, crossing_trim).

## Results of the converter

`make -j4 crossing-converters` on commit e9bd088, the four runs side by side, 16-18 minutes each: calibration with
VIN at 0 V, then the eight inputs, and at ff_1v7_hot the two extra inputs. Drawn comparator and trim array extracted.
Errors are code less ideal code; sampling error is V(TOP) 21 ns after SMP falls less VIN; residue is V(TOP) less
V(VREF) 3 ns before the last decision.

| figure | ss_hot | ff_1v7_hot | ss_cold_passives_low | ff_hot_passives_high | limit |
|---|---|---|---|---|---|
| trim codes found, step 1 / steps 2-10 | 26 / 27 | 24 / 24 | 20 / 21 | 26 / 27 | |
| errors of the eight inputs (LSB) | 0 0 0 0 0 0 1 1 | 0 0 0 0 0 1 1 1 | 0 0 0 0 0 1 1 1 | 0 0 0 0 0 0 1 1 | 2 |
| error at 1.15 V and 1.19 V (LSB) | | 1, 2 (codes 982, 1017) | | | 2 |
| largest error (LSB) | 1 | 2 | 1 | 1 | 2 |
| Cp on TOP (fF) and gain error (%) | 48.2, 0.150 | 47.5, 0.206 | 48.5, 0.211 | 47.6, 0.149 | 0.16 % (budget) |
| sampling error (mV) | -0.60 to -0.82 | -0.63 to -1.03 | -0.65 to -1.08 | -0.55 to -0.94 | |
| end residue (LSB) | -0.85 to -2.61 | -1.51 to -3.24 | -1.62 to -3.37 | -0.91 to -2.68 | |
| model code less transistor code (LSB) | 1 | 1 | 1 | 1 | 1 |

convert_corners and model_agree hold at every crossing. At ff, 1.7 V, 125 C the 1.19 V input reads 2 LSB high, at
the limit, where the run of commit 2380878 read 1 LSB. Gain error accounts for about 1 LSB of it: calibration at
0.6 V (D = 512) cancels the Cp shortfall of 512 units, and at 1.19 V (D about 8) the smaller shortfall reads as
(512 - 8) x 0.206 % = 1.04 LSB high. Cp rose by about 2 fF with the input pair's width (20 um against 10 um, the
gate-drain overlap doubled), and the gain error with it (0.198 to 0.206 %); Cp stays above its budget (R1). The
inputs at 1.15 V and 1.19 V do not read low, so the switch onto TOP stays off with TOP above VDD (R6).

Step 1's trim code now sits within one code of the others at every crossing (26 / 27, 24 / 24, 20 / 21, 26 / 27),
where step 1 sat 18 codes from the others at ss_cold with the preamplifier at half the current (sign-off run of
325f373): the faster preamplifier leaves less of the sampling phase in step 1's decision.

The residues fall in two groups about 1.7 LSB apart: conversions that read right sit in the upper group, those one
LSB high in the lower, since the search then stops one trial further. Every residue is negative, because the
calibrated threshold sits below VREF by what calibration trims in at 0.6 V: the sampled VCAL's own error and the
Cp shortfall of 512 units.

### After the power-down and the converter bench's changes

`make -j 4 crossing-converters` on commit a997652 (the comparator with its bias enable, the controller with one
clock gate, the converter bench driving the pins from their sources with device bypass, and the wake-up
frames before the eight inputs), the four runs side by side: 12.4 to 13.4 minutes of CPU each (cpu_s). Drawn
comparator and trim array extracted, sampler and DAC schematics.

| figure | ss_hot | ff_1v7_hot | ss_cold_passives_low | ff_hot_passives_high | limit |
|---|---|---|---|---|---|
| trim codes found, step 1 / steps 2-10 | 26 / 27 | 24 / 24 | 20 / 21 | 26 / 26-27 | |
| errors of the eight inputs (LSB) | 0 0 0 0 0 0 1 1 | 0 0 0 0 0 1 1 1 | 0 0 0 0 0 1 1 1 | 0 0 0 0 0 1 1 1 | 2 |
| error at 1.15 V and 1.19 V (LSB) | | 1, 2 (codes 982, 1017) | | | 2 |
| largest error (LSB) | 1 | 2 | 1 | 1 | 2 |
| Cp on TOP (fF) and gain error (%) | 48.67, 0.152 | 47.64, 0.207 | 48.98, 0.213 | 47.68, 0.149 | 0.16 % (budget) |
| largest sampling error (mV) | -0.83 | -1.03 | -1.08 | -0.93 | |
| end residue (LSB) | -0.86 to -2.62 | -1.51 to -3.24 | -1.65 to -3.39 | -1.10 to -2.91 | |
| model code less transistor code (LSB) | 1 | 1 | 1 | 1 | 1 |
| wake-up frame and a later frame at code 511.5, codes | 511, 511 | 511, 511 | 511, 511 | 511, 511 | equal |
| TOP - VREF before the MSB decision, wake-up / later frame (mV) | -2.535 / -2.500 | -3.104 / -3.079 | -3.274 / -3.234 | -2.572 / -2.545 | |

convert_corners, model_agree and wake_up hold at every crossing. The first frame after 2.07 us with EN low reads
the same code as a later frame of the same input, and its TOP before the MSB decision differs from the later
frame's by 25-40 uV. The 1.19 V input at
ff, 1.7 V, 125 C still reads 2 LSB high, at the limit, with the same gain-error share as before (D3). The
calibration codes sit where they did (20-27), outside 32 +- 4 (signoff/pending, calibration_codes_centred).
