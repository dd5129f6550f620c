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

The comparator and the trim array are drawn (layout/, Magic) and every bench of signoff/lilsarcal.toml simulates
their C-only extraction; the sampler, the DAC and the controller's cells stay schematic. The extracted figures
below come from one whole sign-off run of the drawn blocks (`signoff run signoff/lilsarcal.toml`, 49.5 minutes on
a loaded machine). The schematic figures come from `signoff sim ... --schematic` runs of the same comparator
before its layout key was added. The real-number model is not built yet, so the model's rows are not measured.
signoff/pending lists every row that is not met, with its figure.

| figure | tt | ss_cold | ff_hot | limit | source, run |
|---|---|---|---|---|---|
| conversion error after calibration, eight inputs (LSB) | 1 | 1 | 2 | 2 | extracted, whole sign-off run |
| conversion error, five mismatch samples at tt (LSB) | 1 in each | | | 2 | extracted, whole sign-off run |
| conversion error after calibration, eight inputs (LSB) | 1 | 1 | 1 | 2 | schematic, converter `--schematic` |
| trim codes found, steps 1-10 | 21 25 25 25 25 25 25 25 25 25 | 8 26 26 26 26 26 26 26 26 26 | 23 25 25 25 25 25 25 25 25 25 | | extracted, whole sign-off run |
| Cp on TOP (fF) and gain error (%) | 45.6, 0.167 | 45.7, 0.143 | 45.3, 0.197 | budget 0.16 % | extracted, whole sign-off run |
| largest sampling error / end residue (mV / LSB) | 0.80 / 2.95 | 0.59 / 2.43 | 0.97 / 3.18 | | extracted, whole sign-off run |
| comparator offset sigma, 30 samples (mV) | 2.44 | 2.48 | 2.39 | 2.5 | extracted, whole sign-off run |
| comparator memory, threshold spread over VREF +- 0.6 V (mV) | 0.005 | 0.145 | 0.054 | 0.2 | extracted, whole sign-off run |
| comparator memory (mV) | 0.045 | 0.044 | 0.058 | 0.2 | schematic, cmp_memory `--schematic` |
| trim reach (mV) | 12.83 | 10.68 | 14.79 | at least 10 | extracted, whole sign-off run |
| largest trim step (mV) | 0.46 | 0.39 | 0.53, missed | 0.47 | extracted, whole sign-off run |
| largest major-carry trim step, 10 samples (mV) | 0.410 | | | 0.47 | extracted, whole sign-off run |
| comparator noise, preamplifier / latch share (mV rms) | | | 0.130 / 0.014 | 0.47 | .noise estimate on the extracted comparator, whole sign-off run |
| sampler Ron, largest / peak-to-peak (ohm) | 140 / 31 | 158 / 54 | 172 / 32 | 350 / 80 | schematic, whole sign-off run |
| leakage into TOP in hold (nA) | 0.051 | 0.021 | 0.061 | 3 | schematic, whole sign-off run |
| bootstrap device, largest voltage across two terminals (V) | 2.94, missed | 2.87, missed | 2.98, missed | 1.95 | schematic, whole sign-off run |
| supply current, logic included (uA) | 94.1 | | | 150 | extracted core with the synthesised controller, whole sign-off run |
| supply shares: comparator, controller, buffers, sampler, DAC drivers, trim (uA) | 74.3, 17.2, 1.2, 0.6, 0.5, 0.3 | | | | same run |
| reference current (uA) | 19.5 | | | reported | same run |
| controller bench failures, unknown outputs after reset | 0, 0 | | | 0 | RTL in Icarus |

The crossings (slow and hot, fast at 1.7 V and hot, and the crossed passives) are run by `make crossings`
outside CI; their results, failures included, are in doc/crossings.md.

## Commands

Run the typical-corner converter (calibration, then eight conversions) and print its codes:

    make sim-tt

Build everything and run the project's own tests (this is what CI calls before sign-off):

    make test

Run the real-number model (Icarus and Verilator around the controller's RTL) on a parameter file, 100 seeded
draws, and print its DNL, INL and SNDR; the `model` bench of the sign-off makes its parameter file from block
simulations at each corner:

    make model
    python3 model/run_model.py measure tests/cases/model_params_typical.txt --draws 100 --seed 1 --out build/model/typical

Put the controller through the stock OpenROAD flow (sky130hd, slow and fast corners, 5 % derate) and print its
routing violations and worst setup and hold slack:

    make ctrl-flow

After a whole sign-off run, redraw the datasheet's curves (doc/*.png) from its run folders, and the layout plots
from the drawn blocks:

    make doc-plots doc-layout

The datasheet is doc/datasheet.md.

## Sign-off

The project needs `signoff`, its sign-off command, on PATH. `.ci/run` builds everything from source, runs
`make test`, prints signoff/pending and runs `signoff run` on each configuration in signoff/. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.
