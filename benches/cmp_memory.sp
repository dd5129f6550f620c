cmp_memory: comparator threshold after a previous decision at VREF + vprev, trim at code 32

* INCLUDE
* models, corner, seed, sar_comparator, sar_trim and kit cells come from signoff

* PARAMETERS
.param tck=71.4n
.param vprev=0
.param dtest=0

* SOURCES
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_src 0 {vref}
rreference vref_src vref 20
ibias_pin vdd ibias {ibias}

* INP: two decisions at VREF + vprev, then a step to VREF + dtest at the rising clock edge, as the DAC
* switches in a bit cycle; the DAC's bottom-plate switches drive TOP through about 100 ohm
vinput inp_src vref_src pwl(0 {vprev} {2*tck} {vprev} {2*tck + 1n} {dtest})
rinput inp_src inp 100

* CKC: high in the second half of each 71.4 ns cycle
vckc ckc_src 0 pulse(0 {vdd} {tck/2} 1n 1n {tck/2 - 1n} {tck})
xbuf_ckc ckc_src vss vss vdd vdd ckc sky130_fd_sc_hd__buf_2

* trim code 32
vone one_src 0 {vdd}
vzero zero_src 0 0
xbuf_t5 one_src vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xbuf_tlo zero_src vss vss vdd vdd tlo sky130_fd_sc_hd__buf_2

* DUT
xcmp inp vref ckc outp outn lp ln ibias vdd vdd vss sar_comparator
xtrim lp ln tlo tlo tlo tlo tlo t5 vdd vss sar_trim

* loads: DAC array on INP, controller inputs on the outputs
xdac inp vss sky130_fd_pr__cap_mim_m3_1 w=117.5 l=117.5 mf=1
xload_p outp vss vss vdd vdd outp_load sky130_fd_sc_hd__buf_2
xload_n outn vss vss vdd vdd outn_load sky130_fd_sc_hd__buf_2

* MEASURES
* the third decision fires at 2.5 tck; OUTP is read 0.4 tck later, TOP less VREF 1 ns before it fires.
* Each threshold is a 12-step bisection of dtest over +-4 mV; the spread over the six histories is the memory.

* CONTROL
.control
set num_threads=1
save v(outp) v(inp) v(vref)
let prev = vector(6)
let prev[0] = -0.6
let prev[1] = -0.3
let prev[2] = -0.03
let prev[3] = 0.03
let prev[4] = 0.3
let prev[5] = 0.6
let th = vector(6)
let n = 0
while n < 6
  let vp = prev[n]
  set vp_text = "$&vp"
  alterparam vprev = $vp_text
  let lo = -4e-3
  let hi = 4e-3
  let step = 0
  while step < 13
    if step = 0
      let d = lo
    else
      if step = 1
        let d = hi
      else
        let d = (lo + hi)/2
      end
    end
    set d_text = "$&d"
    alterparam dtest = $d_text
    reset
    tran 0.2n 207n
    meas tran dec find v(outp) at=207n
    meas tran vtop find v(inp) at=177.5n
    meas tran vrefd find v(vref) at=177.5n
    let vdiff = vtop - vrefd
    set dec_text = "$&dec"
    set vdiff_text = "$&vdiff"
    setplot const
    let decided = $dec_text
    let vin_top = $vdiff_text
    destroy all
    if step = 0
      let top_lo = vin_top
      if decided > 0.9
        echo threshold below the window after vprev $&vp
        quit 1
      end
    end
    if step = 1
      let top_hi = vin_top
      if decided < 0.9
        echo threshold above the window after vprev $&vp
        quit 1
      end
    end
    if step > 1
      if decided > 0.9
        let hi = d
        let top_hi = vin_top
      else
        let lo = d
        let top_lo = vin_top
      end
    end
    let step = step + 1
  end
  let th[n] = (top_lo + top_hi)/2
  let thr_mv = 1000*th[n]
  echo vprev $&vp threshold_mv $&thr_mv
  let n = n + 1
end
let memory_mv = 1000*(vecmax(th) - vecmin(th))
let thr_m600_mv = 1000*th[0]
let thr_p600_mv = 1000*th[5]
let small_mv = 1000*abs(th[3] - th[2])
echo thr_m600_mv=$&thr_m600_mv
echo thr_p600_mv=$&thr_p600_mv
echo memory_small_mv=$&small_mv
echo memory_mv=$&memory_mv
.endc
.end
