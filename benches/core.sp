core bench: quad, commutator and driver fed as in the transmitter
.include ip/core.sp
.include ip/bias.sp
.include ip/vco_buf.sp
.include ip/wires/bias.sp
.include ip/wires/vco_buf.sp
.include ip/wires/pulse_gen.sp
.include ip/wires/pol_drv.sp

.param fc=7.7g period=8.3333n t0=2.4n phase0=0
.param tank=0.35 cout=10p skew=0
.csparam fc=fc period=period t0=t0 vddc=vdd

* supply and the ibias pin, as the transmitter bench feeds them
vdd vdd 0 {vdd}
vcore vddcore 0 {vdd}
iib vdd ibias_src 50u
rib ibias_src ibias 1
rleak vdd ibias 1meg

* bias block: vbb, vbd and vsw
xbias vdd 0 ibias vbt vbb vbd vsw bias
xwbias 0 vbt vbb vbd vsw wires_bias

* tank-like carrier, 0.35 V differential about vdd, mid-range of the tank's swing over bands and vtune
vtp tpsrc 0 sin({vdd} {tank/2} {fc} 0 0 {phase0})
vtn tnsrc 0 sin({vdd} {tank/2} {fc} 0 0 {phase0+180})
rtp tpsrc tp 100
rtn tnsrc tn 100

* the buffer and its output network: 150 fF into the quad, 10 kohm to vsw
xbuf vdd 0 tp tn bp bn vbb vsw vco_buf
xwbuf 0 bp bn wires_vco_buf

* pulse_gen's output stages from clean edges: gate rises with ck, falls with chainb 1.0 ns later
vckb ckb 0 pulse({vdd} 0 {t0-0.14n} 40p 40p 4.1n {period})
vn4 n4 0 pulse(0 {vdd} {t0+0.82n} 40p 40p 4.1n {period})
xgate vdd 0 ckb n4 gate goff gate_out
xwpulse gate goff 0 0 wires_pulse_gen

* pol_drv's output inverters from clean edges; q flips 0.4 ns after the fall of pulses 1, 3 and 5
va2 a2 0 pulse(0 {vdd} {t0+1.4n} 40p 40p {2*period-40p} {4*period})
vb2 b2 0 pulse({vdd} 0 {t0+1.4n} 40p 40p {2*period-40p} {4*period})
xmq q a2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmqp q a2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmqb qb b2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmqbp qb b2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xwpol q qb 0 wires_pol_drv

xcore vddcore 0 bp bn gate goff q qb vsw vbd outp outn core

* an uncancelled coupling from bp into a, outside the core: the layout's leakage budget (--at skew=...)
cskew bp xcore.a {skew}

* 50 ohm loads, ac-coupled off chip
ccp outp loadp {cout}
ccn outn loadn {cout}
rlp loadp 0 50
rln loadn 0 50

.subckt gate_out vdd vss ckb n4 gate goff
* pulse_gen's last inverters into the and, with the other gates that they drive
xm3 ck ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm4 ck ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm13 chainb n4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm14 chainb n4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* the delay chain's input and the latch's clocked gates on ck, the end-of-slot inverter on chainb
xm5 n0 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm6 n0 ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm44 vss ck vss vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm51 vss ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm63 e1 chainb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm64 e1 chainb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* the and of clock, chain end and latched fire (held high), the gate driver and goff's replica
xm53 gaten ck and1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm54 and1 chainb and2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm55 and2 vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm56 gaten ck vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xm57 gaten chainb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xm58 gaten vdd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xm59 gate gaten vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm60 gate gaten vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xm61 goff vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm62 goff vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
.ends gate_out

.options method=gear reltol=1e-4
.tran {1/fc/128} {t0+6*period+0.2n} 0 2p

.control
set num_threads=1

* the turn-off phase steps ~61 deg a pulse; the offsets fill the gaps
setplot const
let offsets = vector(3)*20
* six pulses; q flips after 1, 3 and 5, is high in 1, 4 and 5
let npulse = 6
let flipped = vector(6)*0
let flipped[0] = 1
let flipped[2] = 1
let flipped[4] = 1
let qhigh = vector(6)*0
let qhigh[0] = 1
let qhigh[3] = 1
let qhigh[4] = 1

