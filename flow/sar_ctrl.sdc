# sar_ctrl: clocks and port budgets (ns, pF) for the stock OpenROAD flow and for flow/flow_figures.py.
# Port budgets count from the mean clock arrival at the registers once the tree is built (the sign-off's
# sdc.tcl), from the ideal edge before it. Read again after the tree with ::clock_tree_built set to 1.
source /opt/signoff/sdc.tcl

# CLOCKS
set period 71.4                                     ;# 14 MHz: 14 cycles a conversion at 1 MS/s
create_clock -name CLK -period $period [get_ports CLK]
# CKC = ckc_enable & !gclk: the comparator's strobe is the gated clock forwarded through a gate, inverted, and
# rises at CLK's fall (the clock gate is open in every cycle in which ckc_enable is high). The comparator's decision and the DAC word it judges count from this pin. -combinational keeps
# its latency on the gate's clock input; without it OpenSTA also traces CLK through ckc_enable's register.
# CKC carries no output delay: OpenSTA refuses one relative to the clock defined on the same pin, and ends
# ckc_enable's path at that pin. The enable's window, from CLK's rise to its fall, is therefore not timed here.
create_generated_clock -name CKC -source [get_ports CLK] -combinational -invert [get_ports CKC]
# The registers take CLK through the kit's clock gate (dlclkp, a latch_posedge integrated clock gate in the
# Liberty file): CLK propagates through it as the same clock, with the gate's delay in the registers' latency,
# so the gated net needs no clock of its own, and OpenSTA times its enable against CLK's rise as a clock-gating
# check. The trim registers and the frame registers take the gated clock through a second and a third gate of the
# same kind. CLK's one sink is the first gate; the flow's clock tree is built on the gated nets, which stop while
# the converter idles.
set_clock_uncertainty -setup 0.2 [all_clocks]       ;# jitter of the chip's clock, with margin
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % derate, early and late, on cells and nets (the specification's flow rows); the flow sets none of its own
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ELECTRICAL
# Inputs come from the chip's logic or the comparator's output latch, no stronger than a buf_2. Each output
# drives a buf_2-sized load: a leaf's local driver over about 100 um of wire, or the chip's logic.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORT BUDGETS
set outside [at_mean_arrival CLK]

# The chip's logic on CLK drives these within 20 ns of the edge; at least 0 ns, from a register beside the
# macro. RST_N is released synchronously by the chip, so recovery and removal are timed like data.
set chip_in [get_ports {RST_N EN CAL TRIM_WE TRIM_ADDR[*] TRIM_WDATA[*]}]
set_input_delay {*}$outside -max 20.0 $chip_in
set_input_delay {*}$outside -min 0.0 $chip_in

# DEC: the comparator decides after CKC rises and its SR latch holds the decision until the next strobe, so
# DEC is steady across CLK's rise. Up to 25 ns is left to a slow decision; the earliest change is 0.3 ns.
set_input_delay -clock CKC -max 25.0 [get_ports DEC]
set_input_delay -clock CKC -min 0.3 [get_ports DEC]

# The DAC word, the trim code and the input select move at CLK's rise and must stand at the analog switches
# 32.7 ns before the strobe: the DAC settles in the rest of the half cycle, leaving the logic 3 ns.
set_output_delay -clock CKC -max 32.7 [get_ports {B[*] TRM T[*] SEL}]
set_output_delay -clock CKC -min 0.0 [get_ports {B[*] TRM T[*] SEL}]

# SMP ends at CLK's fall of the last sampling cycle, half a cycle ahead of the first DAC switching; it must
# be off within 3 ns of that fall, 32.7 ns before the next rise. BIAS_EN rises at the edge at which SMP rises
# and must reach the comparator no later than SMP does, so it gets SMP's budget.
set_output_delay {*}$outside -max 32.7 [get_ports {SMP BIAS_EN}]
set_output_delay {*}$outside -min 0.0 [get_ports {SMP BIAS_EN}]

# The chip's logic takes the result and status on the next rise, with 20 ns of its own.
set chip_out [get_ports {DOUT[*] VALID CAL_BUSY TRIM_RDATA[*]}]
set_output_delay {*}$outside -max 20.0 $chip_out
set_output_delay {*}$outside -min 0.0 $chip_out
