* pfdcp: static phase error and reference spur of refbuf, pfd, cp and lpf
* Kvco is the top of the oscillator's budget (320 MHz/V), the worst case for the spur.
.param kvco=320meg ndiv=32 fref=200e6 tref={1/fref} t0=0.5n
.param vset=0.6 toff=0 dstep=20p kloop=0 tsw=1 swon=1 frcon=0 trel=1
.csparam kvco={kvco}
.csparam tref={tref}
.csparam t0={t0}

* supply and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Xbias vdd vss pd ib_cp ib_vco ib_qdiv ib_buf1 ib_buf2 ib_fb ib_dum vr_lo vr_mid vr_hi bias
Xlvco ib_vco ib_vco vss vss sg13_lv_nmos w=8u l=0.5u ng=4
Xlqd ib_qdiv ib_qdiv vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xlb1 ib_buf1 ib_buf1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xlb2 ib_buf2 ib_buf2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xlfb ib_fb ib_fb vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xldm ib_dum ib_dum vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* pump code 24, no force
Vc0 icp0 0 0
Vc1 icp1 0 0
Vc2 icp2 0 0
Vc3 icp3 0 {vdd}
Vc4 icp4 0 {vdd}
* force on vr_mid until trel in the release run
Vfrc frc 0 pwl(0 {vdd*frcon} {trel} {vdd*frcon} {trel+50p} 0)
Vfs0 fsel0 0 0
Vfs1 fsel1 0 0

* reference
Vref refs 0 pulse(0 {vdd} {t0-25p} 50p 50p {tref/2-50p} {tref})
Rref refs ref 50
Xrefbuf vdd vss ref refb clk refbuf
Xlclk clk vss cparasitic c=20f

* detector, pump and filter
Xpfd vdd vss refb div up upb dn dnb pfd
* Pin both halves reset for the operating point. Left free, it lands with both halves
* half set, and the pump's replica buffer then takes tens of ns to recover.
.ic v(xpfd.xsu.b)={vdd} v(xpfd.xsd.b)={vdd}
Xcp vdd vss up upb dn dnb ib_cp icp0 icp1 icp2 icp3 icp4 frc fsel0 fsel1 vr_lo vr_mid vr_hi vcp frcs frcsb cp
Xlpf vcp vctrl frcs frcsb vdd vss lpf

* oscillator varactor at vctrl
Cvar vctrl vss 0.2p

* stiff force on vcp
* It holds vcp for the charge measurement and opens at tsw, mid-cycle, for the closed loop.
Vim vcp vf 0
Sforce vf vs swc 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=1m roff=1e13
Vs vs 0 {vset}
Vsw swc 0 pwl(0 {swon} {tsw} {swon} {tsw+10p} 0)

* behavioural oscillator and divider
* Phase is in divider cycles. The loop term is off until the force opens, so that the
* operating point does not depend on it. tofs shifts div by dstep between the second
* and third reference edges.
Bdev 0 dph I={kloop/ndiv}*(v(vctrl)-{vset})*u(time-{tsw})
Cdev dph 0 1
Rdev dph 0 1e12
Vtofs tofs 0 pwl(0 {toff} {t0+1.4*tref} {toff} {t0+1.4*tref+10p} {toff+dstep})
Bph ph 0 V={fref}*(time-{t0}-v(tofs))+v(dph)
Bdivs divs 0 V={vdd/2}*(1+tanh(25*sin(2*pi*v(ph))))

* divider output driver, as in pcnt
Rdrv divs dg 200
Xd1n db dg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xd1p db dg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xd2n div db vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xd2p div db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xlwdiv div vss cparasitic c=5f

* bench copy of R1 at the filter's common mode
Vr1p r1p 0 0.625
Xr1a r1p r1a vss rppd w=1u l=6.7u
Xr1b r1a r1b vss rppd w=1u l=6.7u
Xr1c r1b r1c vss rppd w=1u l=6.7u
Xr1d r1c r1n vss rppd w=1u l=6.7u
Vr1n r1n 0 0.575

* f_ref component of vctrl
Bcos vcos 0 V=v(vctrl)*cos(2*pi*{fref}*time)
Bsin vsin 0 V=v(vctrl)*sin(2*pi*{fref}*time)

.control
set num_threads=1

* Vectors made after a tran live in its plot, so declare here all that outlive one.
let points = vector(5)
let points[0] = 0.35
let points[1] = 0.45
let points[2] = 0.6
let points[3] = 0.75
let points[4] = 0.85
let spe_max = -1
let spe_worst = 0
let toff_worst = 0
let toff_mid = 0
let shift = 1e30
let t_rel = t0 + 2.5*tref
let t_shift = t_rel + 100e-9
let v_worst = -1
let icp_mid = -1
let r1 = -1
let failed = 0
let ta = t0 + tref - 1e-9
let tb = ta + tref
let tc = tb + tref
let toff_a = -15e-12
let tsw_c = t0 + 0.5*tref
let te = ta + 4*tref
let tl = te - tref
let spur = 1
let amp = -1

