# lilsarcal

lilsarcal is a 10-bit, 1 MS/s single-ended SAR ADC hard macro in SKY130 for on-chip test and monitor nodes. It
converts 0 to 1.2 V from a 500 ohm source against a 1.2 V reference (1 LSB = 1.17 mV), runs from 1.7 to 1.9 V
over -40 to 125 C, and draws at most 150 uA. Each of the ten bit decisions has its own 6-bit comparator trim
code. The codes are found at start-up by a calibration that samples a 0.6 V level and replays each step's own DAC
switching with zero nominal residue, and they are applied at that step of every conversion. This cancels the
comparator's offset and its change from step to step, which a single-ended design with a 1.2 V comparator common
mode would otherwise carry into every code. While EN is low the macro powers down by itself: the comparator's bias
is off and the controller's clock is gated, so it draws well under 1 uA with CLK running (datasheet, power-down).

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
  | calibration, ten 6-bit trim registers,     BEN (bias enable) to sar_comparator
  | two kit clock gates (sequencer; trim registers)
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
their C-only extraction; the sampler, the DAC and the controller's cells stay schematic. The extracted and model
figures below come from the clean-clone sign-off run of commit 33d85f0 (`.ci/run`, exit 0: lilsarcal.toml,
sar_comparator.toml and sar_trim.toml each SIGNOFF PASS). The model's figures are the worst of 100 seeded draws of
the real-number model, fed by block simulations of the extracted comparator and trim at the same corner. The
schematic figures of the comparator come from `signoff sim ... --schematic` runs before its layout key was added
and before its preamplifier was changed. signoff/pending lists what is not met, with its figure: the trim at three
of the four crossings. The datasheet (doc/datasheet.md) has the same figures with the pins, timing and curves.

| figure | tt | ss_cold | ff_hot | limit | source, run |
|---|---|---|---|---|---|
| conversion error after calibration, eight inputs (LSB) | 1 | 1 | 1 | 2 | extracted, sign-off run of 33d85f0 |
| conversion error, five mismatch samples at tt (LSB) | 1 in each | | | 2 | extracted, same run |
| model code less transistor code, same eight inputs (LSB) | 1 | 1 | 1 | 1 | model against extracted, same run |
| conversion error after calibration, eight inputs (LSB) | 1 | 1 | 1 | 2 | schematic, converter `--schematic`, before the layouts |
| trim codes found, step 1 / steps 2-10 | 23 / 24 | 23 / 25 | 23 / 24 | | extracted, same run |
| Cp on TOP (fF) and gain error (%) | 47.9, 0.176 | 48.2, 0.151 | 47.5, 0.206 | budget 0.16 % | extracted, same run |
| DNL after calibration (LSB) | 0.40 | 0.37 | 0.46 | 0.7 | model, same run |
| INL after calibration, endpoint (LSB) | 0.50 | 0.35 | 0.48 | 1.0 | model, same run |
| SNDR, 1024-point sine near Nyquist (dB) | 59.93 | 60.01 | 59.03 | 54 | model, same run |
| Icarus and Verilator identical, draw by draw | yes | yes | yes | | model, same run |
| comparator offset sigma, 30 samples (mV) | 1.66 | 1.69 | 1.65 | 2.5 | extracted, same run |
| comparator memory, threshold spread over VREF +- 0.6 V (mV) | 0.012 | 0.010 | 0.090 | 0.2 | extracted, same run |
| comparator memory (mV) | 0.045 | 0.044 | 0.058 | 0.2 | schematic, cmp_memory `--schematic`, preamplifier at half the current |
| trim reach (mV) | 11.56 | 10.29 | 13.04 | at least 10 | extracted, same run |
| largest trim step (mV) | 0.40 | 0.37 | 0.46 | 0.47 | extracted, same run |
| largest trim step, drawn array with the comparator's schematic (mV) | 0.41 | 0.39 | 0.46 | 0.47 | sar_trim.toml, same run |
| largest major-carry trim step, 10 samples (mV) | 0.347-0.377 | | | 0.47 | extracted, same run |
| comparator noise, preamplifier / latch share (mV rms) | | | 0.100 / 0.014 | 0.47 | .noise estimate on the extracted comparator, same run |
| sampler Ron, largest / peak-to-peak (ohm) | 126 / 20 | 144 / 44 | 154 / 15 | 350 / 80 | schematic, same run |
| leakage into TOP in hold (nA) | 0.14 | 0.22 | 0.09 | 3 | schematic, same run |
| bootstrap device, largest voltage across two terminals (V) | 1.919 | 1.907 | 1.917 | 1.95 | schematic, same run |
| supply current, logic included (uA) | 134.3 | | | 150 | extracted core with the synthesised controller, same run |
| supply shares: comparator, controller, buffers, sampler, DAC drivers, trim (uA) | 114.3, 17.2, 1.2, 0.7, 0.5, 0.3 | | | | same run |
| reference current (uA) | 19.5 | | | reported | same run |
| controller bench failures, unknown outputs after reset | 0, 0 | | | 0 | RTL around the model in Icarus, same run |
| controller flow: violations, setup / hold slack (ns) | 0, 0.923 / 0.146 | | | 0, at least 0 | stock OpenROAD flow, same run |

Run times (8 cores, the two analog configurations beside lilsarcal.toml), run of 33d85f0: lilsarcal.toml 41.8
minutes, with the longest converter run 17.9 minutes (budget 15) and the supply run 12.8 minutes;
sar_comparator.toml 2.0 minutes; sar_trim.toml 4.2 minutes; 42.3 minutes for the whole of `.ci/run`. The
clean-clone run of 157ba30 (the same circuits and benches, with the CI log's bench times mended) printed the same
figures, exited 0 with every configuration at SIGNOFF PASS, and took 48.3 minutes: 338 minutes of CPU against 298
for the same work, the longest converter run 21.1 minutes and the supply 15.8 minutes. The clean-clone run of
5243085 (comments and docs changed only) printed the same figures and exited 0 with every configuration at SIGNOFF
PASS in 61.1 minutes, 429 minutes of CPU for the same work (converter 30.4 minutes a run, supply 19.0 minutes). The
30-minute aim is missed (see the review status, R7).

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
