tyrgate pulse generator's width trim, codes 0 to 15 one a pulse, loaded by the quad and the commutator

.include ip/wires/pulse_gen.sp

* clock from a 50 ohm source
vclock clock_source vss pulse(0 {vdd} 2n 50p 50p 4.11667n 8.33333n)
rclock clock_source clk 50

* reset released before the first edge; fire held, so every slot pulses
vreset reset_source vss pwl(0 0 0.9n 0 1n {vdd})
rreset reset_source rst_n 1k
vfire fire_source vss {vdd}
rfire fire_source fire 1k
vlow low vss 0
vhigh high vss {vdd}

* code k for the pulse at the clock's edge k + 1, each bit moving 5.5 ns before that edge, after the
* last pulse and before the clock falls, so the chain's whole rise runs on the new code
vtrim3 trim_source3 vss pwl(0 {vdd} 4.83n {vdd} 4.93n 0 71.50n 0 71.60n {vdd})
vtrim2 trim_source2 vss pwl(0 {vdd} 4.83n {vdd} 4.93n 0 38.17n 0 38.27n {vdd} 71.50n {vdd} 71.60n 0
+ 104.83n 0 104.93n {vdd})
vtrim1 trim_source1 vss pwl(0 {vdd} 4.83n {vdd} 4.93n 0 21.50n 0 21.60n {vdd} 38.17n {vdd} 38.27n 0
+ 54.83n 0 54.93n {vdd} 71.50n {vdd} 71.60n 0 88.17n 0 88.27n {vdd} 104.83n {vdd} 104.93n 0 121.50n
+ 0 121.60n {vdd})
vtrim0 trim_source0 vss pwl(0 {vdd} 4.83n {vdd} 4.93n 0 13.17n 0 13.27n {vdd} 21.50n {vdd} 21.60n 0
+ 29.83n 0 29.93n {vdd} 38.17n {vdd} 38.27n 0 46.50n 0 46.60n {vdd} 54.83n {vdd} 54.93n 0 63.17n 0
+ 63.27n {vdd} 71.50n {vdd} 71.60n 0 79.83n 0 79.93n {vdd} 88.17n {vdd} 88.27n 0 96.50n 0 96.60n
+ {vdd} 104.83n {vdd} 104.93n 0 113.17n 0 113.27n {vdd} 121.50n {vdd} 121.60n 0 129.83n 0 129.93n
+ {vdd})
rtrim3 trim_source3 trim3 1k
rtrim2 trim_source2 trim2 1k
rtrim1 trim_source1 trim1 1k
rtrim0 trim_source0 trim0 1k

xpulse vdd vss clk fire rst_n trim3 trim2 trim1 trim0 gate goff pend pulse_gen
xpulse_wires gate goff pend vss wires_pulse_gen
xcore vdd vss bp bn gate goff low high vsw vbd outp outn core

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

vvdd vdd vss {vdd}
vvss vss 0 0

.csparam half = {vdd/2}
.options method=gear reltol=1e-4 rshunt=1e10 klu
* the last pulse, code 15, rises 135.7 ns in and runs to 1.75 ns at slow_cold; the clock falls at 139.5 ns
* no carrier runs here, so the step is left to the truncation error up to 10 ps: widths within 0.2% and
* trim_inl_lsb within 0.001 of a 2 ps step (tt)
.tran 2p 139.3n 0 10p

.control
set num_threads=1
save v(gate)
run

* each code's width against the line through codes 0 and 15; pulse 1 ran on code 15
let width = vector(16)
let k = 0
while k lt 16
  let pulse = k + 2
  meas tran code_width trig v(gate) val=$&half rise=$&pulse targ v(gate) val=$&half fall=$&pulse
  let width[k] = code_width
  let k = k + 1
end
let trim_step = (width[15] - width[0]) / 15
let trim_line = width[0] + vector(16) * trim_step
let trim_inl = vecmax(abs(width - trim_line)) / trim_step
let trim_dnl_min = vecmin(width[1,15] - width[0,14]) / trim_step - 1
let trim_step_ps = trim_step * 1e12
let width_code0_ns = width[0] * 1e9
let width_code15_ns = width[15] * 1e9
echo trim_step_ps = $&trim_step_ps
echo trim_inl_lsb = $&trim_inl
echo trim_dnl_min_lsb = $&trim_dnl_min
echo trim_code0_ns = $&width_code0_ns
echo trim_code15_ns = $&width_code15_ns
.endc

.end
