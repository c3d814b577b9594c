* pfdcp: static phase error and reference spur of refbuf, pfd, cp and lpf
* Kvco is the top of the oscillator's budget (320 MHz/V), the worst case for the spur.
.include benches/lib/trim_codes.sp
.param kvco=320meg ndiv=32 fref=200e6 tref={1/fref} t0=0.5n
.param vset=0.6 toff=0 dstep=20p dstep2=0 dstep3=0 dstep4=0 kloop=0 tsw=1 swon=1 frcon=0
.param trel=1 code={code_lo}
.csparam kvco={kvco}
.csparam tref={tref}
.csparam t0={t0}
.csparam code_lo={code_lo}
.csparam code_hi={code_hi}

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

* pump code from the code parameter, no force
Vc0 icp0 0 {vdd*(code - 2*floor(code/2))}
Vc1 icp1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vc2 icp2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vc3 icp3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vc4 icp4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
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
Xwd vdd vss up dn wide widedet
Xlwide wide vss cparasitic c=20f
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
* The split run steps it again after the third, fourth and fifth edges.
Vtofs tofs 0 pwl(0 {toff} {t0+1.4*tref} {toff} {t0+1.4*tref+10p} {toff+dstep}
+ {t0+2.4*tref} {toff+dstep} {t0+2.4*tref+10p} {toff+dstep+dstep2}
+ {t0+3.4*tref} {toff+dstep+dstep2} {t0+3.4*tref+10p} {toff+dstep+dstep2+dstep3}
+ {t0+4.4*tref} {toff+dstep+dstep2+dstep3} {t0+4.4*tref+10p} {toff+dstep+dstep2+dstep3+dstep4})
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

* mismatch probe
* Two equal devices carry exactly equal currents only without mismatch, so the deck can
* tell a mismatch sample and leave out the runs that no sampled row reads.
Vmm1 vdd mm1 0
Vmm2 vdd mm2 0
Xmm1 mm1 mmg vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmm2 mm2 mmg vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Vmmg mmg 0 0.6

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
let codes = vector(2)
let codes[0] = code_lo
let codes[1] = code_hi
let spe_code = vector(2)
let spe_signed_code = vector(2)
let v_code = vector(2)
let toff_code = vector(2)
let toff_mid_code = vector(2)
let spe_max = -1
let spe_worst = 0
let toff_worst = 0
let toff_mid = 0
let code_worst = -1
let shift = 1e30
let t_rel = t0 + 2.5*tref
let t_shift = t_rel + 100e-9
let v_worst = -1
let icp_mid = -1
let r1 = -1
let failed = 0
let sample = -1
let ta = t0 + tref - 1e-9
let tb = ta + tref
let tc = tb + tref
let tsw_c = t0 + 0.5*tref
let te = ta + 4*tref
let tl = te - tref
let tf = ta + 5*tref
let spur = 1
let amp = -1
let i_up = -1
let i_dn = -1
let reset_w = -1
let gain_zero = -1
let skews = vector(5)
let slope = -1
let charges = vector(5)

