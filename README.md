# lilsarcal

lilsarcal is a 10-bit, 1 MS/s single-ended SAR ADC hard macro in SKY130 for on-chip test and monitor nodes. It
converts 0 to 1.2 V from a 500 ohm source against a 1.2 V reference (1 LSB = 1.17 mV), runs from 1.7 to 1.9 V
over -40 to 125 C, and draws at most 150 uA. Each of the ten bit decisions has its own 6-bit comparator trim
code. The codes are found at start-up by a calibration that samples a 0.6 V level and replays each step's own DAC
switching with zero nominal residue, and they are applied at that step of every conversion. This cancels the
comparator's offset and its change from step to step, which a single-ended design with a 1.2 V comparator common
mode would otherwise carry into every code. While EN is low the macro powers down by itself: the comparator's bias
is off and the controller's clock is gated, so it draws under 1 uA with CLK running (0.956 uA at tt) (datasheet, power-down).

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
| VCAL | analog in | 0.6 V level sampled during calibration, from a source of 500 ohm or less |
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
their C-only extraction; the sampler and the DAC stay schematic. In the supply and standby decks the controller
is the netlist that the stock OpenROAD flow routes (`make ctrl-flow`), each kit cell simulated as its own layout
extracted (junction areas and the cell's wiring) and each net loaded with the wire capacitance of the flow's own
extraction; the kit buffers around it and the benches' drivers are extracted likewise. Every figure below comes
from the clean-clone sign-off run of commit 24f9bdc (`.ci/run`: lilsarcal.toml SIGNOFF OPEN, every failure in
signoff/pending; sar_comparator.toml and sar_trim.toml SIGNOFF PASS), unless its row names another run; the
benches that this commit left alone read as in the run of 9f15873.
The model's figures are the worst of 100 seeded draws of the real-number model, fed by block simulations of the
extracted comparator and trim at the same corner. signoff/pending lists what is not met, with its figures: the trim
step and reach at -40 C and 125 C and at three of the four crossings, the centring of the calibration codes, the
plan's 140 uA supply budget, the sampler's rating after a full-scale step and the sign-off's time. The datasheet
(doc/datasheet.md) has the pins, timing, power-down and curves.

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
| supply current with EN low and CLK running, one frame after a frame that ended with EN low, VDD pin without the 10 uA into IBIAS and the reference current, VIN = 0.3 V, trim codes at 32, the clock pin's driver (a kit buf_2) included (uA) | 0.961 | | 5.67 | 1 at tt | extracted core, routed controller, 2 ns step; ff_hot from the standby deck run alone (`signoff sim`, scratch configuration) on 24f9bdc |
| DAC alone: largest carry error, abs(C_TRM - Cu) (Cu = C_DAC / 1024) | 0.0003, 0 | 0.0003, 0 | 0.0018, 0 | 0.1, 0.1 | schematic, dac_carry |
| model on the DAC's unit counts alone, every other term ideal but kT/C: DNL (LSB) | 0.0171 | | | 0.1 | model, model_units |
| controller bench failures, unknown outputs after reset | 0, 0 | | | 0 | RTL around the model in Icarus |
| controller flow: violations, setup / hold slack (ns) | 0, 1.134 / 0.120 | | | 0, at least 0 | stock OpenROAD flow |

A full-scale input step between samples takes the switch onto TOP above 1.95 V, and XMN8A, XMN9 and XMN10A exceed
1.95 V drain to source at 1.9 V, so both fail that rating (signoff/pending).
The model's DNL at tt reads 0.38 LSB in this run, 0.61 LSB in that of 5bb12d4 and 0.40 LSB in that of 33d85f0:
the worst of 100 draws moves with the block simulations' trim curve and with the seed (0.37-0.62 LSB over seeds
1-3 in scratch runs of the model; design notes, real-number model).

Run times: the clean-clone runs of 402673f, 5bb12d4, 928c368 and f0baf95 took 74, 81, 70 and 67 minutes on 8
cores and 412, 427, 373 and 362 CPU-minutes (CI's sampled CPU), that of 560c578, with the controller's cells
extracted in the supply and standby decks, 92 minutes and 506 CPU-minutes, and that of 9f15873, with the routed
controller in those decks at a 1 ns step, 162 minutes and 724 CPU-minutes, and that of 24f9bdc, with both decks
side by side from the start at a 2 ns step and the MSB-unit fault on two short rows, 88 minutes and 429 CPU-minutes,
against an aim of 30 minutes and 220 CPU-minutes (the next step 40 and 250); the design notes (run time) hold the budget table, bench by
bench. The crossings (slow and hot, fast at 1.7 V and hot, and the crossed passives) are run by `make crossings`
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

Put the controller through the stock OpenROAD flow (sky130hd, slow and fast corners, 5 % derate; `make all` runs
it afresh whenever its RTL or flow files change, and turns the routed netlist and its SPEF into the SPICE netlist
of the supply benches, build/ctrl/sar_ctrl.spice) and print its routing violations and worst setup and hold slack:

    make ctrl-flow

Run the supply bench at ff_hot, converting and in standby (reported figures, outside CI; two ngspice processes of
about an hour each):

    make supply-hot

After a whole sign-off run, redraw the datasheet's curves (doc/*.png) from its run folders, and the layout plots
from the drawn blocks:

    make doc-plots doc-layout

The datasheet is doc/datasheet.md.

## Sign-off

The project needs `signoff`, its sign-off command, on PATH. `.ci/run` builds everything from source, runs
`make test`, prints signoff/pending and runs `signoff run` on each configuration in signoff/. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.
