lilsarcal supply: VDD and VREF current converting at 1 MS/s, controller as synthesised kit cells

* INCLUDE
.include "$ROOT/build/synth/sar_ctrl.spice"

* PARAMETERS
.param tclk = {1/14e6}
.param vin_level = 0.3

* SOURCES
Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 20
Vin vin_source 0 {vin_level}
Rin vin_source vin 500
Vcal vcal_source 0 {vcal}
Rcal vcal_source vcal 500
Ibias vdd_bench ibias {ibias}
* CLK rises at half cycles, so RST_N and EN move on its falling edges
Vclk clk_source 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Vrst rst_source 0 PWL(0 0 {2*tclk} 0 {2*tclk+1n} {vdd})
Ven en_source 0 PWL(0 0 {3*tclk} 0 {3*tclk+1n} {vdd})
Xdrive_clk clk_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2
Xdrive_rst rst_source 0 0 vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2
Xdrive_en en_source 0 0 vdd_bench vdd_bench en sky130_fd_sc_hd__buf_2

* DUT
* lilsarcal and sar_core written out, so that each block draws its supply through its own 0 V source;
* CAL, TRIM_WE, TRIM_ADDR and TRIM_WDATA held low, so the trim codes stay at their reset value
Vshare_ctrl vdd vdd_ctrl 0
Vshare_buf vdd vdd_buf 0
Vshare_sampler vdd vdd_sampler 0
Vshare_dac vdd vdd_dac 0
Vshare_cmp vdd vdd_cmp 0
Vshare_trim vdd vdd_trim 0

* controller and its output buffers, as in lilsarcal
Xctrl clk rst_n en 0 dec 0 0 0 0 0 0 0 0 0 0 0 smp_d sel_d b1_d b2_d b3_d b4_d b5_d b6_d b7_d b8_d b9_d b10_d
+ trm_d ckc_d t0_d t1_d t2_d t3_d t4_d t5_d dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ valid cal_busy rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 bias_en_d vdd_ctrl 0 sar_ctrl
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

* analog core, as in sar_core
Xsampler vin vcal vref top smp sel vdd_sampler 0 sar_sampler
Xdac top vref b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 trm vdd_dac 0 sar_dac
Xcmp top vref ckc dec decb lp ln ibias vdd_cmp 0 sar_comparator
Xtrim lp ln t0 t1 t2 t3 t4 t5 vdd_trim 0 sar_trim
Ctop_wire top 0 5f
Cdec_wire dec 0 4f

* output loads
Xload_valid valid 0 0 vdd_bench vdd_bench valid_load sky130_fd_sc_hd__buf_1
Xload_d0 dout0 0 0 vdd_bench vdd_bench d0_load sky130_fd_sc_hd__buf_1
Xload_d9 dout9 0 0 vdd_bench vdd_bench d9_load sky130_fd_sc_hd__buf_1

* CONTROL
.control
set num_threads=1
save i(vdd) i(vref) v(smp) i(vshare_ctrl) i(vshare_buf) i(vshare_sampler) i(vshare_dac) i(vshare_cmp) i(vshare_trim)
tran 1n 1.35u

* the first whole frame after reset, from its sampling edge
meas tran frame_start when v(smp)=0.8 rise=1
let frame_end = frame_start + 14 / 14e6
meas tran idd avg i(vdd) from=$&frame_start to=$&frame_end
meas tran iref avg i(vref) from=$&frame_start to=$&frame_end
meas tran ictrl avg i(vshare_ctrl) from=$&frame_start to=$&frame_end
meas tran ibuf avg i(vshare_buf) from=$&frame_start to=$&frame_end
meas tran isampler avg i(vshare_sampler) from=$&frame_start to=$&frame_end
meas tran idac avg i(vshare_dac) from=$&frame_start to=$&frame_end
meas tran icmp avg i(vshare_cmp) from=$&frame_start to=$&frame_end
meas tran itrim avg i(vshare_trim) from=$&frame_start to=$&frame_end
if frame_start > 0
  let idd_ua = -idd * 1e6
  let iref_ua = -iref * 1e6
  echo "idd_ua = $&idd_ua"
  echo "iref_ua = $&iref_ua"

  * shares of idd_ua, block by block; what no share holds is printed as idd_unshared_ua
  let idd_cmp_ua = icmp * 1e6
  let idd_ctrl_ua = ictrl * 1e6
  let idd_buf_ua = ibuf * 1e6
  let idd_dac_ua = idac * 1e6
  let idd_sampler_ua = isampler * 1e6
  let idd_trim_ua = itrim * 1e6
  let idd_shares_ua = idd_cmp_ua + idd_ctrl_ua + idd_buf_ua + idd_dac_ua + idd_sampler_ua + idd_trim_ua
  let idd_unshared_ua = idd_ua - idd_shares_ua
  echo "idd_cmp_ua = $&idd_cmp_ua"
  echo "idd_ctrl_ua = $&idd_ctrl_ua"
  echo "idd_buf_ua = $&idd_buf_ua"
  echo "idd_dac_ua = $&idd_dac_ua"
  echo "idd_sampler_ua = $&idd_sampler_ua"
  echo "idd_trim_ua = $&idd_trim_ua"
  echo "idd_shares_ua = $&idd_shares_ua"
  echo "idd_unshared_ua = $&idd_unshared_ua"
end
quit
.endc
.end
