dac_carry: the DAC's bit weights and major-carry errors, sar_dac alone

* INCLUDE
* models, corner, sar_dac and kit cells come from signoff; benches/dac_weights.py reads the charges printed here
* and prints the weights in units of Cu = C_DAC / 1024, so that the swing cancels

* PARAMETERS
* Each of the eleven inputs (B1-B10, then TRM) rises and falls once, one after the other, 200 ns apart: 100 ns up,
* 100 ns down. The charge that TOP's source gives in the 100 ns after an edge is the bit's capacitance times the
* bottom plate's swing; a bottom-plate line's coupling to TOP counts with its own bit, as it does in a conversion.
.param tslot=200n
.param thalf=100n
.param tedge=1n

* SOURCES
* TOP held at VREF, where the comparator decides; VREF from an ideal source, so the swing is VREF exactly
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vtop top 0 {vref}

* CONTROL INPUTS, each through a kit buffer as from the controller
vb1 b1_src 0 pwl(0 0 {0*tslot+10n} 0 {0*tslot+10n+tedge} {vdd} {0*tslot+10n+thalf} {vdd} {0*tslot+10n+thalf+tedge} 0)
vb2 b2_src 0 pwl(0 0 {1*tslot+10n} 0 {1*tslot+10n+tedge} {vdd} {1*tslot+10n+thalf} {vdd} {1*tslot+10n+thalf+tedge} 0)
vb3 b3_src 0 pwl(0 0 {2*tslot+10n} 0 {2*tslot+10n+tedge} {vdd} {2*tslot+10n+thalf} {vdd} {2*tslot+10n+thalf+tedge} 0)
vb4 b4_src 0 pwl(0 0 {3*tslot+10n} 0 {3*tslot+10n+tedge} {vdd} {3*tslot+10n+thalf} {vdd} {3*tslot+10n+thalf+tedge} 0)
vb5 b5_src 0 pwl(0 0 {4*tslot+10n} 0 {4*tslot+10n+tedge} {vdd} {4*tslot+10n+thalf} {vdd} {4*tslot+10n+thalf+tedge} 0)
vb6 b6_src 0 pwl(0 0 {5*tslot+10n} 0 {5*tslot+10n+tedge} {vdd} {5*tslot+10n+thalf} {vdd} {5*tslot+10n+thalf+tedge} 0)
vb7 b7_src 0 pwl(0 0 {6*tslot+10n} 0 {6*tslot+10n+tedge} {vdd} {6*tslot+10n+thalf} {vdd} {6*tslot+10n+thalf+tedge} 0)
vb8 b8_src 0 pwl(0 0 {7*tslot+10n} 0 {7*tslot+10n+tedge} {vdd} {7*tslot+10n+thalf} {vdd} {7*tslot+10n+thalf+tedge} 0)
vb9 b9_src 0 pwl(0 0 {8*tslot+10n} 0 {8*tslot+10n+tedge} {vdd} {8*tslot+10n+thalf} {vdd} {8*tslot+10n+thalf+tedge} 0)
vb10 b10_src 0 pwl(0 0 {9*tslot+10n} 0 {9*tslot+10n+tedge} {vdd} {9*tslot+10n+thalf} {vdd} {9*tslot+10n+thalf+tedge} 0)
vtrm trm_src 0 pwl(0 0 {10*tslot+10n} 0 {10*tslot+10n+tedge} {vdd} {10*tslot+10n+thalf} {vdd} {10*tslot+10n+thalf+tedge} 0)
xbuf_b1 b1_src 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf_b2 b2_src 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf_b3 b3_src 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf_b4 b4_src 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuf_b5 b5_src 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
xbuf_b6 b6_src 0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2
xbuf_b7 b7_src 0 0 vdd vdd b7 sky130_fd_sc_hd__buf_2
xbuf_b8 b8_src 0 0 vdd vdd b8 sky130_fd_sc_hd__buf_2
xbuf_b9 b9_src 0 0 vdd vdd b9 sky130_fd_sc_hd__buf_2
xbuf_b10 b10_src 0 0 vdd vdd b10 sky130_fd_sc_hd__buf_2
xbuf_trm trm_src 0 0 vdd vdd trm sky130_fd_sc_hd__buf_2

* CHARGE METER
* TOP's current integrated on 1 pF, by the simulator's own integration method, so that the charge it reads is the
* charge that the array's capacitors took (a sum of the current's samples would not be, across breakpoints);
* v(qint) in V is the charge in pC
fmeter 0 qint vtop 1
cmeter qint 0 1p

* DUT
xdac top vref b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 trm vdd 0 sar_dac

* CONTROL
* rshunt gives every node a DC path, so a unit whose top plate floats reads as a lost unit, not a singular matrix
.option rshunt=1e12
.control
set num_threads=1
save v(qint)
tran 0.1n 2.25u 0 0.5n
let k = 0
while k < 11
  let before = k * 200n + 9n
  let high = before + 100n
  let low = before + 200n
  meas tran q_before find v(qint) at=$&before
  meas tran q_high find v(qint) at=$&high
  meas tran q_low find v(qint) at=$&low
  let q_up = q_high - q_before
  let q_down = q_low - q_high
  echo "charge $&k $&q_up $&q_down"
  let k = k + 1
end
quit
.endc
.end
