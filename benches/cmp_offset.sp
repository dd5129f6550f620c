cmp_offset: comparator input offset before trim, trim at code 32

* INCLUDE
* models, corner, seed, sar_comparator, sar_trim and kit cells come from signoff

* PARAMETERS
.param tck=71.4n
* a coarse ramp of 24 mV over 24 decisions (1 mV a decision), then a fine one of 2 mV about the coarse flip over
* 20 decisions (0.1 mV a decision: 29 uV rms of quantisation against the 2.5 mV limit)
.param ncyc=24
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
xcmp inp vref ckc outp outn lp ln ibias vdd vss sar_comparator
xtrim lp ln tlo tlo tlo tlo tlo t5 vdd vss sar_trim

* loads: DAC array on INP, controller inputs on the outputs
xdac inp vss sky130_fd_pr__cap_mim_m3_1 w=117.5 l=117.5 mf=1
xload_p outp vss vss vdd vdd outp_load sky130_fd_sc_hd__buf_2
xload_n outn vss vss vdd vdd outn_load sky130_fd_sc_hd__buf_2

* MEASURES
* the first rise of OUTP after the first two cycles marks the flip; the decision saw the input half a step lower on average

* CONTROL
.control
set num_threads=1
save v(outp) v(inp_src) v(vref_src)
let step_coarse = 24e-3/24
let fine_half = 1e-3
let step_fine = 2*fine_half/20
tran 1n 1.9u
let tflip = -1
meas tran tflip when v(outp)=0.9 rise=1 from=150n
if tflip < 0
  echo coarse search found no flip
  quit 1
end
meas tran vin_coarse find v(inp_src) at=tflip
meas tran vref_coarse find v(vref_src) at=tflip
let vcoarse = vin_coarse - vref_coarse
let flip = vcoarse - step_coarse/2
let lo = flip - fine_half
let hi = flip + fine_half
set lo_text = "$&lo"
set hi_text = "$&hi"
alterparam ramp_lo = $lo_text
alterparam ramp_hi = $hi_text
alterparam ncyc = 20
reset
tran 1n 1.65u
let tflip = -1
meas tran tflip when v(outp)=0.9 rise=1 from=150n
if tflip < 0
  echo fine search found no flip
  quit 1
end
meas tran vin_fine find v(inp_src) at=tflip
meas tran vref_fine find v(vref_src) at=tflip
let vfine = vin_fine - vref_fine
let offset_mv = (vfine - step_fine/2)*1000
echo offset_mv=$&offset_mv
.endc
.end
