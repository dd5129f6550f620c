* Stand-ins for the dac_carry deck's tests: a binary array of ideal capacitors whose bottom plates follow their
* inputs (VREF when the input is at VDD), and an ideal buffer in place of the kit's buf_2.
* The caller sets the MSB's capacitance (msb_units units between TOP and bot1) and floating_units more units between
* bot1 and a node that nothing else touches, a unit cut from TOP.
.param cu=27f
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
ebuf X VGND A VGND 1
.ends
.subckt sar_dac TOP VREF B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 TRM VDD VSS
c1 TOP bot1 {msb_units*cu}
cfloat cut bot1 {floating_units*cu}
c2 TOP bot2 {256*cu}
c3 TOP bot3 {128*cu}
c4 TOP bot4 {64*cu}
c5 TOP bot5 {32*cu}
c6 TOP bot6 {16*cu}
c7 TOP bot7 {8*cu}
c8 TOP bot8 {4*cu}
c9 TOP bot9 {2*cu}
c10 TOP bot10 {cu}
ct TOP bott {cu}
cpar TOP VSS 100f
b1 bot1 VSS v=v(VREF)*v(B1)/v(VDD)
b2 bot2 VSS v=v(VREF)*v(B2)/v(VDD)
b3 bot3 VSS v=v(VREF)*v(B3)/v(VDD)
b4 bot4 VSS v=v(VREF)*v(B4)/v(VDD)
b5 bot5 VSS v=v(VREF)*v(B5)/v(VDD)
b6 bot6 VSS v=v(VREF)*v(B6)/v(VDD)
b7 bot7 VSS v=v(VREF)*v(B7)/v(VDD)
b8 bot8 VSS v=v(VREF)*v(B8)/v(VDD)
b9 bot9 VSS v=v(VREF)*v(B9)/v(VDD)
b10 bot10 VSS v=v(VREF)*v(B10)/v(VDD)
bt bott VSS v=v(VREF)*v(TRM)/v(VDD)
.ends
