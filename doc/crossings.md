# Crossings

CI judges every row at three corners: tt, ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot
(ff, 1.9 V, 125 C, resistors and capacitors low). Before the corners count as closed, we run each block's short
benches once at the crossings that the specification's ranges allow, and then the converter. These runs are too
long for CI and are kept outside it.

## Crossings

| crossing | process | VDD (V) | temperature (C) | resistors and capacitors | how it is run |
|---|---|---|---|---|---|
| ss_hot | ss | 1.7 | 125 | high | corner ss_cold of signoff/lilsarcal.toml with `--at temp=125` |
| ff_1v7_hot | ff | 1.7 | 125 | low | corner ff_hot of signoff/lilsarcal.toml with `--at vdd=1.7` |
| ss_cold_passives_low | ss | 1.7 | -40 | low | its own corner in crossings/lilsarcal_crossings.toml |
| ff_hot_passives_high | ff | 1.9 | 125 | high | its own corner in crossings/lilsarcal_crossings.toml |

Slow and hot could run at 1.7 or 1.9 V; we take 1.7 V, the supply at which the slow devices have the least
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

Run: `make -j3 crossing-blocks CROSSING_BENCHES="cmp_offset cmp_trim cmp_noise cmp_memory trim_carry"` on commit
ecf25ee, with the comparator's memory fix and with the drawn comparator and trim array extracted (C only), as every
bench of signoff/lilsarcal.toml simulates them. The sampler bench was not in this run; its own run follows the
table. Rows that miss their limit are marked "missed".

| figure | ss_hot | ff_1v7_hot | ss_cold_passives_low | ff_hot_passives_high | limit |
|---|---|---|---|---|---|
| comparator offset sigma, 5 samples (mV) | 3.52 | 3.40 | 3.43 | not measured: sample 1's search found no flip | 2.5 (30 samples) |
| trim reach (mV) | 17.81 | 14.41 | 9.22 missed | 18.44 | at least 10 |
| largest trim step (mV) | 0.64 missed | 0.54 missed | 0.32 | 0.66 missed | 0.47 |
| smallest / mean trim step (mV) | 0.50 / 0.566 | 0.39 / 0.459 | 0.26 / 0.293 | 0.52 / 0.587 | |
| trim DNL (%) | 13.2 | 17.6 | 11.4 | 12.5 | 5 (budget) |
| largest major-carry trim step, 5 samples (mV) | 0.542-0.582, 5 missed | 0.430-0.450 | 0.300 | 0.557-0.597, 5 missed | 0.47 |
| comparator noise, preamplifier / latch (mV rms) | 0.135 / 0.013 | 0.130 / 0.014 | 0.100 / 0.008 | 0.131 / 0.013 | 0.47 (preamplifier) |
| comparator memory, threshold spread over VREF +- 0.6 V (mV) | 0.034 | 0.046 | 0.061 | 0.005 | 0.2 |

The sampler bench at the crossings, run after the others (`make -j2 crossing-blocks CROSSING_BENCHES=sampler`,
commit 2380878, the sampler with its switched wells; schematic):

| figure | ss_hot | ff_1v7_hot | ss_cold_passives_low | ff_hot_passives_high | limit |
|---|---|---|---|---|---|
| sampler Ron, largest (ohm) | 175.1 | 172.0 | 144.0 | 152.5 | 350 |
| sampler Ron, peak-to-peak (ohm) | 25.8 | 21.4 | 43.7 | 14.1 | 80 |
| leakage into TOP in hold (nA) | 0.105 | 0.078 | 0.183 | 0.034 | 3 |
| bootstrap, largest voltage across two terminals (V) | 1.914 | 1.913 | 1.906 | 1.917 | 1.95 |

The sampler meets every row at every crossing, its bootstrap rating included, which failed at every crossing
before the well change.

The memory fix holds at every crossing (0.005 to 0.061 mV against 0.2 mV).

The trim misses on both sides, more widely than before the layout: its mean step runs from 0.293 mV (slow, cold,
capacitors low) to 0.587 mV (fast, hot, capacitors high), a ratio of 2.0, against 1.52 on the schematic and the
plan's 1.27. The step rises with temperature and with the MIM capacitors high; the drawn latch nodes (wiring on
LP and LN) widened the spread. With a trim DNL of 11-18 %, no centring of the step meets both limits across these
crossings; the spread itself has to shrink (R3, L3). This stays listed as crossing_trim in signoff/pending.