* zero-charge search at both codes
* Cycle 1 settles the pump's replica loop. Cycles 2 and 3 carry div at toff_a and
* toff_a + 20 ps, and the charge of each whole cycle is taken. The gain is not flat over
* tens of ps, so each point is bracketed around the zero found at the one before.
let c = 0
while c < 2
  let code_now = codes[c]
  alterparam code = $&code_now
  let spe_code[c] = -1
  let toff_a = -15e-12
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
    * A mismatch sample takes the gain of its first point at the later points and
    * runs two cycles there, which moves its figure by well under 0.5 ps.
    let t_end = tc
    if sample = 1 and k > 0
      let t_end = tb
    end
    tran 5p $&t_end 0 5p
    if sample < 0
      let i_probe = abs(i(vmm1)[0])
      let sample = abs(i(vmm1)[0] - i(vmm2)[0]) gt 1e-9*i_probe
      if i_probe < 1e-6
        echo pfdcp: the mismatch probe carries no current
        let failed = 1
        break
      end
    end
    let vh = 0.5*v(vdd)[0]
    let ra = -1
    let da = -1
    let ua = -1
    let na = -1
    let qa = 1e30
    meas tran ra when v(refb)=$&vh rise=2
    meas tran da when v(div)=$&vh rise=2
    meas tran ua when v(up)=$&vh rise=1 from=$&ta to=$&tb
    meas tran na when v(dn)=$&vh rise=1 from=$&ta to=$&tb
    meas tran qa integ i(vim) from=$&ta to=$&tb
    if ra < 0 or da < 0 or ua < 0 or na < 0 or qa > 1
      echo pfdcp: measurement failed at code $&code_now, vctrl $&vp
      let failed = 1
      break
    end
    let skew_a = da - ra
    if t_end = tc
      let rb = -1
      let db = -1
      let qb = 1e30
      meas tran rb when v(refb)=$&vh rise=3
      meas tran db when v(div)=$&vh rise=3
      meas tran qb integ i(vim) from=$&tb to=$&tc
      if rb < 0 or db < 0 or qb > 1
        echo pfdcp: measurement failed at code $&code_now, vctrl $&vp
        let failed = 1
        break
      end
      let skew_b = db - rb
      let slope = (qb - qa)/(skew_b - skew_a)
    else
      let qb = 0
    end
    if slope < 1e-6
      echo pfdcp: no pump gain at code $&code_now, vctrl $&vp
      let failed = 1
      break
    end
    if k = 2 and c = 0
      let r1 = 0.05/(-i(vr1p)[0])
    end

    * signed error: positive when div lags refb at zero net charge
    let spe = skew_a - qa/slope
    let spe_p = spe*1e12
    let slope_u = slope*1e6
    let qa_f = qa*1e15
    let qb_f = qb*1e15
    echo point code $&code_now vctrl $&vp V: spe $&spe_p ps, gain $&slope_u uA, charge $&qa_f and $&qb_f fC
    if abs(spe) > spe_code[c]
      let spe_code[c] = abs(spe)
      let spe_signed_code[c] = spe
      let v_code[c] = vp
      let toff_code[c] = toff_a + spe - skew_a
    end
    if abs(spe) > spe_max
      let spe_max = abs(spe)
      let spe_worst = spe
      let v_worst = vp
      let code_worst = code_now
      let toff_worst = toff_a + spe - skew_a
      let gain_zero = slope
    end
    if k = 2
      let toff_mid_code[c] = toff_a + spe - skew_a
    end
    if k = 2 and c = 1
      let icp_mid = slope
    end
    let toff_a = toff_a + spe - skew_a - 10e-12
    let k = k + 1
  end
  if failed = 1
    break
  end
  let c = c + 1
end
if code_worst = code_hi
  let toff_mid = toff_mid_code[1]
else
  let toff_mid = toff_mid_code[0]
end

* split of the error at the worst point
* Cycle 2 sits at the zero and gives the overlap of up and dn. Cycles 3 to 6 carry div
* at skews of -40, -20, +20 and +40 ps, so that one pulse is the longer in each, and the
* charge steps give the down and up currents apart. Samples skip it.
if failed = 0 and sample = 0
  let d1 = -40e-12 - spe_worst
  alterparam code = $&code_worst
  alterparam vset = $&v_worst
  alterparam toff = $&toff_worst
  alterparam dstep = $&d1
  alterparam dstep2 = 20p
  alterparam dstep3 = 40p
  alterparam dstep4 = 20p
  reset
  tran 5p $&tf 0 5p
  let vh = 0.5*v(vdd)[0]
  let ur = -1
  let uf = -1
  let nr = -1
  let nf = -1
  meas tran ur when v(up)=$&vh rise=1 from=$&ta to=$&tb
  meas tran uf when v(up)=$&vh fall=1 from=$&ta to=$&tb
  meas tran nr when v(dn)=$&vh rise=1 from=$&ta to=$&tb
  meas tran nf when v(dn)=$&vh fall=1 from=$&ta to=$&tb
  if ur < 0 or uf < 0 or nr < 0 or nf < 0
    echo pfdcp: overlap measurement failed
    let failed = 1
  end
  let j = 0
  while j < 5 and failed = 0
    let edge = j + 2
    let tj = ta + j*tref
    let tk = tj + tref
    let rj = -1
    let dj = -1
    let qj = 1e30
    meas tran rj when v(refb)=$&vh rise=$&edge
    meas tran dj when v(div)=$&vh rise=$&edge
    meas tran qj integ i(vim) from=$&tj to=$&tk
    if rj < 0 or dj < 0 or qj > 1
      echo pfdcp: split measurement failed at edge $&edge
      let failed = 1
    else
      let skews[j] = dj - rj
      let charges[j] = qj
    end
    let j = j + 1
  end
  if failed = 0
    let t_first_fall = uf
    if nf < uf
      let t_first_fall = nf
    end
    let t_last_rise = ur
    if nr > ur
      let t_last_rise = nr
    end
    let reset_w = t_first_fall - t_last_rise
    let i_dn = (charges[2] - charges[1])/(skews[2] - skews[1])
    let i_up = (charges[4] - charges[3])/(skews[4] - skews[3])
    if reset_w < 1e-12 or i_dn < 1e-6 or i_up < 1e-6
      echo pfdcp: split gives no overlap or no current
      let failed = 1
    end
  end
  alterparam dstep2 = 0
  alterparam dstep3 = 0
  alterparam dstep4 = 0
