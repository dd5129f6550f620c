# Calibration codes centred, attempt 2: half the switch onto TOP

Record of one attempt at centring the calibration's nominal codes (row calibration_codes_centred). Attempt 1, a
fixed latch offset, is in the design notes, section "Comparator" ("Calibration codes centred by a fixed offset").

- Cause taken: the sampled charge error. At tt the codes sit at 23-24, where the comparator's threshold lies between
  -2.61 and -2.26 mV (codes 24 and 25 of the trim curve that the model bench measured at tt on commit ad0b931), so
  each calibration decision sits about 2.3-2.6 mV below VREF: the sampling error near 0.6 V (-0.91 and -0.93 mV at
  the 522 and 679 mV inputs), the Cp shortfall of 512 units (0.6 V x 1.76 / 1025.76, -1.03 mV), and about -0.4 mV
  more at the decision (the wake frame's TOP less VREF before its MSB decision reads -2.93 mV at an input 0.5 LSB,
  0.59 mV, below the threshold). The largest part of the sampling error is the channel charge of MSW, the
  bootstrapped switch onto TOP, which lands almost whole on TOP as its gate falls: MID sits behind the input switch
  and the source's 500 ohm.
- Change: MSW 5 um wide instead of 10 um (two fingers), and its boost capacitor CB 11 x 11 um instead of 14 x 14 um,
  scaled with the gate load, in the sampler's schematic.
- Runs: `signoff sim signoff/lilsarcal.toml sampler --corner tt` and `--corner ss_cold`, and `signoff sim
  signoff/lilsarcal.toml converter --corner tt --samples 0 -j 2`, each on a scratch copy of commit ad0b931 with the
  change and on the commit itself (sampler schematic, comparator and trim extracted).
- Result, sampler at tt: charge step on TOP at 0.6 V -0.466 mV against -0.803 mV; largest Ron 228 ohm against 126
  ohm (236 ohm at ss_cold, limit 350); leakage 0.04 nA; bootstrap 1.906 V (limit 1.95).
- Result, converter at tt: calibration codes 25 / 26 (step 1 / steps 2-10) against 23 / 24; sampling error -0.36 to
  -0.50 mV against -0.76 to -1.03 mV over the eight inputs; Cp 43.84 fF against 46.83 fF (gain error 0.161 % against
  0.172 %); largest error 1 LSB in both (the 51 mV input now reads -1 and the two highest +1; before, the three
  highest +1); TOP less VREF before the wake frame's MSB decision -2.38 mV against -2.93 mV.
- Outcome: two codes of the eight needed at tt. Halving the switch again would take Ron past its 350 ohm (MSW's
  share, about 100 ohm at 10 um, scaled: about 430 ohm in all at tt), and the Cp share and the rest (about 1.4 mV
  together) stay. Not taken as a centring mend; the lower Cp and sampling error are noted for the sampler's drawing
  (plan section 9.2, D3), where the switch is redrawn.
