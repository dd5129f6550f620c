# Sign-off time, attempt 1: the converter's transients cut where their profile showed

Record of one attempt at bringing the sign-off within 30 minutes on 8 cores and 220 CPU-minutes (the plan's CI
time row, R7). The design notes, section "Run time (R7)", hold the profile and the paired runs.

- Change: the converter bench drives the macro's pins from their sources instead of through fifteen kit buffers
  of its own, and runs with device bypass; the 2 ns step ceiling and trapezoidal integration stay.
- Run: `signoff sim signoff/lilsarcal.toml converter --corner tt --samples 0 -j 1` on 18836c6 (before) and 4456880
  (after), extracted comparator and trim, with ngspice's rusage after each transient; paired 5 us runs of the
  calibration deck for each cut.
- Result: 21.6 CPU-minutes a run before (calibration 998 s, conversion 296 s; device load 73 % of the time), 15.1
  after at tt and 14.7 at ff_hot, with the same calibration codes, conversion codes and model codes. A 5 or 10 ns
  ceiling cut the iterations by 3.5 and 5.5 % only, and Gear integration took 22 % more. In the clean-clone
  sign-off runs since, the eight converter runs took 116.5 and 119.6 CPU-minutes (402673f, 5bb12d4), against
  80 in the budget.
- Outcome: taken. The rest of a run is the macro's own devices (727 transistors, half of them kit cells in the
  control buffers and the DAC's drivers) over 617 calibration cycles and 199.5 conversion cycles.
