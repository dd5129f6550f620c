lilsarcal supply: VDD and VREF current converting at 1 MS/s, controller as routed by the flow

* INCLUDE
.include "$ROOT/build/ctrl/sar_ctrl.spice"
.include "$ROOT/benches/supply_dut.inc"

* PARAMETERS
.param tclk = {1/14e6}
.param vin_level = 0.3

* SOURCES
* CLK rises at half cycles, so RST_N and EN move on its falling edges
Vclk clk_source 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Vrst rst_source 0 PWL(0 0 {2*tclk} 0 {2*tclk+1n} {vdd})
Ven en_source 0 PWL(0 0 {3*tclk} 0 {3*tclk+1n} {vdd})

* CONTROL
* The second frame after EN rises is averaged: the first holds the comparator bias's wake-up, the second runs as
* every later one. The run stops once the third frame has started, which closes the second's length. The time step
* is held to 2 ns, which keeps the RTL's frames (frame lengths and strobes are printed and judged).
.control
set num_threads=1
save i(vdd) i(vref) v(smp) v(ckc) i(vshare_clk) i(vshare_ctrl) i(vshare_buf) i(vshare_sampler) i(vshare_dac) i(vshare_cmp) i(vshare_trim)
tran 1n 2.3u 0 2n

meas tran frame1_start when v(smp)=0.8 rise=1
meas tran frame_start when v(smp)=0.8 rise=2
meas tran frame3_start when v(smp)=0.8 rise=3
if frame3_start > 0
  * frame lengths in clock cycles (14 in the RTL) and the comparator strobes in the averaged frame (10)
  let frame1_cycles = (frame_start - frame1_start) * 14e6
  let frame2_cycles = (frame3_start - frame_start) * 14e6
  let ckc_high = v(ckc) gt 0.9
  let points = length(ckc_high)
  let ckc_rise = ckc_high[1,points-1] gt ckc_high[0,points-2]
  let rise_time = time[1,points-1]
  let in_frame = (rise_time ge frame_start) and (rise_time lt frame_start + 14 / 14e6)
  let strobes = mean(ckc_rise * in_frame) * length(ckc_rise)
  echo "frame1_cycles = $&frame1_cycles"
  echo "frame2_cycles = $&frame2_cycles"
  echo "strobes = $&strobes"

  let frame1_end = frame1_start + 14 / 14e6
  let frame_end = frame_start + 14 / 14e6
  meas tran idd1 avg i(vdd) from=$&frame1_start to=$&frame1_end
  meas tran idd avg i(vdd) from=$&frame_start to=$&frame_end
  meas tran iref avg i(vref) from=$&frame_start to=$&frame_end
  meas tran iclk avg i(vshare_clk) from=$&frame_start to=$&frame_end
  meas tran ictrl avg i(vshare_ctrl) from=$&frame_start to=$&frame_end
  meas tran ibuf avg i(vshare_buf) from=$&frame_start to=$&frame_end
  meas tran isampler avg i(vshare_sampler) from=$&frame_start to=$&frame_end
  meas tran idac avg i(vshare_dac) from=$&frame_start to=$&frame_end
  meas tran icmp avg i(vshare_cmp) from=$&frame_start to=$&frame_end
  meas tran itrim avg i(vshare_trim) from=$&frame_start to=$&frame_end
  let idd_ua = -idd * 1e6
  let idd_frame1_ua = -idd1 * 1e6
  let iref_ua = -iref * 1e6
  echo "idd_ua = $&idd_ua"
  echo "idd_frame1_ua = $&idd_frame1_ua"
  echo "iref_ua = $&iref_ua"

  * shares of idd_ua, block by block; what no share holds is printed as idd_unshared_ua
  let idd_clk_ua = iclk * 1e6
  let idd_cmp_ua = icmp * 1e6
  let idd_ctrl_ua = ictrl * 1e6
  let idd_buf_ua = ibuf * 1e6
  let idd_dac_ua = idac * 1e6
  let idd_sampler_ua = isampler * 1e6
  let idd_trim_ua = itrim * 1e6
  let idd_shares_ua = idd_clk_ua + idd_cmp_ua + idd_ctrl_ua + idd_buf_ua + idd_dac_ua + idd_sampler_ua + idd_trim_ua
  let idd_unshared_ua = idd_ua - idd_shares_ua
  echo "idd_clk_ua = $&idd_clk_ua"
  echo "idd_cmp_ua = $&idd_cmp_ua"
  echo "idd_ctrl_ua = $&idd_ctrl_ua"
  echo "idd_buf_ua = $&idd_buf_ua"
  echo "idd_dac_ua = $&idd_dac_ua"
  echo "idd_sampler_ua = $&idd_sampler_ua"
  echo "idd_trim_ua = $&idd_trim_ua"
  echo "idd_shares_ua = $&idd_shares_ua"
  echo "idd_unshared_ua = $&idd_unshared_ua"
else
  echo "no third frame start: the converter did not start or stopped"
  quit 1
end
quit
.endc
.end
