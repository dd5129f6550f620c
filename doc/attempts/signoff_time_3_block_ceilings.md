# Sign-off time, attempt 3: the block benches' step ceilings and search lengths

Record of one attempt at bringing the sign-off within 30 minutes on 8 cores and 220 CPU-minutes (the plan's CI
time row, R7). The design notes, section "Run time (R7)", hold the runs.

- Change: shorter searches and looser step ceilings in the comparator benches, each against its own run at the
  old setting: cmp_offset in 28 decisions instead of 44; trim_carry at a 0.5 ns ceiling instead of 0.2 ns; then,
  on cc32018, cmp_wake at a 5 ns ceiling instead of 0.5 ns, cmp_wake with the 0.5 ns steps forced by a pacing
  source's corners from 100 ns before the bias wakes to the decision only, and cmp_memory at a 0.5 ns ceiling
  instead of 0.2 ns.
- Run: `signoff sim signoff/lilsarcal.toml BENCH --corner tt -j 1` and scratch copies of the decks through a
  scratch configuration, extracted comparator and trim, one core each.
- Result: cmp_offset 12 s of CPU a run against 16 s, two samples within the new fine step; trim_carry 90 s
  against 137 s, the carry steps within 0.02 mV. cmp_wake at 5 ns took 76 s of CPU against 328 s, but its
  thresholds moved from 0.210 / 0.209 mV (waking / steady) to 0.709 / 0.638 mV, and the shift from 0.001 to
  0.071 mV against the 0.1 mV limit. The pacing source's corners made ngspice restart its step at each corner and
  the run was stopped after five minutes in its first transient. cmp_memory at 0.5 ns took 165 s of CPU against
  259 s, but its six thresholds moved by up to 8 uV and the memory read 3.5 uV against 7.5 uV: the trend from
  -0.6 V to +0.6 V that the 0.2 ns run shows was lost.
- Outcome: the first two taken, the last three not. What is left of the sum is the converter's eight runs, the
  supply and standby on the gate-level controller, and the trim curves (cmp_trim, trim_ends, the model and its
  fault at every corner, and the trim array's own sign-off), each at the step its accuracy needs.
