* lilsarcal and sar_core written out, so that each block draws its supply through its own 0 V source. The clock
* pin's driver sits on the macro's supply, as the clock tree will, and is counted as a block of its own.

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}
Vshare_clk vdd vdd_clk 0
Vshare_ctrl vdd vdd_ctrl 0
Vshare_buf vdd vdd_buf 0
Vshare_sampler vdd vdd_sampler 0
Vshare_dac vdd vdd_dac 0
Vshare_cmp vdd vdd_cmp 0
Vshare_trim vdd vdd_trim 0

* BENCH SOURCES
Vref vref_source 0 {vref}
Rref vref_source vref 20
Vin vin_source 0 {vin_level}
Rin vin_source vin 500
Vcal vcal_source 0 {vcal}
Rcal vcal_source vcal 500
Ibias vdd_bench ibias {ibias}
Xdrive_clk clk_source 0 0 vdd_clk vdd_clk clk sky130_fd_sc_hd__buf_2
Xdrive_rst rst_source 0 0 vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2
Xdrive_en en_source 0 0 vdd_bench vdd_bench en sky130_fd_sc_hd__buf_2

* CONTROLLER
* CAL, TRIM_WE, TRIM_ADDR and TRIM_WDATA held low, so the trim codes stay at their reset value
Xctrl clk rst_n en 0 dec 0 0 0 0 0 0 0 0 0 0 0 smp_d sel_d b1_d b2_d b3_d b4_d b5_d b6_d b7_d b8_d b9_d b10_d
+ trm_d ckc_d t0_d t1_d t2_d t3_d t4_d t5_d dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ valid cal_busy rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 bias_en_d vdd_ctrl 0 sar_ctrl

* CONTROL BUFFERS, as in lilsarcal
Xbuf_smp smp_d 0 0 vdd_buf vdd_buf smp sky130_fd_sc_hd__buf_2
Xbuf_sel sel_d 0 0 vdd_buf vdd_buf sel sky130_fd_sc_hd__buf_2
Xbuf_b1 b1_d 0 0 vdd_buf vdd_buf b1 sky130_fd_sc_hd__buf_2
Xbuf_b2 b2_d 0 0 vdd_buf vdd_buf b2 sky130_fd_sc_hd__buf_2
Xbuf_b3 b3_d 0 0 vdd_buf vdd_buf b3 sky130_fd_sc_hd__buf_2
Xbuf_b4 b4_d 0 0 vdd_buf vdd_buf b4 sky130_fd_sc_hd__buf_2
Xbuf_b5 b5_d 0 0 vdd_buf vdd_buf b5 sky130_fd_sc_hd__buf_2
Xbuf_b6 b6_d 0 0 vdd_buf vdd_buf b6 sky130_fd_sc_hd__buf_2
Xbuf_b7 b7_d 0 0 vdd_buf vdd_buf b7 sky130_fd_sc_hd__buf_2
Xbuf_b8 b8_d 0 0 vdd_buf vdd_buf b8 sky130_fd_sc_hd__buf_2
Xbuf_b9 b9_d 0 0 vdd_buf vdd_buf b9 sky130_fd_sc_hd__buf_2
Xbuf_b10 b10_d 0 0 vdd_buf vdd_buf b10 sky130_fd_sc_hd__buf_2
Xbuf_trm trm_d 0 0 vdd_buf vdd_buf trm sky130_fd_sc_hd__buf_2
Xbuf_ckc ckc_d 0 0 vdd_buf vdd_buf ckc sky130_fd_sc_hd__buf_2
Xbuf_t0 t0_d 0 0 vdd_buf vdd_buf t0 sky130_fd_sc_hd__buf_2
Xbuf_t1 t1_d 0 0 vdd_buf vdd_buf t1 sky130_fd_sc_hd__buf_2
Xbuf_t2 t2_d 0 0 vdd_buf vdd_buf t2 sky130_fd_sc_hd__buf_2
Xbuf_t3 t3_d 0 0 vdd_buf vdd_buf t3 sky130_fd_sc_hd__buf_2
Xbuf_t4 t4_d 0 0 vdd_buf vdd_buf t4 sky130_fd_sc_hd__buf_2
Xbuf_t5 t5_d 0 0 vdd_buf vdd_buf t5 sky130_fd_sc_hd__buf_2
Xbuf_ben bias_en_d 0 0 vdd_buf vdd_buf ben sky130_fd_sc_hd__buf_2

* ANALOG CORE, as in sar_core
Xsampler vin vcal vref top smp sel vdd_sampler 0 sar_sampler
Xdac top vref b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 trm vdd_dac 0 sar_dac
Xcmp top vref ckc dec decb lp ln ibias ben vdd_cmp 0 sar_comparator
Xtrim lp ln t0 t1 t2 t3 t4 t5 vdd_trim 0 sar_trim
Ctop_wire top 0 5f
Cdec_wire dec 0 4f

* OUTPUT LOADS
Xload_valid valid 0 0 vdd_bench vdd_bench valid_load sky130_fd_sc_hd__buf_1
Xload_d0 dout0 0 0 vdd_bench vdd_bench d0_load sky130_fd_sc_hd__buf_1
Xload_d9 dout9 0 0 vdd_bench vdd_bench d9_load sky130_fd_sc_hd__buf_1
