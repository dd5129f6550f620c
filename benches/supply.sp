lilsarcal supply: VDD and VREF current converting at 1 MS/s, controller as synthesised kit cells

* INCLUDE
.include "$ROOT/spice/sar_core.spice"
.include "$ROOT/spice/lilsarcal.spice"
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
* CAL, TRIM_WE, TRIM_ADDR and TRIM_WDATA held low; the trim codes stay at their reset value
Xdut vdd 0 vin vcal vref ibias clk rst_n en 0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid cal_busy 0
+ 0 0 0 0 0 0 0 0 0 0
+ rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 lilsarcal
Xload_valid valid 0 0 vdd_bench vdd_bench valid_load sky130_fd_sc_hd__buf_1
Xload_d0 dout0 0 0 vdd_bench vdd_bench d0_load sky130_fd_sc_hd__buf_1
Xload_d9 dout9 0 0 vdd_bench vdd_bench d9_load sky130_fd_sc_hd__buf_1

* CONTROL
.control
set num_threads=1
save i(vdd) i(vref) v(xdut.smp)
tran 1n 1.35u

* the first whole frame after reset, from its sampling edge
meas tran frame_start when v(xdut.smp)=0.8 rise=1
let frame_end = frame_start + 14 / 14e6
meas tran idd avg i(vdd) from=$&frame_start to=$&frame_end
meas tran iref avg i(vref) from=$&frame_start to=$&frame_end
if frame_start > 0
  let idd_ua = -idd * 1e6
  let iref_ua = -iref * 1e6
  echo "idd_ua = $&idd_ua"
  echo "iref_ua = $&iref_ua"
end
quit
.endc
.end
