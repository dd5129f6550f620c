* port order of the small controller case
.subckt sar_ctrl A Y Q0 Q1 VDD VSS
.ends sar_ctrl
