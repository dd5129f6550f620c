# Sign-off time, attempt 2: the supply deck's step ceiling and one core a run

Record of one attempt at bringing the sign-off within 30 minutes on 8 cores and 220 CPU-minutes (the plan's CI
time row, R7). The design notes, section "Run time (R7)", hold the runs.

- Change: the supply deck's time step held to 2 ns instead of 1 ns; cmp_trim and the model bench run their
  simulations one after the other, so that a run holds one core and the sign-off's job count sets the load.
- Run: the supply deck at tt (`signoff sim signoff/lilsarcal.toml supply --corner tt`, extracted comparator and
  trim, synthesised controller), then the clean-clone `.ci/run` of 402673f and of 5bb12d4 on 8 cores.
- Result: the supply read 132.80 uA at 2 ns against 132.76 uA at 1 ns, in 29.6 CPU-minutes against 42.7; device
  bypass would have cut more but moved the comparator's share by 4 uA and was not taken. The first clean-clone
  run with the benches' own processes side by side reached a load average of 21 and was stopped after 31
  minutes; with one core a run the load stayed at 7-13 and the sign-off took 74 and 81 minutes, 412 and 427
  CPU-minutes (sampled). The supply is one run of about 30 minutes on the gate-level controller (34,241
  equations), and signoff starts it after the eight converter runs, about 20 minutes in.
- Outcome: taken; the 30-minute and 220 CPU-minute aims are still missed.
