# One corner of the routed sar_ctrl in OpenSTA, as the sign-off times it: one Liberty, the flow's extraction,
# the committed SDC (derate included) read with the tree built. Run by flow/flow_figures.py:
#   sta -no_init -exit sta_corner.tcl   with CORNER, LIB, NETLIST, SPEF, SDC and REPORT in the environment
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design sar_ctrl
read_spef $::env(SPEF)
set ::clock_tree_built 1
source $::env(SDC)
set_propagated_clock [all_clocks]

# Paths behind the figures, for a reader
report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(REPORT)
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $::env(REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(REPORT)
report_parasitic_annotation -report_unannotated >> $::env(REPORT)

puts "corner $::env(CORNER)"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