* measure: begin
let leak_all = -200
let leak_window = -200
let leak_floor = -200
let leak_tail = -200
let leak_residue = -200
let leak_flip = -200
let leak_noflip = -200
let bb_rise = 0
let bb_fall = 0
let amp_lo = 1
let amp_hi = 0
let in_mv = 0
let phase_dev = 0
let phase_worst = 180
let power = 0
let rise_ps = 0
let width_ns = 0
let vsw_mv = 0
let vbd_mv = 0
let nrun = 0

while nrun < length(offsets)
  let offset = offsets[nrun]
  alterparam phase0 = $&offset
  reset
  run
  let const.power = -mean(i(vcore))*vddc*1e3
  let const.vsw_mv = mean(v(vsw))*1e3
  let const.vbd_mv = mean(v(vbd))*1e3
  linearize v(outp) v(outn) v(bp) v(bn) v(gate)
  let n = 128
  let dt = 1/fc/n

  * the first gate's rise at 10% and fall at half height, as measure.py; every pulse repeats them
  let ia = floor((t0 - 0.3n)/dt)
  let ib = floor((t0 + 0.5n)/dt)
  let grise = (ib + 1 - mean(v(gate)[ia,ib] gt 0.1*vddc)*(ib - ia + 1))*dt
  let ia = ib
  let ib = floor((t0 + 1.5n)/dt)
  let gfall = (ia + mean(v(gate)[ia,ib] gt vddc/2)*(ib - ia + 1))*dt
  let const.rise_ps = (grise - t0)*1e12
  let const.width_ns = (gfall - grise)*1e9
  let vd = v(outp) - v(outn)
  let vin = v(bp) - v(bn)
  let arg = 2*pi*fc*time + offsets[nrun]*pi/180
  let dc = vd*cos(arg)
  let ds = vd*sin(arg)
  let ic = vin*cos(arg)
  let is = vin*sin(arg)
  let z1 = 0*j(1)
  let z0 = 0*j(1)

  * baseband: each sample's centred mean over one period, from the running integral
  let nr = length(vd) - n
  let sd = integ(vd)
  let vb = (sd[n,nr+n-1] - sd[0,nr-1])/(n*dt)
  let vr = vd[n/2,nr+n/2-1] - vb
  let ar = arg[n/2,nr+n/2-1]
  let rc = vr*cos(ar)
  let rs = vr*sin(ar)

  * the measure's floor: the running mean of what the removal leaves, the curvature of a decay
  let nr2 = nr - n
  let sr = integ(vr)
  let vf = (sr[n,nr2+n-1] - sr[0,nr2-1])/(n*dt)
  let af = arg[n,nr2+n-1]
  let flc = vf*cos(af)
  let fls = vf*sin(af)

  let k = 0
  while k < npulse
    let tr = grise + k*period
    let tf = gfall + k*period

    * pulse peak, one-period demodulation at quarter-period steps
    let peak = 0
    let i0 = floor(tr/dt)
    let iend = floor((tf + 1n)/dt) - n
    while i0 <= iend
      let c = 2*sqrt(mean(rc[i0-n/2,i0+n/2-1])^2 + mean(rs[i0-n/2,i0+n/2-1])^2)
      if c > peak
        let peak = c
      end
      let i0 = i0 + n/4
    end

    * baseband at each edge: the largest period mean wholly within 1 ns after it
    let i0 = floor(tr/dt)
    while i0 <= floor((tr + 1n)/dt) - n
      let b = abs(mean(vd[i0,i0+n-1]))
      if b > bb_rise
        let const.bb_rise = b
      end
      let i0 = i0 + n/4
    end
    let i0 = floor(tf/dt)
    while i0 <= floor((tf + 1n)/dt) - n
      let b = abs(mean(vd[i0,i0+n-1]))
      if b > bb_fall
        let const.bb_fall = b
      end
      let i0 = i0 + n/4
    end

    * leakage, whole tank periods from the tank's first rise 1 ns after the fall, as measure.py;
    * the baseband mean reaches half a period on, so its last period ends half a period before
    * the next rise; the turn-off tail at its start, the steady residue over its last ns
    let lmax = 0
    let lfloor = 0
    let lres = 0
    let wmax = 0
    let wpeak = 0
    let cycle = offsets[nrun]/360
    let i0 = floor((ceil((tf + 1n)*fc + cycle) - cycle)*n + 0.5)
    let ifirst = i0
    let ires = floor((tr + period - 1n)/dt)
    let iend = floor((tr + period)/dt) - n
    while i0 <= iend
      let w = 2*sqrt(mean(dc[i0,i0+n-1])^2 + mean(ds[i0,i0+n-1])^2)
      if w > wmax
        let wmax = w
      end
      if i0 <= iend - n/2
        let c = 2*sqrt(mean(rc[i0-n/2,i0+n/2-1])^2 + mean(rs[i0-n/2,i0+n/2-1])^2)
        if i0 = ifirst
          let lfirst = c
        end
        if c > lmax
          let lmax = c
        end
        if i0 >= ires
          if c > lres
            let lres = c
          end
        end
      end
      if i0 <= iend - n
        let c = 2*sqrt(mean(flc[i0-n,i0-1])^2 + mean(fls[i0-n,i0-1])^2)
        if c > lfloor
          let lfloor = c
        end
      end
      let i0 = i0 + n
    end

    * the window reading before the baseband removal, against its own peak
    let i0 = floor(tr/dt)
    let iend = floor((tf + 1n)/dt) - n
    while i0 <= iend
      let w = 2*sqrt(mean(dc[i0,i0+n-1])^2 + mean(ds[i0,i0+n-1])^2)
      if w > wpeak
        let wpeak = w
      end
      let i0 = i0 + n/4
    end
    let l = 20*log10(lmax/peak)
    let lw = 20*log10(wmax/wpeak)
    let lf = 20*log10(lfloor/peak)
    if lf > leak_floor
      let const.leak_floor = lf
    end
    let ltail = 20*log10(lfirst/peak)
    let lresidue = 20*log10(lres/peak)
    if lw > leak_window
      let const.leak_window = lw
    end
    if ltail > leak_tail
      let const.leak_tail = ltail
    end
    if lresidue > leak_residue
      let const.leak_residue = lresidue
    end

    * phase over the central 0.5 ns
    let i1 = floor((tr + 0.25n)/dt)
    let i2 = i1 + 4*n - 1
    let zk = mean(dc[i1,i2]) - j(mean(ds[i1,i2]))
    if qhigh[k] > 0
      let z1 = z1 + zk
    else
      let z0 = z0 + zk
    end

    if l > leak_all
      let const.leak_all = l
    end
    if flipped[k] > 0
      if l > leak_flip
        let const.leak_flip = l
      end
    else
      if l > leak_noflip
        let const.leak_noflip = l
      end
    end
    if peak < amp_lo
      let const.amp_lo = peak
      let const.in_mv = 2*sqrt(mean(ic[i1,i2])^2 + mean(is[i1,i2])^2)*1e3
    end
    if peak > amp_hi
      let const.amp_hi = peak
    end
    let k = k + 1
  end

  let dphase = ph(z1/z0)*180/pi
  if dphase < 0
    let dphase = dphase + 360
  end
  if abs(dphase - 180) > phase_dev
    let const.phase_dev = abs(dphase - 180)
    let const.phase_worst = dphase
  end
  let const.nrun = nrun + 1
