# Design notes

Each entry is a design failure met while building lilsarcal, with its cause and the fix. Figures come from the
schematic (ngspice on the kit's devices, estimated wire loads), through `signoff sim` at the corner named.

## Sampler

- **Input switch too narrow at ss_cold.** The Ron spread over 0-1.2 V was 74.5 ohm at ss_cold against the
  80 ohm line, with the input transmission gate peaking at 81 ohm near 0.9 V. We widened the VIN switches (low-Vt
  NMOS 40 to 60 um, low-Vt PMOS 160 to 240 um), and the spread is now 53.6 ohm (sampler bench, ss_cold).
- **Transmission gate on TOP.** A regular-Vt transmission gate onto TOP keeps the dead zone near 0.9-1.0 V at
  ss_cold, 1.7 V, and its PMOS conducts below threshold with TOP at VDD + 0.1 V during the MSB trial. The switch
  onto TOP is therefore one regular-Vt NMOS whose gate is bootstrapped to the middle node plus VDD in track.
  TOP still sees exactly one drain, the gate oxide never sees more than VDD, and the input select ahead of it
  stays a pair of transmission gates.
- **Ron read from a continuous track.** The first sampler bench tracked for about 10 us while ramping VIN. At
  ff_hot the bootstrap capacitor drooped over that time, which read as Ron rising with VIN (spread 77.6 ohm).
  The bench now samples each VIN step afresh, 150 ns of hold and 350 ns of track, as in a conversion.
- **A comparison in ngspice control code.** `let x = a > b` in a .control block is a redirection to a file, so
  the bench's end-of-run check always passed. It now uses `gt`.

## DAC

- **MSB switch too small at ss_cold.** A 48 um PMOS to VREF measured 369 ohm with only 1.2 V of source-gate
  voltage, and the MSB missed settling by 2.7 LSB (55 LSB when B1 clears as B2 sets). The switch is now 128 um
  (NMOS 24 um) with inv_8 drivers; the MSB settles to about 0.01 LSB in 35 ns at ss_cold (scratch transient).

## Converter bench

- **Source name clash.** The bench's pin source for CAL was named like the VCAL source and ngspice stopped with
  "device already exists". Pin sources now carry a prefix of their own.
- **Pins moving on the clock's rising edge.** The first timeline changed RST_N, CAL, EN and TRIM_WE exactly at
  rising CLK edges, a race in the cosimulated controller. Pins now move on falling edges.
- **Truncation tolerance under XSPICE.** ngspice lowers trtol to 1 wherever an A device is present; restoring 7
  halved the calibration transient's time but left about 0.3 mV of numerical jitter on TOP at the decisions
  (against 0.01 mV at trtol 1), comparable to the 0.385 mV trim step. The bench keeps trtol at 1.
