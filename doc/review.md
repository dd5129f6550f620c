# Review status

This table follows each finding of the plan's design review (R1-R8), of its second reading (S1, S2), of the
review of the first landed circuit (L1-L6), of the review of the drawn core (D1-D8) and of the reading of the
plan's next two stages (P1-P6), of the review of the supply figures and the documents (J1-J3), and of the review of
the power-down and the sign-off's structure (W1-W6, Q1-Q5), whose cases, severities and fixes are kept in the design review record of the
documentation folder. The D, P, J, W and Q rows name their own runs. "Extracted" and model figures come from the clean-clone sign-off run of commit 33d85f0
(`.ci/run`, every bench on the C-only extraction of the drawn comparator and trim array); "schematic" figures from
`signoff sim` runs with `--schematic` or from the sampler, DAC and controller, which stay schematic.

| id | status | figures | shown by |
|---|---|---|---|
| R1 | open: the converter meets the limit with margin, but Cp / (1024 Cu) is above 0.16 % at tt and ff_hot | Cp 47.9 / 48.2 / 47.5 fF, gain error 0.176 / 0.151 / 0.206 % (tt / ss_cold / ff_hot; budget 0.16 %), extracted comparator; largest error 1 / 1 / 1 LSB; the wider input pair added about 2 fF | converter bench, clean-clone sign-off run of 33d85f0 |
| R2 | fixed | preamplifier estimate 0.100 mV rms, latch share 0.014 mV rms at ff_hot (row 0.47 mV, budget 0.12 mV), after the preamplifier went to twice the current (0.130 mV before); largest residual offset after calibration 0.57 / 0.58 / 0.79 mV, DNL 0.40 / 0.37 / 0.46 LSB (model, worst of 100 draws; limit 0.7) | cmp_noise and the model bench, clean-clone sign-off run of 33d85f0 |
| R3 | open: trim_step and trim_cover are met at the three corners, with the step spread within its budget there; the trim DNL budget and the crossings are missed | largest step 0.40 / 0.37 / 0.46 mV, reach 11.56 / 10.29 / 13.04 mV (extracted); mean step 0.330 to 0.416 mV across the corners (1.26, budget 1.27); trim DNL 11-13 % (budget 5 %); at the crossings, extracted, mean step 0.291 to 0.499 mV (1.71), largest step up to 0.56 mV and reach down to 9.15 mV | cmp_trim, clean-clone sign-off run of 33d85f0; `make crossings` (doc/crossings.md) |
| R4 | fixed | calibration with VIN at 0 V, then error of at most 1 / 1 / 1 LSB (tt / ss_cold / ff_hot); leakage into TOP at most 0.14 / 0.22 / 0.09 nA (limit 3 nA) | converter bench (calibration with VIN at 0 V) and sampler bench, clean-clone sign-off run of 33d85f0 |
| R5 | fixed | Ron at most 126 / 144 / 154 ohm over 0-1.2 V (tt / ss_cold / ff_hot; limit 350 ohm) | sampler bench, clean-clone sign-off run of 33d85f0 |
| R6 | shown at the crossing | the TOP switch is an NMOS that stays off with TOP at VDD + 0.1 V (leakage 0.078 nA at ff, 1.7 V, 125 C; limit 3 nA); at ff, 1.7 V, 125 C the converter reads 1.15 V 1 LSB and 1.19 V 2 LSB high (limit 2), high and not low, about 1 LSB of it gain error from Cp (R1), extracted comparator and trim | sampler bench and converter at that crossing, `make crossings` on e9bd088 (doc/crossings.md) |
| R7 | open: the sign-off takes 42-81 minutes against 30 | clean-clone run of 928c368, exit 0, 70 minutes and 373 CPU-minutes; clean-clone run of 402673f, with the power-down's supply and standby benches and trim_ends added: 74 minutes and 412 CPU-minutes (D4, P5); clean-clone run of 5243085, exit 0, 61.1 min and 429 CPU-minutes for the same work (converter 30.4 min a run, supply 19.0 min); clean-clone run of 157ba30, exit 0, 48.3 min and 338 CPU-minutes for the same work (converter 21.1 min a run, supply 15.8 min); clean-clone run of 33d85f0, exit 0, 42.3 min in all: lilsarcal 41.8 min (converter 15.4-17.9 min a run, eight at once, budget 15; supply 12.8 min; model 6.4 min a corner; cmp_trim 3.5 min a run, budget 3; cmp_offset 1.0 min a run, 90 runs, now 44 decisions a run instead of 80), sar_comparator 2.0 min and sar_trim 4.2 min beside it (budget 5 together); 298 minutes of CPU, 37 minutes on 8 cores even if every core were busy throughout; earlier converter times (32.1, 38.8 min) included the time from the controller model's build to the run's start, which the CI log's bench times read through a link (mended) | CI log, which prints each bench's time |
| R8 | fixed | the model takes Ctot / Cu from the converter's MSB step and from its own block transient (1025.5-1026.1); model code less transistor code at most 1 / 1 / 1 LSB on the eight inputs (limit 1) | model_agree in the converter bench, clean-clone sign-off run of 33d85f0 |
| S1 | fixed | Ron peak-to-peak 20 / 44 / 15 ohm (limit 80 ohm); the model takes the sampling error at five inputs from its block transient at each corner | sampler bench (sampler_ron_spread) and the model bench, clean-clone sign-off run of 33d85f0 |
| S2 | fixed | largest major-carry step 0.347-0.377 mV over ten samples (limit 0.47 mV), extracted; the model draws each trim bit's mismatch from the kit's MIM statistics (0.22 % for a 2 x 2 um unit) | trim_carry and the model bench, clean-clone sign-off run of 33d85f0 |
| L1 | fixed | threshold spread over vprev -0.6 to +0.6 V: 0.012 / 0.010 / 0.090 mV extracted (tt / ss_cold / ff_hot; row cmp_memory, 0.2 mV), 0.003-0.078 mV at the crossings; 1.83 / 1.32 / 2.08 mV before the fix | cmp_memory, clean-clone sign-off run of 33d85f0 and `make crossings` |
| L2 | fixed | largest error 1 / 1 / 1 LSB extracted; each conversion prints its sampling error (at most 1.18 mV) and end residue; gain error 0.206 % at ff_hot against the 0.16 % budget (missed, R1) | converter bench, clean-clone sign-off run of 33d85f0 |
| L3 | fixed at the three corners, open at the crossings | largest step 0.40 / 0.37 / 0.46 mV, reach 11.56 / 10.29 / 13.04 mV extracted; mean step 0.330 mV at ss_cold to 0.416 mV at ff_hot (spread 1.26, budget 1.27); trim DNL 11-13 %; met after the preamplifier change and 16 um latch capacitors (five attempts in the design notes); the crossings miss (R3) | cmp_trim, clean-clone sign-off run of 33d85f0 |
| L4 | fixed | clean-clone run of 560c578, the controller's cells extracted: of 147.82 uA over the third frame, comparator 117.97, controller 26.84, buffers 1.24, DAC drivers 0.64, sampler 0.75, clock driver 0.37 uA; earlier, of 134.3 uA over the first frame: comparator 114.3, controller 17.2, buffers 1.2, sampler 0.7, DAC drivers 0.5, trim 0.3 uA; the comparator's preamplifier runs at twice the current for noise (R2) | supply bench, clean-clone sign-off run of 560c578 |
| L5 | fixed | largest voltage across two terminals of a bootstrap device 1.919 / 1.907 / 1.917 V (limit 1.95): the switch onto TOP and MNB6 in isolated p-wells on the bottom plate, MNB7's well on gate_c, slower phase edges | sampler bench (sampler_soa), clean-clone sign-off run of 33d85f0 |
| L6 | fixed | one documentation folder, doc/ | the tree |
| D1 | open, out of reach as drawn: three bias variants recorded; the step follows absolute temperature through the latch pair's I/gm | largest step at 125 C 0.488 / 0.541 / 0.466 mV at tt / ss_cold / ff_hot (limit 0.47), reach at -40 C 10.07 / 10.23 / 9.24 mV (limit 10) (trim_ends, extracted); at the crossings largest step 0.541 / 0.466 / 0.316 / 0.554 mV, reach 15.17 / 12.82 / 9.13 / 15.38 mV and major-carry step up to 0.488 / 0.400 / 0.312 / 0.488 mV (ss_hot / ff_1v7_hot / ss_cold_passives_low / ff_hot_passives_high), mean step 0.290 to 0.488 mV (1.68x, budget 1.27); I/gm 47.6 mV at 233 K against 69.0 mV at 398 K; variants 1.71x, 1.61-2.17x, 1.40x | trim_ends in the clean-clone sign-off run of 402673f; `make -j2 crossing-blocks CROSSING_BENCHES="cmp_trim trim_carry"` on commit ad0b931 (crossings record) |
| D2 | fixed | standby 0.615 uA at tt with CLK running, the controller's cells extracted (clock driver 0.374, controller 0.232, comparator 0.005 uA; limit 1; run of 560c578), 5.08 uA at ff_hot (sampler 3.36 uA); comparator with BEN low 0.45 / 0.10 / 190 nA; threshold shift of the first decision after 2 us off at most 1 uV; wake-up frame and a later frame read the same code at tt, ss_cold and ff_hot and in the five samples and at the four crossings (511 / 511) | standby, cmp_wake and the converter's wake-up frames (wake_up) in the clean-clone sign-off run of 402673f; `make crossing-converters` on a997652 (doc/crossings.md) |
| D3 | next issue (the DAC and sampler drawn) | Cp 47.6-49.0 fF, gain error 0.149-0.213 % at the crossings (budget 0.16 %); 1.19 V reads 2 LSB high at ff, 1.7 V, 125 C (limit 2) | `make crossing-converters` on a997652 |
| D4 | open: the sign-off misses 30 minutes and 220 CPU-minutes | clean-clone run of 928c368, exit 0: 70 minutes on 8 cores and 373 CPU-minutes, of which 22 minutes were the fault runs, the model's fault on two cores; run of 402673f: 74 minutes on 8 cores and 412 CPU-minutes sampled (aims 30 and 220): converter 116.5, faults 43.0, model 34.8, standby 33.1, supply 28.6 CPU-minutes; the supply, one run of 30.2 minutes, started 20 minutes in | CI log of the clean-clone run of 402673f; design notes, run time |
| D5 | fixed | the model's header names the combined kit models and the MIM unit sigma it uses (0.129 % for a 3.5 um unit) | the model's header |
| D6 | fixed | the converter, model, trim and sampler benches and the model runner import one module of helpers with one error type (benches/bench_lib.py) | the tree (commit fa82c39), `make test` |
| D7 | fixed | the datasheet's results section says what the agreement model is built from and what it does not test | the datasheet |
| D8 | next issue | model code less transistor code 1 LSB at every corner (CI) and crossing; step 1's code one below steps 2-10 at three of the four crossings (26 / 27, 20 / 21, and 26 against 26-27), equal at ff, 1.7 V, 125 C (24 / 24) | converter in the clean-clone sign-off run of 402673f; `make crossing-converters` on a997652 |
| P1 | fixed | sequencer behind one kit clock gate and the trim registers behind a second; CLK's only sink is the first gate; standby 0.615 uA at tt with CLK running (clock driver 0.374, controller 0.232, comparator 0.005 uA; limit 1; run of 560c578, the controller's cells extracted), 5.08 uA at ff_hot (sampler 3.36 uA), with the clock pin's driver on VDD; controller share of the converting supply 11.63 uA against 22.98 uA with one gate, with the kit's plain cell netlists; ctrl_bench's cases from idle pass (failures 0); flow 0 violations, setup 1.514 ns, hold 0.157 ns | supply (`signoff sim`, tt, 50042b6) and standby; ctrl_bench, ctrl_flow in the clean-clone sign-off run of 402673f |
| P2 | part fixed, rest next issue | the unit count skips dummy units with both plates on one net and refuses a floating top plate (tests); one error type for the benches; the faults move into the layout scripts when the DAC is drawn | tests/test_model_bench.py; the tree |
| P3 | fixed | supply over the third frame 147.82 uA at tt (first frame 138.69 uA; limit 150, plan 140, missed; run of 560c578, the controller's cells extracted); the wake-up conversion at code 511.5 after 2.07 us with EN low reads as a later frame at the three corners and the four crossings | supply and converter in the clean-clone sign-off run of 402673f; `make crossing-converters` |
| P4 | fixed | trim_ends measures codes 0-3, 15-16, 31-32, 47-48 and 60-63; on the comparator before the power-down it read 0.542 mV at ss_cold, 125 C, after it 0.55 mV, both failing as the plan expected | `signoff sim signoff/lilsarcal.toml trim_ends` (design notes, run time) |
| P5 | open | a budget for every bench and configuration summing to 220 CPU-minutes; 412.3 sampled, no bench within its budget yet | the CPU budget table of the design notes; CI log |
| P6 | next issue | the layout-DNL line and the DAC's and sampler's limits files land with the DAC stage | — |
| J1 | fixed | supply 147.82 uA at tt (controller 26.84 uA; limit 150, plan 140 missed), standby 0.615 uA (controller 0.232 uA), the controller's kit cells extracted and 1.9 fF of wire a driven pin; 132.80 and 0.405 uA before | supply and standby, clean-clone sign-off run of 560c578 |
| J2 | fixed | SNDR rows name the -0.5 dBFS sine and call the model's figures upper bounds near Nyquist; the rating row says 100 mV steps, with the full-scale case listed (sampler_soa_full_step); supply rows state the VDD pin, VIN and codes; VCAL from 500 ohm or less | the README and the datasheet |
| J3 | fixed | supply 146.59 uA at tt with the routed controller simulated (controller 24.69; limit 150), standby 0.956 uA; frames of 14 cycles, ten strobes | supply and standby, clean-clone sign-off run of 9f15873 |
| W1 | next issue (the power-down's repairs) | RST_N still released straight into every flip-flop | — |
| W2 | next issue (the power-down's repairs) | the power-down still pulls nb and the IBIAS pin low | — |
| W3 | next issue (the power-down's repairs) | cmp_wake still at code 32: shift 0.001 mV at the three corners | cmp_wake, clean-clone sign-off run of 24f9bdc |
| W4 | open: 88 minutes and 429 CPU-minutes against the step of 40 and 250 | supply and standby decks side by side from the start at a 2 ns step (one run of 72.1 minutes, 125.4 CPU-minutes), the MSB-unit fault on two short rows (faults 8.6 CPU-minutes against 39.5), project rows longest run first; the searches keep their ramps | CI's log of the clean-clone run of 24f9bdc; the budget table of the design notes (run time) |
| W5 | next issue (the power-down's repairs) | datasheet unchanged on the bias enable's condition | — |
| W6 | open, out of reach as drawn | trim_ends 0.510 / 0.528 / 0.466 mV at 125 C, reach 9.25 mV at ff_hot, -40 C; codes 23 / 24 at tt | signoff/pending; clean-clone sign-off run of 24f9bdc |
| Q1 | open | the budget table holds every bench, the power-down's cmp_wake codes and the drawn DAC and sampler, against 250 and 220; the supply bench alone takes 125 | the budget table of the design notes (run time) |
| Q2 | fixed | model_units_dnl 0.0171 LSB at tt (limit 0.1), 0.5366 LSB with the MSB drawn with 511 units; the fault fails it | faults check, clean-clone sign-off run of 24f9bdc (4 of 4) |
| Q3 | not used | no search replaced a ramp in this step | — |
| Q4 | fixed | dac_carry 0.0003 / 0.0003 / 0.0018 Cu, dac_trm 0 Cu (schematic; limit 0.1 Cu), 1.0008 Cu with the fault; each bit's weight printed; tests with a known answer, both orders, missing and garbled input, and a floating top plate through the deck | tests/test_dac_weights.py; faults check, clean-clone sign-off run of 24f9bdc |
| Q5 | next issue (the power-down's repairs) | — | — |