end

setplot const
let amp_mv = amp_lo*1e3
let amp_hi_mv = amp_hi*1e3
let gain_db = 20*log10(amp_mv/in_mv)
let baseband_rise_mv = bb_rise*1e3
let baseband_fall_mv = bb_fall*1e3
echo "amp_mv = $&amp_mv"
echo "amp_hi_mv = $&amp_hi_mv"
echo "in_mv = $&in_mv"
echo "gain_db = $&gain_db"
echo "leak_dbc = $&leak_all"
echo "leak_window_dbc = $&leak_window"
echo "leak_floor_dbc = $&leak_floor"
echo "leak_tail_dbc = $&leak_tail"
echo "leak_residue_dbc = $&leak_residue"
echo "leak_flip_dbc = $&leak_flip"
echo "leak_noflip_dbc = $&leak_noflip"
echo "baseband_rise_mv = $&baseband_rise_mv"
echo "baseband_fall_mv = $&baseband_fall_mv"
echo "phase_deg = $&phase_worst"
echo "gate_delay_ps = $&rise_ps"
echo "gate_width_ns = $&width_ns"
echo "vsw_mv = $&vsw_mv"
echo "vbd_mv = $&vbd_mv"
echo "core_power_mw = $&power"
* measure: end
.endc
.end
