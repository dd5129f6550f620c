lilsarcal standby: VDD current with EN low and CLK running, in the idle state that a frame with EN low leaves

* INCLUDE
.include "$ROOT/build/ctrl/sar_ctrl.spice"
.include "$ROOT/benches/supply_dut.inc"

* PARAMETERS
.param tclk = {1/14e6}
.param vin_level = 0.3

* SOURCES
* EN is high for two cycles only, so the frame it starts ends with EN low and the controller idles after it
Vclk clk_source 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Vrst rst_source 0 PWL(0 0 {2*tclk} 0 {2*tclk+1n} {vdd})
Ven en_source 0 PWL(0 0 {3*tclk} 0 {3*tclk+1n} {vdd} {5*tclk} {vdd} {5*tclk+1n} 0)

* CONTROL
* The average runs over four whole clock cycles, from two frames after the last frame's start (one after its end);
* the idle state repeats with the clock, so a whole number of cycles is enough. The time step is held to 2 ns, as
* in the supply bench, where it keeps the RTL's frames.
.control
set num_threads=1
save i(vdd) v(smp) v(ben) i(vshare_clk) i(vshare_ctrl) i(vshare_buf) i(vshare_sampler) i(vshare_dac) i(vshare_cmp) i(vshare_trim)
tran 1n 2.56u 0 2n

meas tran frame_start when v(smp)=0.8 rise=1
meas tran bias_on when v(ben)=0.9 rise=1
if frame_start > 0 & bias_on > 0
  let idle_start = frame_start + 2 * 14 / 14e6
  let idle_end = idle_start + 4 / 14e6
  let second_frame = -1
  meas tran second_frame when v(smp)=0.8 rise=2
  if second_frame > 0
    echo "a second frame started: the controller did not idle with EN low"
    quit 1
  end
  meas tran bias_idle max v(ben) from=$&idle_start to=$&idle_end
  meas tran idd avg i(vdd) from=$&idle_start to=$&idle_end
  meas tran iclk avg i(vshare_clk) from=$&idle_start to=$&idle_end
  meas tran ictrl avg i(vshare_ctrl) from=$&idle_start to=$&idle_end
  meas tran ibuf avg i(vshare_buf) from=$&idle_start to=$&idle_end
  meas tran isampler avg i(vshare_sampler) from=$&idle_start to=$&idle_end
  meas tran idac avg i(vshare_dac) from=$&idle_start to=$&idle_end
  meas tran icmp avg i(vshare_cmp) from=$&idle_start to=$&idle_end
  meas tran itrim avg i(vshare_trim) from=$&idle_start to=$&idle_end
  let standby_ua = -idd * 1e6
  let standby_clk_ua = iclk * 1e6
  let standby_cmp_ua = icmp * 1e6
  let standby_ctrl_ua = ictrl * 1e6
  let standby_buf_ua = ibuf * 1e6
  let standby_dac_ua = idac * 1e6
  let standby_sampler_ua = isampler * 1e6
  let standby_trim_ua = itrim * 1e6
  echo "standby_ua = $&standby_ua"
  echo "standby_bias_v = $&bias_idle"
  echo "standby_clk_ua = $&standby_clk_ua"
  echo "standby_cmp_ua = $&standby_cmp_ua"
  echo "standby_ctrl_ua = $&standby_ctrl_ua"
  echo "standby_buf_ua = $&standby_buf_ua"
  echo "standby_dac_ua = $&standby_dac_ua"
  echo "standby_sampler_ua = $&standby_sampler_ua"
  echo "standby_trim_ua = $&standby_trim_ua"
else
  echo "no frame, or the bias enable never rose"
  quit 1
end
quit
.endc
.end
