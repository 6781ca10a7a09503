carrier measure: known answers for a gated tone on a baseband decay

.param fc=7.7g period=8.3333n t0=0.4n
.param amp=36m step=20m tau=1n tone=0 tphase=30
.csparam fc=fc period=period t0=t0

* a 1.0 ns gated sine, then a decaying step from its fall, and a steady tone over all
bsig out 0 v = {amp}*sin(2*pi*{fc}*(time-{t0}))*(time>={t0})*(time<{t0}+1n)
+ + {step}*exp(-(time-{t0}-1n)/{tau})*(time>={t0}+1n)
+ + {tone}*sin(2*pi*{fc}*time+{tphase}*pi/180)
rout out 0 1k

.tran {1/fc/128} {t0+period} 0 {1/fc/128}

.control
set num_threads=1
setplot const
let taus = vector(5)*0.5n
let taus[0] = 0.5n
let taus[1] = 1n
let taus[2] = 2n
let taus[3] = 1n
let taus[4] = 1n
let tones = vector(5)*0
let tones[3] = 36u
let tones[4] = 36u
let tphases = vector(5)*0
let tphases[3] = 30
let tphases[4] = 120
let results = vector(5)*0
let windows = vector(5)*0
let nrun = 0

while nrun < 5
  let tauk = taus[nrun]
  let tonek = tones[nrun]
  let phk = tphases[nrun]
  alterparam tau = $&tauk
  alterparam tone = $&tonek
  alterparam tphase = $&phk
  reset
  run
  linearize v(out)
  let n = 128
  let dt = 1/fc/n
  let vd = v(out)
  let arg = 2*pi*fc*time
  let dc = vd*cos(arg)
  let ds = vd*sin(arg)

  * baseband: each sample's centred mean over one period, from the running integral
  let nr = length(vd) - n
  let sd = integ(vd)
  let vb = (sd[n,nr+n-1] - sd[0,nr-1])/(n*dt)
  let vr = vd[n/2,nr+n/2-1] - vb
  let ar = arg[n/2,nr+n/2-1]
  let rc = vr*cos(ar)
  let rs = vr*sin(ar)

  let tr = t0
  let tf = tr + 1n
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
  let lmax = 0
  let wmax = 0
  let i0 = ceil((tf + 1n)/dt)
  let iend = floor((tr + period)/dt) - n
  while i0 <= iend
    if i0 <= iend - n/2
      let c = 2*sqrt(mean(rc[i0-n/2,i0+n/2-1])^2 + mean(rs[i0-n/2,i0+n/2-1])^2)
      if c > lmax
        let lmax = c
      end
    end
    let w = 2*sqrt(mean(dc[i0,i0+n-1])^2 + mean(ds[i0,i0+n-1])^2)
    if w > wmax
      let wmax = w
    end
    let i0 = i0 + n/4
  end
  let const.results[nrun] = 20*log10(lmax/peak)
  let const.windows[nrun] = 20*log10(wmax/peak)
  let const.nrun = nrun + 1
end

setplot const
let decay_tau05_dbc = results[0]
let decay_tau1_dbc = results[1]
let decay_tau2_dbc = results[2]
let tone30_dbc = results[3]
let tone120_dbc = results[4]
let window_tau1_dbc = windows[1]
echo "decay_tau05_dbc = $&decay_tau05_dbc"
echo "decay_tau1_dbc = $&decay_tau1_dbc"
echo "decay_tau2_dbc = $&decay_tau2_dbc"
echo "tone30_dbc = $&tone30_dbc"
echo "tone120_dbc = $&tone120_dbc"
echo "window_tau1_dbc = $&window_tau1_dbc"
.endc
.end
