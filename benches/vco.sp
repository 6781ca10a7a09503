vco: band and tuning sweep, start-up and device voltages of the vco group

.include ip/wires/vco.sp
.include ip/wires/vco_buf.sp
.include ip/wires/bias.sp
.include benches/tank_noise.sp

.param b0=0 b1=0 vsel=0
.param vt={0.1 + vsel*(vdd-0.2)}

* supply, 1 ns ramp through the bond
vsup sup 0 pwl(0 0 1n {vdd})
rsup sup sup1 0.5
lsup sup1 vdd 1n
vss vss 0 0

* reference current
iref sup ibias 50u
rref sup ibias 1meg

* loop filter impedance on vtune
vtun vtsrc 0 {vt}
rtun vtsrc vtune 10k
ctun vtune 0 10p

* band pins
vband0 b0src 0 {b0*vdd}
rband0 b0src band0 1k
vband1 b1src 0 {b1*vdd}
rband1 b1src band1 1k

* vco group
xbias vdd vss ibias vbt vbb vbd vsw bias
xv vdd vss tp tn vtune band1 band0 vbt vco
xl tp tn vdd coil
xbuf vdd vss tp tn bp bn vbb vsw vco_buf
xwv vss tp tn vtune band1 band0 wires_vco
xwb vss bp bn wires_vco_buf
xwbias vss vbt vbb vbd vsw wires_bias

* load: the quad held off, and its downstream path as a lumped estimate
xquad vss bp bn gate gate a b vsw gate_quad
rgate gate 0 1k
ca a vss 60f
cb b vss 60f

* tank noise estimate (see tank_noise.sp); trrandom repeats for a given seed
itank tp tn dc 0 trrandom(2 {tank_noise_step} 0 {tank_noise_rms*noise_scale} 0)

.options method=gear reltol=1e-4

.control
set num_threads=1
define mx(a, b) (a + b + abs(a - b)) / 2
define mn(a, b) (a + b - abs(a - b)) / 2
save sup tp tn bp bn vsup#branch xv.vgp xv.vgn xv.tail xv.x0p xv.x0n xv.x1p xv.x1n xbuf.dp xbuf.dn
let tend = 16n
let twin = 12n
let tramp = 1n
let blk = 150

setplot const
let fr = vector(8)*0
let ampd = vector(8)*0
let ampb = vector(8)*0
let tst = vector(8)*0
let pwr = vector(8)*0
let vvar = vector(8)*0
let vpair = vector(8)*0
let vtail = vector(8)*0
let vbank = vector(8)*0
let vbuf = vector(8)*0
let tquiet = 0

* one run per band code and tuning end, then a quiet start-up run at the lowest frequency
let nrun = 9
let r = 0
while r < nrun
  if r < 8
    let kb1 = floor(r/4)
    let kb0 = floor(r/2) - 2*kb1
    let kvs = r - 2*floor(r/2)
    alterparam noise_scale=1
  else
    let kmin = 0
    let fmin = 1e12
    let j = 0
    while j < 8
      if fr[j] > 0
        if fr[j] < fmin
          let fmin = fr[j]
          let kmin = j
        end
      end
      let j = j + 1
    end
    let kb1 = floor(kmin/4)
    let kb0 = floor(kmin/2) - 2*kb1
    let kvs = kmin - 2*floor(kmin/2)
    alterparam noise_scale=0.1
  end
  alterparam b1=$&kb1
  alterparam b0=$&kb0
  alterparam vsel=$&kvs
  reset
  tran 1p $&tend 0 2p

  let vdm = vecmax(v(tp)-v(xv.tail))
  let vdm = mx(vecmax(v(tn)-v(xv.tail)), vdm)
  let vdm = mx(vecmax(abs(v(tp)-v(tn))), vdm)
  let vdm = mx(vecmax(v(tp)), vdm)
  let vdm = mx(vecmax(v(tn)), vdm)
  let vgm = mx(vecmax(abs(v(xv.vgp))), vecmax(abs(v(xv.vgn))))
  let vtm = vecmax(v(xv.tail))
  let vbk = vecmax(v(xv.x0p))
  let vbk = mx(vecmax(v(xv.x0n)), vbk)
  let vbk = mx(vecmax(v(xv.x1p)), vbk)
  let vbk = mx(vecmax(v(xv.x1n)), vbk)
  let vbm = mx(vecmax(v(xbuf.dp)), vecmax(v(xbuf.dn)))
  let vd = v(tp) - v(tn)
  let bd = v(bp) - v(bn)
  let psup = -vsup#branch * v(sup)
  linearize vd bd psup

  let n = length(vd)
  let iw = floor(twin/1p)
  let amp = vecmax(abs(vd[iw, n-1]))
  let bamp = vecmax(abs(bd[iw, n-1]))
  let pw = mean(psup[iw, n-1])

* frequency from the rising zero crossings in the window, interpolated
  let f = 0
  if amp > 0.2
    let x = vd[iw, n-2]
    let y = vd[iw+1, n-1]
    let fl = (x le 0) * (y gt 0)
    let tc = time[iw, n-2] + 1p * (-x) / (y - x + 1 - fl)
    let ncr = mean(fl) * length(fl)
    let tlast = vecmax(fl * tc)
    let tfirst = vecmin(fl * tc + (1 - fl))
    let f = (ncr - 1) / (tlast - tfirst)
  end