end

* closed loop at the worst point
* It starts in lock, the filter at vset and div at the zero-charge offset, and the force
* opens half a cycle after the first edge. The f_ref component is taken over cycles 2 to 5.
if failed = 0 and sample = 0
  alterparam code = $&code_worst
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
if failed = 0 and sample = 0
  alterparam code = $&code_worst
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
  let spe_code_lo_ps = spe_code[0]*1e12
  let spe_code_hi_ps = spe_code[1]*1e12
  let spe_lo_signed_ps = spe_signed_code[0]*1e12
  let spe_hi_signed_ps = spe_signed_code[1]*1e12
  let vctrl_lo_worst_v = v_code[0]
  let vctrl_hi_worst_v = v_code[1]
  echo mismatch_sample = $&sample
  echo code_lo = $&code_lo
  echo code_hi = $&code_hi
  echo code_worst = $&code_worst
  echo vctrl_worst_v = $&v_worst
  echo spe_signed_ps = $&spe_signed_ps
  echo spe_ps = $&spe_ps
  echo spe_code_lo_ps = $&spe_code_lo_ps
  echo spe_code_hi_ps = $&spe_code_hi_ps
  echo spe_lo_signed_ps = $&spe_lo_signed_ps
  echo spe_hi_signed_ps = $&spe_hi_signed_ps
  echo vctrl_lo_worst_v = $&vctrl_lo_worst_v
  echo vctrl_hi_worst_v = $&vctrl_hi_worst_v
end
if failed = 0 and sample = 0

  * split: current mismatch over the overlap, and the rest (switch charge, skew, leakage)
  let icp_pair = 0.5*(i_up + i_dn)
  let spe_current_ps = -reset_w*(i_up - i_dn)/icp_pair*1e12
  let spe_charge_ps = spe_signed_ps - spe_current_ps
  let reset_ps = reset_w*1e12
  let i_up_ua = i_up*1e6
  let i_dn_ua = i_dn*1e6
  let updn_mismatch_pct = 100*(i_up - i_dn)/icp_pair
  let gain_zero_ratio = gain_zero/icp_pair
  let ripple_uv = amp*1e6
  let icp_ua = icp_mid*1e6
  let icp_r1_v = icp_mid*r1
  let iu_ua = icp_ua/(code_hi + 1)
  let r1_kohm = r1*1e-3
  let release_shift_mv = shift*1e3
  echo reset_ps = $&reset_ps
  echo i_up_ua = $&i_up_ua
  echo i_dn_ua = $&i_dn_ua
  echo updn_mismatch_pct = $&updn_mismatch_pct
  echo spe_current_ps = $&spe_current_ps
  echo spe_charge_ps = $&spe_charge_ps
  echo gain_zero_ratio = $&gain_zero_ratio
  echo ripple_uv = $&ripple_uv
  echo spur_dbc = $&spur
  echo icp_ua = $&icp_ua
  echo iu_ua = $&iu_ua
  echo r1_kohm = $&r1_kohm
  echo icp_r1_v = $&icp_r1_v
  echo release_shift_mv = $&release_shift_mv
end
.endc
.end