* zero-charge search
* Cycle 1 settles the pump's replica loop. Cycles 2 and 3 carry div at toff_a and
* toff_a + 20 ps, and the charge of each whole cycle is taken. The gain is not flat over
* tens of ps, so each point is bracketed around the zero found at the one before.
let k = 0
while k < 5
  let vp = points[k]
  alterparam vset = $&vp
  alterparam toff = $&toff_a
  alterparam dstep = 20p
  alterparam kloop = 0
  alterparam tsw = 1
  reset

  * A 5 ps step gives the charge of a 2 ps step within 0.01 fC, in half the time.
  tran 5p $&tc 0 5p
  let vh = 0.5*v(vdd)[0]
  let ra = -1
  let da = -1
  let rb = -1
  let db = -1
  let ua = -1
  let na = -1
  let qa = 1e30
  let qb = 1e30
  meas tran ra when v(refb)=$&vh rise=2
  meas tran da when v(div)=$&vh rise=2
  meas tran rb when v(refb)=$&vh rise=3
  meas tran db when v(div)=$&vh rise=3
  meas tran ua when v(up)=$&vh rise=1 from=$&ta to=$&tb
  meas tran na when v(dn)=$&vh rise=1 from=$&ta to=$&tb
  meas tran qa integ i(vim) from=$&ta to=$&tb
  meas tran qb integ i(vim) from=$&tb to=$&tc
  if ra < 0 or da < 0 or rb < 0 or db < 0 or ua < 0 or na < 0 or qa > 1 or qb > 1
    echo pfdcp: measurement failed at vctrl $&vp
    let failed = 1
    break
  end
  let skew_a = da - ra
  let skew_b = db - rb
  let slope = (qb - qa)/(skew_b - skew_a)
  if slope < 1e-6
    echo pfdcp: no pump gain at vctrl $&vp
    let failed = 1
    break
  end
  if k = 2
    let icp_mid = slope
    let r1 = 0.05/(-i(vr1p)[0])
  end

  * signed error: positive when div lags refb at zero net charge
  let spe = skew_a - qa/slope
  let spe_p = spe*1e12
  let slope_u = slope*1e6
  let qa_f = qa*1e15
  let qb_f = qb*1e15
  echo point vctrl $&vp V: spe $&spe_p ps, gain $&slope_u uA, charge $&qa_f and $&qb_f fC
  if abs(spe) > spe_max
    let spe_max = abs(spe)
    let spe_worst = spe
    let v_worst = vp
    let toff_worst = toff_a + spe - skew_a
  end
  if k = 2
    let toff_mid = toff_a + spe - skew_a
  end
  let toff_a = toff_a + spe - skew_a - 10e-12
  let k = k + 1
end

* closed loop at the worst point
* It starts in lock, the filter at vset and div at the zero-charge offset, and the force
* opens half a cycle after the first edge. The f_ref component is taken over cycles 2 to 5.
if failed = 0
  alterparam vset = $&v_worst
  alterparam toff = $&toff_worst
  alterparam dstep = 0
  alterparam kloop = $&kvco
  alterparam tsw = $&tsw_c
  reset
  tran 5p $&te 0 5p
  let fc = 1e30
  let fs = 1e30
  let vfirst = 1e30
  let vlast = 1e30
  meas tran fc integ v(vcos) from=$&ta to=$&te
  meas tran fs integ v(vsin) from=$&ta to=$&te
  meas tran vfirst avg v(vctrl) from=$&ta to=$&tb
  meas tran vlast avg v(vctrl) from=$&tl to=$&te
  if fc > 1 or fs > 1 or vfirst > 1e3 or vlast > 1e3
    echo pfdcp: ripple measurement failed
    let failed = 1
  else

    * remove the loop's residual drift, a ramp about the window's centre
    let w = 2*pi/tref
    let tm = 0.5*(ta + te)
    let drift = (vlast - vfirst)/(3*tref)
    let fc = fc - drift*(te - ta)*sin(w*tm)/w
    let fs = fs + drift*(te - ta)*cos(w*tm)/w
    let amp = sqrt(fc^2 + fs^2)*2/(te - ta)
    let spur = 20*log10(kvco*amp*tref/2)
  end
end

* force release in lock
* The pump is forced onto vr_mid for two cycles with the PFD running at the zero-charge
* offset of the 0.6 V point, and the loop open, so vcp's drift after the release is the
* pump's own recovery.
if failed = 0
  alterparam vset = 0.6
  alterparam toff = $&toff_mid
  alterparam dstep = 0
  alterparam kloop = 0
  alterparam swon = 0
  alterparam frcon = 1
  alterparam trel = $&t_rel
  reset

  * A 10 ps step gives the shift of a 5 ps step within 0.03 mV, in half the time.
  tran 10p $&t_shift 0 10p
  let v_rel = 1e30
  let v_end = 1e30
  meas tran v_rel find v(vcp) at=$&t_rel
  meas tran v_end find v(vcp) at=$&t_shift
  if v_rel > 1e3 or v_end > 1e3
    echo pfdcp: release measurement failed
    let failed = 1
  else
    let shift = v_end - v_rel
  end
end

if failed = 0
  let spe_ps = spe_max*1e12
  let spe_signed_ps = spe_worst*1e12
  let ripple_uv = amp*1e6
  let icp_ua = icp_mid*1e6
  let icp_r1_v = icp_mid*r1
  let r1_kohm = r1*1e-3
  echo vctrl_worst_v = $&v_worst
  echo spe_signed_ps = $&spe_signed_ps
  echo spe_ps = $&spe_ps
  echo ripple_uv = $&ripple_uv
  echo spur_dbc = $&spur
  echo icp_ua = $&icp_ua
  echo r1_kohm = $&r1_kohm
  echo icp_r1_v = $&icp_r1_v
  let release_shift_mv = shift*1e3
  echo release_shift_mv = $&release_shift_mv
end
.endc
.end
