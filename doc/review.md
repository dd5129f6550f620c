# Review status

This table follows each finding of the plan's design review (R1-R8), of its second reading (S1, S2) and of the
review of the first landed circuit (L1-L6), whose cases, severities and fixes are kept in the design review record
of the documentation folder. "Extracted" and model figures come from the clean-clone sign-off run of commit 325f373
(`.ci/run`, every bench on the C-only extraction of the drawn comparator and trim array); "schematic" figures from
`signoff sim` runs with `--schematic` or from the sampler, DAC and controller, which stay schematic.

| id | status | figures | shown by |
|---|---|---|---|
| R1 | open: the converter meets the limit with margin, but Cp / (1024 Cu) is above 0.16 % at tt and ff_hot | Cp 45.6 / 45.9 / 45.4 fF, gain error 0.167 / 0.143 / 0.197 % (tt / ss_cold / ff_hot; budget 0.16 %), extracted comparator; largest error 1 / 1 / 1 LSB | converter bench, clean-clone sign-off run of 325f373 |
| R2 | open: model_dnl is missed at ff_hot | preamplifier estimate 0.130 mV rms, latch share 0.014 mV rms at ff_hot (row 0.47 mV, budget 0.12 mV); largest residual offset after calibration 0.65 / 0.61 / 0.72 mV, DNL 0.69 / 0.39 / 0.83 LSB (model, worst of 100 draws; limit 0.7) | cmp_noise and the model bench, clean-clone sign-off run of 325f373 |
| R3 | open: trim_step is missed at ff_hot with the drawn blocks, and the step spread and trim DNL budgets are missed | largest step 0.47 / 0.38 / 0.53 mV, reach 12.8 / 10.7 / 14.8 mV (extracted); mean step 0.343 to 0.470 mV across the corners (1.37, budget 1.27); at the crossings, extracted, 0.293 to 0.587 mV (2.0), largest step up to 0.66 mV and reach down to 9.22 mV | cmp_trim, clean-clone sign-off run of 325f373; `make crossing-blocks` (doc/crossings.md) |
| R4 | fixed | calibration with VIN at 0 V, then error of at most 1 LSB at tt and 2 LSB at ff_hot; leakage into TOP at most 0.061 nA at ff_hot (limit 3 nA) | converter bench (calibration with VIN at 0 V) and sampler bench, `signoff run` in CI |
| R5 | fixed | Ron at most 158 ohm over 0-1.2 V at ss_cold, 1.7 V (limit 350 ohm) | sampler bench at ss_cold, `signoff run` in CI |
| R6 | shown at the crossing | the TOP switch is an NMOS that stays off with TOP at VDD + 0.1 V (leakage 0.078 nA at ff, 1.7 V, 125 C; limit 3 nA); at ff, 1.7 V, 125 C the converter reads 1.15 V and 1.19 V 1 LSB high (limit 2), extracted comparator and trim | sampler bench and converter at that crossing, `make crossings` (doc/crossings.md) |
| R7 | open: the sign-off takes 48 minutes against 30 | clean-clone run of 2380878, exit 0, 55 min with other simulations sharing the cores (converter 38.8 min a run); clean-clone sign-off run of 325f373, 48 min in all: lilsarcal 47 min (converter 32.1 min a run, eight at once, budget 15; supply 15.1 min; model 7.5 min a corner; cmp_trim 3.7 min a run, now four ngspice parts side by side, budget 3; cmp_offset 1.7 min a run, 90 runs), sar_comparator 3.3 min and sar_trim 4.7 min beside it (budget 5 together). KLU cut a converter transient to 0.64 of its time (first 3 us of calibration, tt, three runs side by side) | CI log, which prints each bench's time |
| R8 | fixed | the model takes Ctot / Cu from the converter's MSB step and from its own block transient (1025.5-1026.0); model code less transistor code at most 1 / 1 / 1 LSB on the eight inputs (limit 1) | model_agree in the converter bench, clean-clone sign-off run of 325f373 |
| S1 | fixed | Ron peak-to-peak 20 / 44 / 15 ohm (limit 80 ohm); the model takes the sampling error at five inputs from its block transient at each corner | sampler bench (sampler_ron_spread) and the model bench, clean-clone sign-off run of 325f373 |
| S2 | fixed | largest major-carry step 0.39-0.41 mV over ten samples (limit 0.47 mV), extracted; the model draws each trim bit's mismatch from the kit's MIM statistics (0.22 % for a 2 x 2 um unit) | trim_carry and the model bench, clean-clone sign-off run of 325f373 |
| L1 | fixed | threshold spread over vprev -0.6 to +0.6 V: 0.005 / 0.145 / 0.054 mV extracted, 0.045 / 0.044 / 0.058 mV schematic (tt / ss_cold / ff_hot; row cmp_memory, 0.2 mV); 1.83 / 1.32 / 2.08 mV before the fix | cmp_memory, whole sign-off run and `signoff sim --schematic` |
| L2 | fixed | largest error 1 / 1 / 1 LSB extracted and schematic; each conversion prints its sampling error (at most 1.18 mV) and end residue; gain error 0.197 % at ff_hot against the 0.16 % budget (missed, R1) | converter bench, clean-clone sign-off run of 325f373 |
| L3 | open: trim_step missed at ff_hot once drawn | largest step 0.47 / 0.38 / 0.53 mV, reach 12.8 / 10.7 / 14.8 mV extracted; mean step 0.343 mV at ss_cold to 0.470 mV at ff_hot (spread 1.37, budget 1.27); trim DNL 11-15 % | cmp_trim, clean-clone sign-off run of 325f373; three attempts in the design notes |
| L4 | fixed | of 94.1 uA: comparator 74.3, controller 17.2, buffers 1.2, sampler 0.6, DAC drivers 0.5, trim 0.3 uA | supply bench, whole sign-off run |
| L5 | fixed | largest voltage across two terminals of a bootstrap device 1.919 / 1.907 / 1.917 V (limit 1.95): the switch onto TOP and MNB6 in isolated p-wells on the bottom plate, MNB7's well on gate_c, slower phase edges | sampler bench (sampler_soa), clean-clone sign-off run of 325f373 |
| L6 | fixed | one documentation folder, doc/ | the tree |
