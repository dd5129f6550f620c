* lilsarcal: 10-bit 1 MS/s SAR ADC macro, analog core and controller

.subckt lilsarcal VDD VSS VIN VCAL VREF IBIAS CLK RST_N EN CAL DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2
+ DOUT1 DOUT0 VALID CAL_BUSY TRIM_WE TRIM_ADDR3 TRIM_ADDR2 TRIM_ADDR1 TRIM_ADDR0 TRIM_WDATA5 TRIM_WDATA4
+ TRIM_WDATA3 TRIM_WDATA2 TRIM_WDATA1 TRIM_WDATA0 TRIM_RDATA5 TRIM_RDATA4 TRIM_RDATA3 TRIM_RDATA2 TRIM_RDATA1
+ TRIM_RDATA0

* CONTROLLER
* sar_ctrl is the RTL through d_cosim in transient benches and the routed netlist (make ctrl) in the supply benches
Xctrl CLK RST_N EN CAL DEC TRIM_WE TRIM_ADDR0 TRIM_ADDR1 TRIM_ADDR2 TRIM_ADDR3 TRIM_WDATA0 TRIM_WDATA1
+ TRIM_WDATA2 TRIM_WDATA3 TRIM_WDATA4 TRIM_WDATA5 SMP_D SEL_D B1_D B2_D B3_D B4_D B5_D B6_D B7_D B8_D B9_D
+ B10_D TRM_D CKC_D T0_D T1_D T2_D T3_D T4_D T5_D DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9
+ VALID CAL_BUSY TRIM_RDATA0 TRIM_RDATA1 TRIM_RDATA2 TRIM_RDATA3 TRIM_RDATA4 TRIM_RDATA5 BIAS_EN_D VDD VSS sar_ctrl

* CONTROL BUFFERS
* buf_2 drives the few fF of each leaf's local driver input over about 100 um of wire
Xbuf_smp SMP_D VSS VSS VDD VDD SMP sky130_fd_sc_hd__buf_2
Xbuf_sel SEL_D VSS VSS VDD VDD SEL sky130_fd_sc_hd__buf_2
Xbuf_b1 B1_D VSS VSS VDD VDD B1 sky130_fd_sc_hd__buf_2
Xbuf_b2 B2_D VSS VSS VDD VDD B2 sky130_fd_sc_hd__buf_2
Xbuf_b3 B3_D VSS VSS VDD VDD B3 sky130_fd_sc_hd__buf_2
Xbuf_b4 B4_D VSS VSS VDD VDD B4 sky130_fd_sc_hd__buf_2
Xbuf_b5 B5_D VSS VSS VDD VDD B5 sky130_fd_sc_hd__buf_2
Xbuf_b6 B6_D VSS VSS VDD VDD B6 sky130_fd_sc_hd__buf_2
Xbuf_b7 B7_D VSS VSS VDD VDD B7 sky130_fd_sc_hd__buf_2
Xbuf_b8 B8_D VSS VSS VDD VDD B8 sky130_fd_sc_hd__buf_2
Xbuf_b9 B9_D VSS VSS VDD VDD B9 sky130_fd_sc_hd__buf_2
Xbuf_b10 B10_D VSS VSS VDD VDD B10 sky130_fd_sc_hd__buf_2
Xbuf_trm TRM_D VSS VSS VDD VDD TRM sky130_fd_sc_hd__buf_2
Xbuf_ckc CKC_D VSS VSS VDD VDD CKC sky130_fd_sc_hd__buf_2
Xbuf_t0 T0_D VSS VSS VDD VDD T0 sky130_fd_sc_hd__buf_2
Xbuf_t1 T1_D VSS VSS VDD VDD T1 sky130_fd_sc_hd__buf_2
Xbuf_t2 T2_D VSS VSS VDD VDD T2 sky130_fd_sc_hd__buf_2
Xbuf_t3 T3_D VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_2
Xbuf_t4 T4_D VSS VSS VDD VDD T4 sky130_fd_sc_hd__buf_2
Xbuf_t5 T5_D VSS VSS VDD VDD T5 sky130_fd_sc_hd__buf_2
Xbuf_ben BIAS_EN_D VSS VSS VDD VDD BEN sky130_fd_sc_hd__buf_2

* ANALOG CORE
Xcore VIN VCAL VREF IBIAS SMP SEL B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 TRM CKC T0 T1 T2 T3 T4 T5 BEN DEC DECB VDD VSS
+ sar_core
.ends lilsarcal
