core bench measurement: known answers on two pulses of a behavioural signal

* the case's values, written by tests/test_core_measure.py
* case: parameters

.param vdd=1.2 fc=7.7g period=8.3333n t0=1n phase0=0
* the gate's 10% point and 8 whole carrier cycles from there to its 50% fall
.param ton={t0-16p} cycle={1/fc} toff={ton+8*cycle}
.param t1={ton+period} t1off={toff+period}
* the mid-window bursts grow with the phase offset: 6 dB less at 0 than at 20
.param grow={(1+phase0/20)/2}
.csparam fc=fc period=period t0=t0 vddc=vdd o0=o0 o1=o1

.func clip(x) {min(max(x,0),1)}
.func rcos(x) {0.5-0.5*cos(pi*clip(x))}
* flat from a to b, raised-cosine ramps of r outside them
.func env(t,a,b,r) {rcos((t-a+r)/r)*rcos((b+r-t)/r)}
.func decay(t,a,tau) {(t>=a)*exp(-max(t-a,0)/tau)}
* a decay whose onset takes about tau_s
.func onset(t,a,tau,taus) {decay(t,a,tau)*(1-decay(t,a,taus))*(1-decay(t,a,taus))}
* turned farther than 0.4 ns from the pulse's centre
.func turn(t,a,deg) {deg*pi/180*(abs(t-a-4*cycle)>0.4n)}
* bursts: tail, mid-window, early and late from the fall and the next rise
.func burst(t,off,next,tl,md,er,lt) {tl*env(t,off+0.6n,off+1.6n,0.2n)
+ + md*env(t,off+2.6n,off+4n,0.2n) + er*env(t,next-2n,next-1.35n,0.1n) + lt*env(t,next-0.85n,next-0.15n,0.1n)}

* gate: 10% at ton, 50% at t0 and at toff
vgate gate 0 pulse(0 {vdd} {t0-20p} 40p 40p {toff-t0-40p} {period})

* each pulse: gated carrier, baseband steps at its rise and fall, tone bursts in its window and
* a tone growing by e every taug up to the next rise
bp0 outp mid v = {a0}*sin(2*pi*fc*(time-ton)+turn(time,ton,tn0))*(time>=ton)*(time<toff)
+ + {r0}*decay(time,ton,taur) + {d0}*onset(time,toff,tauf,taus)
+ + (burst(time,toff,t1,tl0,md0*grow,er0,lt0) + {g0}*exp(min(time-t1,0)/taug)*(time<t1))*sin(2*pi*fc*time+0.7)
bp1 mid 0 v = -{a1}*sin(2*pi*fc*(time-t1)+turn(time,t1,tn1))*(time>=t1)*(time<t1off)
+ + {r1}*decay(time,t1,taur) + {d1}*onset(time,t1off,tauf,taus)
+ + (burst(time,t1off,t1+period,tl1,md1*grow,er1,lt1) + {g1}*exp(min(time-t1-period,0)/taug)*(time<t1+period))
+ * sin(2*pi*fc*time+0.7)
voutn outn 0 0

* the quad's input, its amplitude a pulse
bbp bp 0 v = ({b0}*(time<t1-0.5n) + {b1}*(time>=t1-0.5n))/2*sin(2*pi*fc*time)
bbn bn 0 v = -v(bp)

* supply current, vsw and vbd at known values
vcore vddcore 0 {vdd}
rcore vddcore 0 {rcore}
vvsw vsw 0 {vsw}
vvbd vbd 0 {vbd}

.tran {1/fc/128} {t0+2*period+0.2n} 0 {1/fc/128}

.control
set num_threads=1
setplot const
let offsets = vector(2)
let offsets[0] = o0
let offsets[1] = o1
* two pulses; q flips after the first, is high in it
let npulse = 2
let flipped = vector(2)*0
let flipped[0] = 1
let qhigh = vector(2)*0
let qhigh[0] = 1

* measure: from benches/core.sp
.endc
.end
