# Trim step over temperature, attempt 3: the latch tail mirrored without a resistor

Record of one attempt at holding the trim step over temperature (rows trim_ends_step and trim_ends_cover, and the
crossings). The design notes, section "Comparator", hold the trace that led to it.

- Change: the latch tail mirrored 8x from the bias diode nb, with no resistor in its gate drive, to remove the
  res_high_po corner from the latch current.
- Run: as attempt 1, the same two points, comparator schematic.
- Result: I/gm 47.9 mV against 67.0 mV (1.40x). The resistor's share was gone (ss_cold with the passives high and
  low both 47.9 mV) but temperature's was not: in weak inversion I/gm is n kT/q at any current, 1.45x between
  233 K and 398 K, above the 1.27x budget on its own.
- Outcome: not taken. A step that does not follow temperature needs a trim referred to VREF by a capacitor ratio
  (a trim DAC on the comparator's input side), which changes the DAC and belongs with its drawing (design notes,
  "Why no bias holds the step over temperature").
