tyrgate pulse generator and polarity driver at 120 Mpps, loaded by the quad and the commutator

.include ip/ctrl_io.sp
.include ip/wires/pulse_gen.sp
.include ip/wires/pol_drv.sp
.model ctrl_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=50p

* clock from a 50 ohm source
vclock clock_source vss pulse(0 {vdd} 2n 50p 50p 4.11667n 8.33333n)
rclock clock_source clk 50

* reset, trim and the word
vreset reset_source vss pwl(0 0 3n 0 3.1n {vdd})
rreset reset_source rst_n 1k
vload load_source vss pwl(0 0 16n 0 16.1n {vdd} 24n {vdd} 24.1n 0)
rload load_source load 1k
vlow low vss 0
vhigh high vss {vdd}
vtrim_short trim_short vss 0
vtrim_long trim_long vss {vdd}
rt3 trim_short t3 1k
rt2 trim_short t2 1k
rt1 trim_short t1 1k
rt0 trim_short t0 1k
rl3 trim_long l3 1k
rl2 trim_long l2 1k
rl1 trim_long l1 1k
rl0 trim_long l0 1k

* word 0xb4d3, sent lsb first; its first bit differs from the reset state of q
xctrl vdd vss clk rst_n load high low high high low high low low high high low high low low high high
+ ready pol fire ctrl_io

* trim code 0 with its real loads
xpulse vdd vss clk fire rst_n t3 t2 t1 t0 gate goff pend pulse_gen
xpulse_wires gate goff pend vss wires_pulse_gen
xpolarity vdd vss pend pol rst_n q qb pol_drv
xpolarity_wires q qb vss wires_pol_drv
xcore vdd vss bp bn gate goff q qb vsw vbd outp outn core

* trim code 15 on the same clock and fire
xpulse_long vdd vss clk fire rst_n l3 l2 l1 l0 gate_long goff_long pend_long pulse_gen
xpulse_long_wires gate_long goff_long pend_long vss wires_pulse_gen
xcore_long vdd vss bp bn gate_long goff_long low high vsw vbd outp_long outn_long core

* switch path at its dc level, the driver's bias and its loads
vvsw vsw vss 0.2
rbp bp vsw 100
rbn bn vsw 100
ibd vdd vbd 10u
xmbd vbd vbd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
cbd vbd vss 2p
cop outp op_load 10p
rop op_load vss 50
con outn on_load 10p
ron on_load vss 50
cop_long outp_long op_long 10p
rop_long op_long vss 50
con_long outn_long on_long 10p
ron_long on_long vss 50

vvdd vdd vss {vdd}
vvss vss 0 0

.csparam half = {vdd/2}
.csparam tenth = {vdd/10}
.options method=gear reltol=1e-4 rshunt=1e10 klu
* no carrier runs here, so the step is left to the truncation error up to 5 ps: with klu and xtrtol, 2.4
* times cheaper than the 2 ps deck without them, widths and delays within 0.3%, the gate's edges 1.7% slower (tt)
.tran 2p 191n 0 5p

.control
set num_threads=1
* the bridges would cut trtol from 7 to 1
set xtrtol=7
save v(clk) v(gate) v(gate_long) v(pend) v(q) v(qb) v(pol) v(fire)
run

* pulses 1 and 10 of the burst, 16 pulses after an idle gap
meas tran width_p1 trig v(gate) val=$&half rise=1 targ v(gate) val=$&half fall=1
meas tran width_p10 trig v(gate) val=$&half rise=10 targ v(gate) val=$&half fall=10
meas tran width_long trig v(gate_long) val=$&half rise=10 targ v(gate_long) val=$&half fall=10
meas tran gate_rise when v(gate)=$&half rise=1
let clock_search = gate_rise - 3n
meas tran clock_rise when v(clk)=$&half rise=1 td=$&clock_search
let low_level = tenth
let high_level = 9 * tenth
meas tran gate_edge_rise trig v(gate) val=$&low_level rise=10 targ v(gate) val=$&high_level rise=10
meas tran gate_edge_fall trig v(gate) val=$&high_level fall=10 targ v(gate) val=$&low_level fall=10
meas tran idle_before max v(gate) from=0 to=40n
meas tran idle_after max v(gate) from=176n to=190n

* q or qb must cross mid supply only after the gate is below vsw + vth
let q_margin = 1
let k = 1
while k le 15
  meas tran gate_low when v(gate)=0.7 fall=$&k
  meas tran q_move when v(q)=$&half cross=1 td=$&gate_low
  meas tran qb_move when v(qb)=$&half cross=1 td=$&gate_low
  let move = q_move - gate_low
  if qb_move lt q_move
    let move = qb_move - gate_low
  end
  if move lt q_margin
    let q_margin = move
  end
  let k = k + 1
end

* pol set-up and hold about pend, over its 11 changes in the word
let pol_setup = 1
let pol_hold = 1
let k = 1
while k le 11
  meas tran pol_move when v(pol)=$&half cross=$&k
  meas tran pend_next when v(pend)=$&half rise=1 td=$&pol_move
  let setup = pend_next - pol_move
  if setup lt pol_setup
    let pol_setup = setup
  end
  let hold = pol_move - (pend_next - 8.33333n)
  if hold lt pol_hold
    let pol_hold = hold
  end
  let k = k + 1
end

* the word read back from q in the middle of each pulse
let word = 0
let weight = 1
let k = 1
while k le 16
  meas tran pulse_mid when v(gate)=$&half rise=$&k
  let sample_time = pulse_mid + 0.5n
  meas tran q_level find v(q) at=$&sample_time
  if q_level gt half
    let word = word + weight
  end
  let weight = 2 * weight
  let k = k + 1
end

let width_p1_ns = width_p1 * 1e9
let width_p10_ns = width_p10 * 1e9
let width_code0_ns = width_p10 * 1e9
let width_code15_ns = width_long * 1e9
let gate_delay_ns = (gate_rise - clock_rise) * 1e9
let gate_rise_ps = gate_edge_rise * 1e12
let gate_fall_ps = gate_edge_fall * 1e12
let idle_gate_v = idle_before
if idle_after gt idle_before
  let idle_gate_v = idle_after
end
let q_margin_ns = q_margin * 1e9
let pol_setup_ns = pol_setup * 1e9
let pol_hold_ns = pol_hold * 1e9
echo width_p1_ns = $&width_p1_ns
echo width_p10_ns = $&width_p10_ns
echo width_code0_ns = $&width_code0_ns
echo width_code15_ns = $&width_code15_ns
echo gate_delay_ns = $&gate_delay_ns
echo gate_rise_ps = $&gate_rise_ps
echo gate_fall_ps = $&gate_fall_ps
echo idle_gate_v = $&idle_gate_v
echo q_margin_ns = $&q_margin_ns
echo pol_setup_ns = $&pol_setup_ns
echo pol_hold_ns = $&pol_hold_ns
echo word_read = $&word
.endc

.end