The five-sample offset sigma reads 3.4-3.5 mV at the three crossings where all five samples ran. Five samples give
a wide estimate (the 30-sample sigma at the three corners is 2.39-2.48 mV, extracted), and these are the same five
seeds at each crossing, so the figure says more about those five draws than about the crossing. At
ff_hot_passives_high, sample 1's fine search found no flip in its window, so the bench gave no figure; the bench's
search window, not the comparator, is what failed there, and it is not mended here.

## Results of the converter

With the drawn blocks extracted, the memory fix and the sampler's well change, the converter was run again at ff,
1.7 V, 125 C only (`make build/crossings/ff_1v7_hot/converter.txt`, commit 2380878): trim codes 23 / 25 (step 1 /
steps 2-10), errors 0 0 0 0 0 1 1 1 LSB on the eight inputs and 1, 1 LSB at 1.15 V and 1.19 V (codes 982 and 1016),
largest error 1 LSB (limit 2), Ctot / Cu 1026.02 (gain error 0.197 %), largest sampling error 1.03 mV, model code
less transistor code at most 1 LSB. The R6 case now holds with a margin of 1 LSB. The other three crossings' converter
runs were not repeated with the present design; the table below is from the run before the memory fix and the
layouts.


All four converter runs were made (`make -j2 crossing-converters`, schematic, same design as the block runs,
10-15 minutes a run, two at once): calibration with VIN at 0 V, then the eight inputs, and at ff_1v7_hot the two
extra inputs. Errors are code less ideal code; sampling error is V(TOP) 21 ns after SMP falls less VIN; residue is
V(TOP) less V(VREF) 3 ns before the last decision.

| figure | ss_hot | ff_1v7_hot | ss_cold_passives_low | ff_hot_passives_high | limit |
|---|---|---|---|---|---|
| trim codes found, steps 1-10 | 26 25 25 26 26 27 27 27 27 27 | 24 23 23 24 24 24 24 24 24 24 | 22 21 21 22 23 23 23 23 23 23 | 26 25 25 25 26 26 26 26 26 26 | |
| errors of the eight inputs (LSB) | 0 0 0 0 0 0 1 1 | 0 0 0 0 1 1 1 2 | -1 0 0 0 0 1 1 1 | 0 0 1 1 1 1 1 1 | 2 |
| error at 1.15 V and 1.19 V (LSB) | | 2, 2 (codes 983, 1017) | | | 2 |
| largest error (LSB) | 1 | 2 | 1 | 1 | 2 |
| Cp on TOP (fF) and gain error (%) | 46.4, 0.145 | 45.6, 0.198 | 46.7, 0.203 | 45.6, 0.143 | 0.16 % (budget) |
| sampling error (mV) | -0.38 to -0.62 | -0.35 to -0.81 | -0.51 to -0.77 | -0.21 to -0.75 | |
| end residue (LSB) | -0.67 to -2.40 | -1.56 to -3.32 | -1.34 to -3.06 | -1.22 to -3.16 | |

convert_corners holds at every crossing, with no margin at ff, 1.7 V, 125 C. There the 1.15 V and 1.19 V inputs
read 2 LSB high, not low as a switch onto TOP conducting with TOP above VDD would make them (R6); the sampler
bench measures 0.058 nA of leakage into TOP with TOP up to VDD + 0.1 V at this crossing. Gain error accounts for about 0.9 LSB of it: calibration
at 0.6 V (D = 512) cancels the Cp shortfall of 512 units, and at 1.15 V (D about 43) the smaller shortfall reads
as (512 - 43) x 0.198 % = 0.93 LSB high. The sampling error at 1.15 V (-0.81 mV) is nearly the one that calibration
trimmed in at 0.6 V, so it cancels. What remains, about 0.5-1.5 LSB, is not traced further here.

The residues fall in two groups about 1.7 LSB apart: conversions that read right sit in the upper group, those one
LSB high in the lower, since the search then stops one trial further. Every residue is negative, because the
calibrated threshold sits below VREF by what calibration trims in at 0.6 V: the sampled VCAL's own error and the
Cp shortfall of 512 units.

In that earlier run model_agree was printed as not measured, since the real-number model was not built, so signoff
sim exited non-zero and the crossing-converters target failed on each run for that row alone.
