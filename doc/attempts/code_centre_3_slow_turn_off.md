# Calibration codes centred, attempt 3: a slow turn-off of the switch onto TOP

Record of one attempt at centring the calibration's nominal codes (row calibration_codes_centred); the record
"Calibration codes centred, attempt 2: half the switch onto TOP" precedes it.

- Cause taken: the sampled charge error, as in attempt 2. A switch whose gate falls slowly against its own Ron x C
  time constant returns its channel charge to the low-impedance side while it still conducts, so the pedestal on TOP
  falls with the gate's fall time.
- Change: MNB8, the device that pulls the bootstrapped gate to VSS in hold (through the cascode MNB7), 0.42 um wide
  and 4 um long (variant a) or 16 um long (variant b) instead of 8 um by 0.15 um; MSW as drawn, 10 um.
- Run: `signoff sim signoff/lilsarcal.toml sampler --corner tt` on scratch copies of commit ad0b931 with each
  variant (schematic), TOP, MID and the gate read from the bench's waveform file around SMP's fall.
- Result: the step on TOP at 0.6 V reads +15.80 mV (a) and +51.55 mV (b) against -0.80 mV; in (b) the bootstrap
  devices reach 2.19 V (limit 1.95). In (a) the gate takes about 14 ns to fall from 2.29 V to 0.5 V, where it took
  about 1 ns. The input switch opens with SMP, so MID floats within 1 ns of phi's fall and moves by 9-26 mV (the
  input switch's own charge; MID is tied to VREF about 13 ns later): TOP follows MID through the switch that is
  still on, so it samples MID's move, not VIN.
- Analysis: the input side would have to stay closed until the gate has fallen, and even then the charge that a slow
  turn-off sends back flows through the source's 500 ohm and the input switch (about 600 ohm), so it moves MID, and
  TOP with it, by Q x R / t_fall. Against the fast turn-off's Q / C_TOP the ratio is R x C_TOP / t_fall = 600 ohm x
  27.7 pF / t_fall, about 17 ns / t_fall: the gate would have to fall over much more than 17 ns, and the input side
  open after that, inside the 35 ns between SMP's fall and the MSB's switching.
- Outcome: not taken; no converter run. The sampling share can be halved (attempt 2) but not removed at the switch,
  and the Cp share needs the DAC and sampler drawn (D3).
