* sar_core: sampler, DAC, comparator and trim with the wiring between them

.subckt sar_core VIN VCAL VREF IBIAS SMP SEL B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 TRM CKC T0 T1 T2 T3 T4 T5
+ BEN DEC DECB VDD VSS

* ANALOG PATH
Xsampler VIN VCAL VREF TOP SMP SEL VDD VSS sar_sampler
Xdac TOP VREF B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 TRM VDD VSS sar_dac
Xcmp TOP VREF CKC DEC DECB LP LN IBIAS BEN VDD VSS sar_comparator
Xtrim LP LN T0 T1 T2 T3 T4 T5 VDD VSS sar_trim

* WIRE LOADS
* TOP runs about 60 um from the array's edge to the comparator and sampler on metal 4 (0.08 fF/um)
Ctop_wire TOP VSS 5f
* the latch's DEC output crosses to the controller's input buffer, about 40 um of metal 2
Cdec_wire DEC VSS 4f
.ends sar_core
