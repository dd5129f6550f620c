cmp_noise: preamplifier noise over the latch integration bandwidth, input-referred

* INCLUDE
* models, corner, sar_comparator, sar_trim and kit cells come from signoff

* PARAMETERS
.param tck=71.4n

* SOURCES
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_src 0 {vref}
rreference vref_src vref 20
ibias_pin vdd ibias {ibias}
vinput inp_src vref_src dc 0 ac 1
rinput inp_src inp 500

* CKC clocked for the integration time; low at the operating point of .noise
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

* loads
xdac inp vss sky130_fd_pr__cap_mim_m3_1 w=117.5 l=117.5 mf=1
xload_p outp vss vss vdd vdd outp_load sky130_fd_sc_hd__buf_2
xload_n outn vss vss vdd vdd outn_load sky130_fd_sc_hd__buf_2

* replica of one latch input device at half the latch tail current, for its gm
xrep_tail rep_d ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024
vrep_tail vdd rep_d 0
xrep_pair vdd rep_g rep_s vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097
erep_g rep_g 0 xcmp.op 0 1
frep rep_s 0 vrep_tail 0.5

* MEASURES
* preamp: rms output noise from 1 kHz to 1/(2 Tint), over the low-frequency gain
* latch: integrating pair, input-referred at the latch input 4kT gamma/(gm Tint), divided by the preamp gain;
* Tint is from CKC rising to the first latch node 0.4 V below VDD, gm from the replica at the .op point

* CONTROL
.control
set num_threads=1
save v(ckc) v(lp) v(ln) v(vdd) v(xcmp.op) v(xcmp.om)
tran 0.1n 150n
* a measure that finds no crossing leaves its -1 standing, and the deck stops before printing a figure
let tckc = -1
let tlp = -1
let tln = -1
let vhalf = v(vdd)[0]/2
set half_text = "$&vhalf"
meas tran tckc when v(ckc)=$half_text rise=2
let vtrip = v(vdd)[0] - 0.4
set trip_text = "$&vtrip"
meas tran tlp when v(lp)=$trip_text fall=2
meas tran tln when v(ln)=$trip_text fall=2
if tckc < 0 | tlp < 0 | tln < 0
  echo no clock edge or latch-node fall found
  quit 1
end
let tint = tlp - tckc
if tln < tlp
  let tint = tln - tckc
end
if tint <= 0
  echo no integration time
  quit 1
end
let fint = 1/(2*tint)
set fint_text = "$&fint"
op
let gm_latch = @m.xrep_pair.msky130_fd_pr__nfet_01v8_lvt[gm]
set gm_text = "$&gm_latch"
ac dec 20 1k 10G
let gain_db = db(v(xcmp.op) - v(xcmp.om))
let gain = mag(v(xcmp.op)[0] - v(xcmp.om)[0])
set gain_text = "$&gain"
* the noise totals are written only with every vector saved
save all
noise v(xcmp.op, xcmp.om) vinput dec 20 1k $fint_text
setplot noise2
let onoise = onoise_total
let noise_mv_rms = 1000*onoise/$gain_text
let boltzmann = 1.380649e-23
* excess noise factor of the latch pair, 1: above the long-channel 2/3, for a 0.5 um device
let gamma_latch = 1
let kelvin = 273.15 + $temp
let latch_noise_mv_rms = 1000*sqrt(4*boltzmann*kelvin*gamma_latch/($gm_text*tran1.tint))/$gain_text
let tint_ns = 1e9*tran1.tint
echo tint_ns=$&tint_ns
echo kelvin=$&kelvin
echo preamp_gain=$gain_text
echo noise_mv_rms=$&noise_mv_rms
echo latch_noise_mv_rms=$&latch_noise_mv_rms
.endc
.end
