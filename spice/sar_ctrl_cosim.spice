
.subckt sar_ctrl CLK RST_N EN CAL DEC TRIM_WE TRIM_ADDR0 TRIM_ADDR1 TRIM_ADDR2 TRIM_ADDR3 TRIM_WDATA0
+ TRIM_WDATA1 TRIM_WDATA2 TRIM_WDATA3 TRIM_WDATA4 TRIM_WDATA5 SMP SEL B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 TRM CKC
+ T0 T1 T2 T3 T4 T5 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 VALID CAL_BUSY TRIM_RDATA0
+ TRIM_RDATA1 TRIM_RDATA2 TRIM_RDATA3 TRIM_RDATA4 TRIM_RDATA5 BIAS_EN VDD VSS

* INPUTS
* One threshold at half supply: a band between two thresholds would hand Icarus an X on every edge,
* and 0-x-1 is two rising edges to a flip-flop.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(CAL VSS) %vd(DEC VSS) %vd(TRIM_WE VSS)
+ %vd(TRIM_ADDR0 VSS) %vd(TRIM_ADDR1 VSS) %vd(TRIM_ADDR2 VSS) %vd(TRIM_ADDR3 VSS)
+ %vd(TRIM_WDATA0 VSS) %vd(TRIM_WDATA1 VSS) %vd(TRIM_WDATA2 VSS) %vd(TRIM_WDATA3 VSS) %vd(TRIM_WDATA4 VSS)
+ %vd(TRIM_WDATA5 VSS)]
+ [clk_d rst_n_d en_d cal_d dec_d we_d addr0_d addr1_d addr2_d addr3_d
+ wdata0_d wdata1_d wdata2_d wdata3_d wdata4_d wdata5_d] to_logic

* CONTROLLER
* delay stands for the clock-to-output delay of the standard cells
.model controller d_cosim simulation="ivlng" sim_args=["sar_ctrl_cosim.vvp"] delay=150p
Actrl [clk_d rst_n_d en_d cal_d dec_d we_d addr0_d addr1_d addr2_d addr3_d
+ wdata0_d wdata1_d wdata2_d wdata3_d wdata4_d wdata5_d]
+ [smp_d sel_d b1_d b2_d b3_d b4_d b5_d b6_d b7_d b8_d b9_d b10_d trm_d ckc_d t0_d t1_d t2_d t3_d t4_d t5_d
+ dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d valid_d cal_busy_d
+ rdata0_d rdata1_d rdata2_d rdata3_d rdata4_d rdata5_d bias_en_d] controller

* OUTPUTS
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
Aout [smp_d sel_d b1_d b2_d b3_d b4_d b5_d b6_d b7_d b8_d b9_d b10_d trm_d ckc_d t0_d t1_d t2_d t3_d t4_d t5_d
+ dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d valid_d cal_busy_d
+ rdata0_d rdata1_d rdata2_d rdata3_d rdata4_d rdata5_d bias_en_d]
+ [%vd(SMP VSS) %vd(SEL VSS) %vd(B1 VSS) %vd(B2 VSS) %vd(B3 VSS) %vd(B4 VSS) %vd(B5 VSS) %vd(B6 VSS)
+ %vd(B7 VSS) %vd(B8 VSS) %vd(B9 VSS) %vd(B10 VSS) %vd(TRM VSS) %vd(CKC VSS)
+ %vd(T0 VSS) %vd(T1 VSS) %vd(T2 VSS) %vd(T3 VSS) %vd(T4 VSS) %vd(T5 VSS)
+ %vd(DOUT0 VSS) %vd(DOUT1 VSS) %vd(DOUT2 VSS) %vd(DOUT3 VSS) %vd(DOUT4 VSS) %vd(DOUT5 VSS) %vd(DOUT6 VSS)
+ %vd(DOUT7 VSS) %vd(DOUT8 VSS) %vd(DOUT9 VSS) %vd(VALID VSS) %vd(CAL_BUSY VSS)
+ %vd(TRIM_RDATA0 VSS) %vd(TRIM_RDATA1 VSS) %vd(TRIM_RDATA2 VSS) %vd(TRIM_RDATA3 VSS) %vd(TRIM_RDATA4 VSS)
+ %vd(TRIM_RDATA5 VSS) %vd(BIAS_EN VSS)] to_level
.ends sar_ctrl
