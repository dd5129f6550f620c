cmp_offset: comparator input offset before trim, trim at code 32

* INCLUDE
* models, corner, seed, sar_comparator, sar_trim and kit cells come from signoff

* PARAMETERS
.param tck=71.4n
* a coarse ramp of 24 mV over 12 decisions (2 mV a decision), then a fine one of 4 mV about the coarse flip over
* 16 decisions (0.25 mV a decision: 72 uV rms of quantisation against the 2.5 mV limit). The fine ramp starts at
* least 1 mV below the threshold, as the comparator's first decisions after power-up need.
.param ncyc=12
.param ramp_lo=-12m
.param ramp_hi=12m
.param tramp={ncyc*tck}

* SOURCES
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_src 0 {vref}
rreference vref_src vref 20
ibias_pin vdd ibias {ibias}

* INP: slow ramp about VREF through 500 ohm, held for two cycles first
vinput inp_src vref_src pwl(0 {ramp_lo} {2*tck} {ramp_lo} {2*tck + tramp} {ramp_hi})
rinput inp_src inp 500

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
* A decision is OUTP's level 2 ns before CKC falls, when the controller registers it at CLK's rise: a runt on OUTP
* while the latch resolves is not a decision. The first high decision of a ramp marks the flip, timed at OUTP's
* rise in that cycle; the decision saw the input half a step lower on average. A high decision before the ramp
* starts puts the threshold below the window.

* CONTROL
.control
set num_threads=1
save v(outp) v(inp_src) v(vref_src)
* tck as in .param; the coarse pass, then the fine pass about its flip
let tck = 71.4e-9
let ndec = 12
let step = 24e-3/12
let fine_half = 2e-3
let tstop = 1.1e-6
let pass = 0
while pass < 2
  tran 1n $&tstop
  let tbefore = 2*tck - 2e-9
  meas tran out_before find v(outp) at=$&tbefore
  if out_before > 0.9
    echo threshold below the window in pass $&pass
    quit 1
  end
  let kflip = -1
  let k = 2
  while k < ndec + 2
    let tend = (k + 1)*tck - 2e-9
    meas tran out_end find v(outp) at=$&tend
    if out_end > 0.9
      let kflip = k
      break
    end
    let k = k + 1
  end
  if kflip < 0
    echo no flip in pass $&pass
    quit 1
  end
  let tfrom = (kflip + 0.5)*tck
  let tflip = -1
  meas tran tflip when v(outp)=0.9 rise=1 from=$&tfrom
  if tflip < 0
    echo no rise of OUTP in the flip cycle of pass $&pass
    quit 1
  end
  meas tran vin_flip find v(inp_src) at=tflip
  meas tran vref_flip find v(vref_src) at=tflip
  let flip = vin_flip - vref_flip - step/2
  if pass = 0
    let lo = flip - fine_half
    let hi = flip + fine_half
    set lo_text = "$&lo"
    set hi_text = "$&hi"
    alterparam ramp_lo = $lo_text
    alterparam ramp_hi = $hi_text
    alterparam ncyc = 16
    reset
    let ndec = 16
    let step = 2*fine_half/16
    let tstop = 1.4e-6
  end
  let pass = pass + 1
end
let offset_mv = flip*1000
echo offset_mv=$&offset_mv
.endc
.end
