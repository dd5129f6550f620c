# lilsarcal

lilsarcal is a 10-bit, 1 MS/s single-ended SAR ADC hard macro in SKY130 for on-chip test and monitor nodes. It
converts 0 to 1.2 V from a 500 ohm source against a 1.2 V reference (1 LSB = 1.17 mV), runs from 1.7 to 1.9 V
over -40 to 125 C, and draws at most 150 uA. Each of the ten bit decisions has its own 6-bit comparator trim
code. The codes are found at start-up by a calibration that samples a 0.6 V level and replays each step's own DAC
switching with zero nominal residue, and they are applied at that step of every conversion. This cancels the
comparator's offset and its change from step to step, which a single-ended design with a 1.2 V comparator common
mode would otherwise carry into every code.

## Block diagram

```
 VIN  --+                               VREF
 VCAL --+                                 |
        v                                 v
  +-------------+  TOP  +-------------+  +--------------------------+
  | sar_sampler |------>| sar_dac     |->| sar_comparator           |--> DEC
  | T-switch,   |       | 1023 Cu     |  | preamplifier, StrongARM, |
  | VIN / VCAL  |       | binary +    |  | SR latch; INN = VREF     |
  +-------------+       | 1 Cu term   |  +--------------------------+
        ^               +-------------+        |  LP / LN  ^ CKC
        | SMP SEL             ^ B1..B10 TRM    +-----------+
        |                     |                | sar_trim  | T0..T5
  +-----+---------------------+----------------+ 6-bit cap |
  | sar_ctrl: frame sequencer, SAR register,   +-----------+
  | calibration, ten 6-bit trim registers
  +--> DOUT[9:0] VALID CAL_BUSY TRIM_RDATA[5:0]   <-- CLK RST_N EN CAL TRIM_WE TRIM_ADDR TRIM_WDATA
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7-1.9 V supply and ground |
| VIN | analog in | input, 0 to 1.2 V |
| VCAL | analog in | 0.6 V level sampled during calibration |
| VREF | analog in | 1.2 V reference |
| IBIAS | analog in | 10 uA bias current into the macro |
| CLK | in | 14 MHz clock; a conversion takes 14 cycles |
| RST_N | in | asynchronous reset, active low; the trim codes reset to 32 |
| EN | in | converts continuously while high |
| CAL | in | a rising edge starts calibration (570 cycles) |
| DOUT[9:0], VALID | out | result, valid for one cycle at the start of the next frame |
| CAL_BUSY | out | high during calibration |
| TRIM_WE, TRIM_ADDR[3:0], TRIM_WDATA[5:0] | in | write trim register ADDR (0 is the MSB step), ignored during calibration |
| TRIM_RDATA[5:0] | out | trim register ADDR |

## Results

All figures below come from the schematic: ngspice on the kit's devices with estimated wire loads, in the
whole sign-off run that `.ci/run` makes (`signoff run signoff/lilsarcal.toml`). No block is drawn yet, and the
real-number model is not built yet, so the model's rows are not measured. signoff/pending lists every row that is
not met, with its figure.

| figure | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|
| conversion error after calibration, eight inputs (LSB) | 1 | 1 | 2 | 2 | schematic, converter bench |
| conversion error, five mismatch samples at tt (LSB) | 1 in each | | | 2 | schematic, converter bench |
| trim codes found, steps 1-10 | 24 23 24 24 23 25 25 25 25 25 | 23 22 23 24 25 25 26 26 26 26 | 24 23 23 23 23 24 24 24 24 24 | | schematic, converter bench |
| Cp on TOP (fF) and gain error (%) | 45.6, 0.167 | 45.8, 0.143 | 45.6, 0.198 | | schematic, converter bench (MSB step on TOP) |
| comparator offset sigma, 30 samples (mV) | 1.87 | 1.93 | 1.86 | 2.5 | schematic, cmp_offset |
| trim reach (mV) | 11.51 | 10.81 | 12.47 | at least 10 | schematic, cmp_trim |
| largest trim step (mV) | 0.41 | 0.39 | 0.45 | 0.47 | schematic, cmp_trim |
| largest major-carry trim step, 10 samples (mV) | 0.377 | | | 0.47 | schematic, trim_carry |
| comparator noise, preamplifier / latch share (mV rms) | | | 0.138 / 0.014 | 0.47 | .noise estimate on the schematic, cmp_noise |
| sampler Ron, largest / peak-to-peak (ohm) | 140 / 31 | 158 / 54 | 172 / 32 | 350 / 80 | schematic, sampler bench |
| leakage into TOP in hold (nA) | 0.051 | 0.021 | 0.061 | 3 | schematic, sampler bench |
| supply current, logic included (uA) | 88.5 | | | 150 | schematic with the synthesised controller, supply bench |
| reference current (uA) | 19.5 | | | reported | schematic, supply bench |
| controller bench failures, unknown outputs after reset | 0, 0 | | | 0 | RTL in Icarus |

## Commands

Run the typical-corner converter (calibration, then eight conversions) and print its codes:

    make sim-tt

Build everything and run the project's own tests (this is what CI calls before sign-off):

    make test

## Sign-off

The project needs `signoff`, its sign-off command, on PATH. `.ci/run` builds everything from source, runs
`make test`, prints signoff/pending and runs `signoff run` on each configuration in signoff/. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.
