cmp_wake: comparator standby current with the bias off, and the first decision after the bias wakes

* INCLUDE
* models, corner, sar_comparator, sar_trim and kit cells come from signoff

* PARAMETERS
* BEN rises at toff; CKC first rises four 71.4 ns sampling cycles later, as in the first frame after idle
.param tck=71.4n
.param toff=2u
.param tfire={toff + 4*tck}
.param vwake=0
.param vsteady=0

* SOURCES
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_src 0 {vref}

* BEN: low, then high at toff; CKC: low until tfire, then one decision
vben ben_src 0 pwl(0 0 {toff} 0 {toff + 1n} {vdd})
xbuf_ben ben_src vss vss vdd vdd ben sky130_fd_sc_hd__buf_2
vckc ckc_src 0 pulse(0 {vdd} {tfire} 1n 1n {tck/2 - 1n} {tck})
xbuf_ckc_wake ckc_src vss vss vdd vdd ckc_wake sky130_fd_sc_hd__buf_2
xbuf_ckc_steady ckc_src vss vss vdd vdd ckc_steady sky130_fd_sc_hd__buf_2

* trim code 32
vone one_src 0 {vdd}
vzero zero_src 0 0
xbuf_t5 one_src vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xbuf_tlo zero_src vss vss vdd vdd tlo sky130_fd_sc_hd__buf_2

* WAKING COMPARATOR
* its VDD through a meter; IBIAS comes from the chip and is not counted
vmeter vdd vdd_wake 0
ibias_wake vdd ibias_wake {ibias}
rreference_wake vref_src vref_wake 20
vinput_wake inp_wake_src vref_src {vwake}
rinput_wake inp_wake_src inp_wake 500
xwake inp_wake vref_wake ckc_wake outp_wake outn_wake lp_wake ln_wake ibias_wake ben vdd_wake vss sar_comparator
xtrim_wake lp_wake ln_wake tlo tlo tlo tlo tlo t5 vdd vss sar_trim
xdac_wake inp_wake vss sky130_fd_pr__cap_mim_m3_1 w=117.5 l=117.5 mf=1
xload_p_wake outp_wake vss vss vdd vdd outp_wake_load sky130_fd_sc_hd__buf_2
xload_n_wake outn_wake vss vss vdd vdd outn_wake_load sky130_fd_sc_hd__buf_2

* STEADY COMPARATOR: the same with BEN high throughout
ibias_steady vdd ibias_steady {ibias}
rreference_steady vref_src vref_steady 20
vinput_steady inp_steady_src vref_src {vsteady}
rinput_steady inp_steady_src inp_steady 500
xsteady inp_steady vref_steady ckc_steady outp_steady outn_steady lp_steady ln_steady ibias_steady vdd vdd vss
+ sar_comparator
xtrim_steady lp_steady ln_steady tlo tlo tlo tlo tlo t5 vdd vss sar_trim
xdac_steady inp_steady vss sky130_fd_pr__cap_mim_m3_1 w=117.5 l=117.5 mf=1
xload_p_steady outp_steady vss vss vdd vdd outp_steady_load sky130_fd_sc_hd__buf_2
xload_n_steady outn_steady vss vss vdd vdd outn_steady_load sky130_fd_sc_hd__buf_2

* MEASURES
* Standby: the waking comparator's VDD current averaged over the second microsecond of BEN low. Wake: each
* comparator's threshold for the decision at tfire, a 14-step bisection of its own input over +-8 mV (1 uV),
* both in the same transient; the decision is OUTP 2 ns before CKC falls.

* CONTROL
.control
set num_threads=1
save v(outp_wake) v(outp_steady) i(vmeter)
let tck = 71.4e-9
let tfire = 2e-6 + 4*tck
let tread = tfire + tck/2 - 2e-9
let tstop = tfire + tck/2 + 2e-9
let lo_wake = -8e-3
let hi_wake = 8e-3
let lo_steady = -8e-3
let hi_steady = 8e-3
let standby_a = 1
let step = 0
while step < 16
  if step = 0
    let d_wake = lo_wake
    let d_steady = lo_steady
  else
    if step = 1
      let d_wake = hi_wake
      let d_steady = hi_steady
    else
      let d_wake = (lo_wake + hi_wake)/2
      let d_steady = (lo_steady + hi_steady)/2
    end
  end
  set wake_text = "$&d_wake"
  set steady_text = "$&d_steady"
  alterparam vwake = $wake_text
  alterparam vsteady = $steady_text
  reset
  tran 0.2n $&tstop 0 0.5n
  let out_wake = -10
  let out_steady = -10
  meas tran out_wake find v(outp_wake) at=$&tread
  meas tran out_steady find v(outp_steady) at=$&tread
  if out_wake < -5 | out_steady < -5
    echo decision not read in step $&step
    quit 1
  end
  if step = 0
    let i_standby = 1
    meas tran i_standby avg i(vmeter) from=1u to=1.99u
    if i_standby = 1
      echo standby current not measured
      quit 1
    end
    set standby_text = "$&i_standby"
  end
  set wake_out_text = "$&out_wake"
  set steady_out_text = "$&out_steady"
  setplot const
  let high_wake = $wake_out_text gt 0.9
  let high_steady = $steady_out_text gt 0.9
  destroy all
  if step = 0
    let standby_a = $standby_text
    if high_wake | high_steady
      echo threshold below the window
      quit 1
    end
  end
  if step = 1
    if (high_wake = 0) | (high_steady = 0)
      echo threshold above the window
      quit 1
    end
  end
  if step > 1
    if high_wake
      let hi_wake = d_wake
    else
      let lo_wake = d_wake
    end
    if high_steady
      let hi_steady = d_steady
    else
      let lo_steady = d_steady
    end
  end
  let step = step + 1
end
let standby_ua = 1e6*standby_a
let threshold_wake_mv = 500*(lo_wake + hi_wake)
let threshold_steady_mv = 500*(lo_steady + hi_steady)
let wake_shift_mv = abs(threshold_wake_mv - threshold_steady_mv)
echo standby_ua = $&standby_ua
echo threshold_wake_mv = $&threshold_wake_mv
echo threshold_steady_mv = $&threshold_steady_mv
echo wake_shift_mv = $&wake_shift_mv
.endc
.end
