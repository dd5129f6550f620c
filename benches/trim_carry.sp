trim_carry: trim steps across the major carries under mismatch

* INCLUDE
* models, corner, seed, sar_comparator, sar_trim and kit cells come from signoff

* PARAMETERS
.param tck=71.4n
.param ndec=10
.param ramp_lo=-32m
.param ramp_hi=32m
.param tramp={ndec*tck}
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* SOURCES
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_src 0 {vref}
rreference vref_src vref 20
ibias_pin vdd ibias {ibias}

* INP: ramp about VREF through 500 ohm, after two decisions 1 mV below it
vinput inp_src vref_src pwl(0 {ramp_lo - 1m} {1.5*tck + 8n} {ramp_lo - 1m} {1.5*tck + 9n} {ramp_lo} {2*tck} {ramp_lo} {2*tck + tramp} {ramp_hi})
rinput inp_src inp 500

* CKC: high in the second half of each 71.4 ns cycle
vckc ckc_src 0 pulse(0 {vdd} {tck/2} 1n 1n {tck/2 - 1n} {tck})
xbuf_ckc ckc_src vss vss vdd vdd ckc sky130_fd_sc_hd__buf_2

* trim code from b0-b5
vt0 ts0 0 {vdd*b0}
xbt0 ts0 vss vss vdd vdd tb0 sky130_fd_sc_hd__buf_2
vt1 ts1 0 {vdd*b1}
xbt1 ts1 vss vss vdd vdd tb1 sky130_fd_sc_hd__buf_2
vt2 ts2 0 {vdd*b2}
xbt2 ts2 vss vss vdd vdd tb2 sky130_fd_sc_hd__buf_2
vt3 ts3 0 {vdd*b3}
xbt3 ts3 vss vss vdd vdd tb3 sky130_fd_sc_hd__buf_2
vt4 ts4 0 {vdd*b4}
xbt4 ts4 vss vss vdd vdd tb4 sky130_fd_sc_hd__buf_2
vt5 ts5 0 {vdd*b5}
xbt5 ts5 vss vss vdd vdd tb5 sky130_fd_sc_hd__buf_2

* DUT
xcmp inp vref ckc outp outn lp ln ibias vdd vdd vss sar_comparator
xtrim lp ln tb0 tb1 tb2 tb3 tb4 tb5 vdd vss sar_trim

* loads: DAC array on INP, controller inputs on the outputs
xdac inp vss sky130_fd_pr__cap_mim_m3_1 w=117.5 l=117.5 mf=1
xload_p outp vss vss vdd vdd outp_load sky130_fd_sc_hd__buf_2
xload_n outn vss vss vdd vdd outn_load sky130_fd_sc_hd__buf_2

* MEASURES
* thresholds at codes 15, 16, 31, 32, 47, 48 by narrowing ramps of 10 decisions after two 1 mV below
* the window, so every decision follows a low one; OUTP low after the first ramp decision and high at
* a later one mark a flip inside. A decision is OUTP 2 ns before CKC falls, when the controller
* registers it: a runt on OUTP while the latch resolves is not one. A flip narrows the window fivefold
* around it, a miss widens it fourfold; a code next to the last one starts from the last step. The
* largest time step is 0.5 ns, as in cmp_trim: against 0.2 ns the carry steps of two tt samples
* stayed within 0.02 mV

* CONTROL
.control
set num_threads=1
save v(outp) v(inp_src) v(vref_src)
let codes = vector(6)
let codes[0] = 15
let codes[1] = 16
let codes[2] = 31
let codes[3] = 32
let codes[4] = 47
let codes[5] = 48
let th = vector(6)
let n = 0
let center = 0
let half = 14e-3
let step_guess = 0.4e-3
let passes = 0
while n < 6
  let code = codes[n]
  let bits = code
  let i = 0
  while i < 6
    let bit = bits - 2*floor(bits/2)
    let bits = floor(bits/2)
    set bname = "b$&i"
    set bval = "$&bit"
    alterparam $bname = $bval
    let i = i + 1
  end
  let lo = center - half
  let hi = center + half
  set lo_text = "$&lo"
  set hi_text = "$&hi"
  alterparam ramp_lo = $lo_text
  alterparam ramp_hi = $hi_text
  reset
  tran 0.5n 0.9u
  let passes = passes + 1
  * decisions: OUTP 2 ns before CKC falls, as the controller registers it; cycles 2-11 hold the ramp
  meas tran out_first find v(outp) at=212.2n
  let kflip = -1
  let k = 3
  while k < 12
    let tend = (k + 1)*71.4e-9 - 2e-9
    meas tran out_end find v(outp) at=$&tend
    if out_end > 0.9
      let kflip = k
      break
    end
    let k = k + 1
  end
  if out_first < 0.9 & kflip > 0
    * The latch takes the input as CKC rises in cycle kflip, where the ramp stands at lo + (kflip - 1.5)/10 of
    * the window; half a ramp step below that lies between the last low decision and the first high one. The
    * ramp's value comes from its own definition, as in cmp_trim, not from OUTP's rise, which a late decision
    * can put before CKC rises in cycle kflip.
    set kflip_text = "$&kflip"
    setplot const
    let flip = lo + ($kflip_text - 1.5)/10*(hi - lo) - half/10
    if half < 0.12e-3
      set n_text = "$&n"
      let th[$n_text] = flip
      if n - 2*floor(n/2) = 1
        let step_guess = flip - th[n - 1]
        if n < 5
          let center = flip + step_guess*(codes[n + 1] - code)
        end
        let half = 2e-3
      else
        let center = flip + step_guess
        let half = 0.11e-3
      end
      let n = n + 1
    else
      let center = flip
      let half = half/5
    end
  else
    setplot const
    let half = half*4
    if half > 100e-3
      echo no flip at code $&code
      quit 1
    end
  end
  destroy all
  if passes > 60
    echo search did not converge
    quit 1
  end
end
let carry_15_mv = 1000*(th[1] - th[0])
let carry_31_mv = 1000*(th[3] - th[2])
let carry_47_mv = 1000*(th[5] - th[4])
let carry_step_max_mv = carry_15_mv
if carry_31_mv > carry_step_max_mv
  let carry_step_max_mv = carry_31_mv
end
if carry_47_mv > carry_step_max_mv
  let carry_step_max_mv = carry_47_mv
end
echo passes=$&passes
echo carry_15_mv=$&carry_15_mv
echo carry_31_mv=$&carry_31_mv
echo carry_47_mv=$&carry_47_mv
echo carry_step_max_mv=$&carry_step_max_mv
.endc
.end