* start-up: the first crossing of 90% of the settled amplitude after the last
* 150 ps block that stayed under it; a tank under 0.2 V diff never counts as started
  let ts = 1000n
  if amp > 0.2
    let thr = mx(0.9 * amp, 0.2)
    let avd = abs(vd)
    let i0 = floor(tramp/1p)
    let ilow = i0
    let i = i0
    while i < n - blk
      if vecmax(avd[i, i+blk-1]) < thr
        let ilow = i
      end
      let i = i + blk
    end
    let seg = avd[ilow, n-1]
    let hit = seg ge thr
    let ts = vecmin(hit * time[ilow, n-1] + (1 - hit)) - tramp
  end

  if r < 8
    let fr[r] = f
    let ampd[r] = amp
    let ampb[r] = bamp
    let tst[r] = ts
    let pwr[r] = pw
    let vvar[r] = vgm
    let vpair[r] = vdm
    let vtail[r] = vtm
    let vbank[r] = vbk
    let vbuf[r] = vbm
  else
    let tquiet = ts
  end
  destroy all
  let r = r + 1
end

setplot const
let dead = 0
let j = 0
while j < 8
  if fr[j] le 0
    let dead = 1
  end
  let j = j + 1
end

* band k is code band1*2+band0; a higher code adds capacitance
let flo = vector(4)
let fhi = vector(4)
let k = 0
while k < 4
  let fa = fr[2*k]
  let fb = fr[2*k+1]
  let flo[k] = mn(fa, fb) / 1e9
  let fhi[k] = mx(fa, fb) / 1e9
  let k = k + 1
end
let f_lo_ghz = vecmin(flo)
let f_hi_ghz = vecmax(fhi)
let ov = vector(3)
let k = 0
while k < 3
  let ov[k] = (fhi[k+1] - flo[k]) * 1000
  let k = k + 1
end
let overlap_mhz = vecmin(ov)
if dead > 0
  let f_lo_ghz = 99
  let f_hi_ghz = 0
  let overlap_mhz = -9999
end

let kmin = 0
let fmin = 1e12
let j = 0
while j < 8
  if fr[j] > 0
    if fr[j] < fmin
      let fmin = fr[j]
      let kmin = j
    end
  end
  let j = j + 1
end
let startup_ns = tst[kmin] * 1e9
let startup_quiet_ns = tquiet * 1e9
if dead > 0
  let startup_ns = 1000
end

echo "f_lo_ghz = $&f_lo_ghz"
echo "f_hi_ghz = $&f_hi_ghz"
echo "overlap_mhz = $&overlap_mhz"
let f_b0_lo_ghz = flo[0]
let f_b0_hi_ghz = fhi[0]
echo "f_b0_lo_ghz = $&f_b0_lo_ghz"
echo "f_b0_hi_ghz = $&f_b0_hi_ghz"
let f_b1_lo_ghz = flo[1]
let f_b1_hi_ghz = fhi[1]
echo "f_b1_lo_ghz = $&f_b1_lo_ghz"
echo "f_b1_hi_ghz = $&f_b1_hi_ghz"
let f_b2_lo_ghz = flo[2]
let f_b2_hi_ghz = fhi[2]
echo "f_b2_lo_ghz = $&f_b2_lo_ghz"
echo "f_b2_hi_ghz = $&f_b2_hi_ghz"
let f_b3_lo_ghz = flo[3]
let f_b3_hi_ghz = fhi[3]
echo "f_b3_lo_ghz = $&f_b3_lo_ghz"
echo "f_b3_hi_ghz = $&f_b3_hi_ghz"
print fr ampd tst
echo "startup_ns = $&startup_ns"
echo "startup_quiet_ns = $&startup_quiet_ns"

* band 00 at both tuning ends
let tank_se_vlo_mv = ampd[0] * 500
let tank_se_vhi_mv = ampd[1] * 500
let tank_se_min_mv = vecmin(ampd) * 500
let buf_diff_vlo_mv = ampb[0] * 1000
let buf_diff_vhi_mv = ampb[1] * 1000
let vmax_varactor_v = mx(vvar[0], vvar[1])
let vmax_pair_v = mx(vpair[0], vpair[1])
let vmax_tail_v = mx(vtail[0], vtail[1])
let vmax_bank_v = mx(vbank[0], vbank[1])
let vmax_buf_v = mx(vbuf[0], vbuf[1])
let power_vco_mw = pwr[0] * 1000
echo "tank_se_vlo_mv = $&tank_se_vlo_mv"
echo "tank_se_vhi_mv = $&tank_se_vhi_mv"
echo "tank_se_min_mv = $&tank_se_min_mv"
echo "buf_diff_vlo_mv = $&buf_diff_vlo_mv"
echo "buf_diff_vhi_mv = $&buf_diff_vhi_mv"
echo "vmax_varactor_v = $&vmax_varactor_v"
echo "vmax_pair_v = $&vmax_pair_v"
echo "vmax_tail_v = $&vmax_tail_v"
echo "vmax_bank_v = $&vmax_bank_v"
echo "vmax_buf_v = $&vmax_buf_v"
echo "power_vco_mw = $&power_vco_mw"
.endc

.end
