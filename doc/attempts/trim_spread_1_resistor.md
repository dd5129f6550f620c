# Trim step over temperature, attempt 1: a longer latch bias resistor

Record of one attempt at holding the trim step over temperature (rows trim_ends_step and trim_ends_cover, and the
crossings). The design notes, section "Comparator", hold the trace that led to it.

- Change: the resistor RB that sets the latch tail's gate drive twice as long (L 40 instead of 20), so that the
  latch current falls as RB's drop rises at hot.
- Run: scratch copies of the cmp_noise deck on the comparator's schematic (`signoff sim --schematic`), the latch
  pair's current and I/gm 2 ns after CKC rises, at ss, 1.7 V, -40 C with the passives low and at ff, 1.9 V, 125 C
  with the passives high.
- Result: I/gm 54.4 mV against 93.2 mV (1.71x), where the drawn comparator gives 47.6 against 69.0 mV (1.45x) and
  the budget is 1.27x. The latch current rose from 87 to 179 uA at hot: the preamplifier's output common mode
  gives the tail more headroom at hot, which outweighed the resistor.
- Outcome: not taken; no cmp_trim run or redraw.
