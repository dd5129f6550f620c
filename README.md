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

## Results

RESULTS_TABLE

## Commands

Run the typical-corner converter (calibration, then eight conversions) and print its codes:

    make sim-tt

Build everything and run the project's own tests (this is what CI calls before sign-off):

    make test

## Sign-off

The project needs `signoff`, its sign-off command, on PATH. `.ci/run` builds everything from source, runs
`make test`, prints signoff/pending and runs `signoff run` on each configuration in signoff/. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.
