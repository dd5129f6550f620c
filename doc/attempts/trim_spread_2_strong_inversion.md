# Trim step over temperature, attempt 2: the latch pair in strong inversion

Record of one attempt at holding the trim step over temperature (rows trim_ends_step and trim_ends_cover, and the
crossings). The design notes, section "Comparator", hold the trace that led to it.

- Change: the latch pair ML1 / ML2 at W 10 um instead of 30 um, to move it from weak toward strong inversion,
  where I/gm is (Vgs - Vt) / 2 and not n kT/q; then the same with the tail source MLBIAS at W 30 um.
- Run: as attempt 1, the same two points, comparator schematic.
- Result: I/gm 61.1 mV against 98.4 mV (1.61x); with MLBIAS at W 30 as well, 76.6 mV against 166.5 mV (2.17x).
  With a fixed current, the overdrive in strong inversion still rises as mobility falls with temperature.
- Outcome: not taken; no cmp_trim run or redraw.
