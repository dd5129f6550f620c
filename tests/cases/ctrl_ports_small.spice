* port order of the small controller case
.subckt sar_ctrl A Y VDD VSS
.ends sar_ctrl
