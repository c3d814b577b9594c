* widedet: wide-pulse detector on the PFD and pump, lock-level and wide phase errors
.param fref=200e6 tref={1/fref} t0=1n off=0 drift=0 code=18
.csparam tref={tref}

* Free steps up to 50 ps with a tight truncation error put ref, div, up and dn edges within
* 0.1 ps of a 2 ps fixed step (typical, 30 ps offset), at a quarter of the time.
.option reltol=1e-4 trtol=1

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

* pump code 18, the middle of the trimmed range, no force
Vc0 icp0 0 {vdd*(code - 2*floor(code/2))}
Vc1 icp1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vc2 icp2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vc3 icp3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vc4 icp4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vfrc frc 0 0
Vfs0 fsel0 0 0
Vfs1 fsel1 0 0

* reference, first edge at t0
Vref refs 0 pulse(0 {vdd} {t0-25p} 50p 50p {tref/2-50p} {tref})
Rref refs ref 50
Xrefbuf vdd vss ref refb clk refbuf
Xlclk clk vss cparasitic c=20f

* divider edges
* Phase is in divider cycles, so the first div edge comes at t0 + off. drift adds
* drift*tref to the offset each cycle, as a loop with a dead pump off frequency would.
* The source is held low before its first edge, so that the PFD starts in the state the
* offset implies even when div leads by nearly a period.
Bph ph 0 V={fref}*(time-{t0}-{off})*(1-{drift})
Bdivs divs 0 V=v(ph) > -0.25 ? {vdd/2}*(1+tanh(25*sin(2*pi*v(ph)))) : 0

* divider output driver, as in pcnt
Rdrv divs dg 200
Xd1n db dg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xd1p db dg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xd2n div db vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xd2p div db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xlwdiv div vss cparasitic c=5f

* detector and pump, vcp held at vr_mid
Xpfd vdd vss refb div up upb dn dnb pfd
.ic v(xpfd.xsu.b)={vdd} v(xpfd.xsd.b)={vdd}
Xcp vdd vss up upb dn dnb ib_cp icp0 icp1 icp2 icp3 icp4 frc fsel0 fsel1 vr_lo vr_mid vr_hi vcp
+ frcs frcsb cp
Evcp vcp 0 vr_mid 0 1

* wide-pulse detector, its input current probed
Vmu up upw 0
Vmd dn dnw 0
Xwd vdd vss upw dnw wide widedet

* route to the logic's synchroniser
Xlwide wide vss cparasitic c=20f

.control
set num_threads=1

* Vectors made after a tran live in its plot, so declare here all that outlive one.
* The lock-level error is 25 ps: above the pump's static phase error at every corner
* at the trimmed codes (12.5 ps typical, 20.9 slow, 8.3 fast), so a locked loop sits
* inside it. 60 ps is the error that must always read wide.
let ncyc = 4
let lock_ps = 25
let targets = vector(10)
let targets[0] = 25e-12
let targets[1] = -25e-12
let targets[2] = 60e-12
let targets[3] = -60e-12
let targets[4] = 2e-9
let targets[5] = -2e-9
let targets[6] = 0.5*tref
let targets[7] = -0.5*tref
let targets[8] = tref - 300e-12
let targets[9] = -tref + 300e-12
* The model bench runs only the calibration run and the rising sweeps (ncase 0,
* nsweeps 2), because its plant reads only the trip points.
let ncase = 10
let nsweeps = 4
let lock_wide = 0
let missed = 0
let skew_err = 0
let skew0 = 1e30
let cin_up = -1
let cin_dn = -1
let failed = 0
let n_sweep = 23
let sweep_from = 20e-12
let sweep_step = 2e-12
let sweep_top = 67e-12
let trips = vector(2)
let releases = vector(2)
let sweep_sign = vector(4)
let sweep_down = vector(4)
let sweep_sign[0] = 1
let sweep_sign[1] = -1
let sweep_sign[2] = 1
let sweep_sign[3] = -1
let sweep_down[0] = 0
let sweep_down[1] = 0
let sweep_down[2] = 1
let sweep_down[3] = 1
let lock_from_wide = 0
let down = 0
let first_low = 0
let k_high = 0
let release_s = 0
let side = 0
let skews = vector(64)
let states = vector(64)
let state = 0
let vh = 0
let r2 = 0
let d2 = 0
let u2 = 0
let n2 = 0
let ta = 0
let tb = 0
let qu = 0
let qd = 0
let target = 0
let off_src = 0
let t0_c = 0
let t_end = 0
let c = 0
let k = 0
let bad = 0
let rk = 0
let dk = 0
let err = 0
let t_late = 0
let wa = 0
let wb = 0
let wmin = 0
let wmax = 0
let target_ps = 0
let s = 0
let sign = 0
let drift_s = 0
let first_high = 0
let chatter = 0
let k_low = 0
let trip_s = 0

* source to PFD input skew, and the detector's input charge on up and dn
alterparam off = 0
alterparam t0 = 1n
reset
let t_end = 1n + 3*tref
tran 1p $&t_end 0 50p
let vh = 0.5*v(vdd)[0]
let r2 = -1
let d2 = -1
let u2 = -1
let n2 = -1
meas tran r2 when v(refb)=$&vh rise=2
meas tran d2 when v(div)=$&vh rise=2
meas tran u2 when v(up)=$&vh rise=2
meas tran n2 when v(dn)=$&vh rise=2
if r2 < 0 or d2 < 0 or u2 < 0 or n2 < 0
  echo widedet: calibration run has no edges
  let failed = 1
else
  let skew0 = d2 - r2
  let ta = u2 - 100e-12
  let tb = u2 + 60e-12
  let qu = 1e30
  meas tran qu integ i(vmu) from=$&ta to=$&tb
  let ta = n2 - 100e-12
  let tb = n2 + 60e-12
  let qd = 1e30
  meas tran qd integ i(vmd) from=$&ta to=$&tb
  let cin_up = qu/v(vdd)[0]
  let cin_dn = qd/v(vdd)[0]
end

* fixed offsets
* Cases 0 and 1 must read low in every cycle, the rest high. The first cycle is left
* out while the PFD and pump settle.
let c = 0
while c < ncase and failed = 0
  let target = targets[c]
  let off_src = target - skew0
  let t0_c = 1e-9
  if off_src < 0
    let t0_c = 1e-9 - off_src
  end
  alterparam off = $&off_src
  alterparam t0 = $&t0_c
  reset
  let t_end = t0_c + (ncyc + 1)*tref
  if off_src > 0
    let t_end = t_end + off_src
  end
  tran 1p $&t_end 0 50p
  let k = 2
  let bad = 0
  while k <= ncyc
    let rk = -1
    let dk = -1
    meas tran rk when v(refb)=$&vh rise=$&k
    meas tran dk when v(div)=$&vh rise=$&k
    if rk < 0 or dk < 0
      echo widedet: missing edge in case $&c cycle $&k
      let failed = 1
      break
    end
    let err = abs(dk - rk - target)
    if err > skew_err
      let skew_err = err
    end
    let t_late = rk
    if dk > rk
      let t_late = dk
    end
    let wa = t_late + 0.4e-9
    let wb = t_late + tref - 0.1e-9
    let wmin = -1
    let wmax = -1
    meas tran wmin min v(wide) from=$&wa to=$&wb
    meas tran wmax max v(wide) from=$&wa to=$&wb
    if c < 2
      if wmax > 0.2*vh*2
        let bad = bad + 1
      end
    else
      if wmin < 0.8*vh*2
        let bad = bad + 1
      end
    end
    let k = k + 1
  end
  let target_ps = target*1e12
  echo case $&c offset $&target_ps ps: $&bad cycles wrong
  if c < 2
    let lock_wide = lock_wide + bad
  else
    let missed = missed + bad
  end
  let c = c + 1
end

* trip and release sweeps
* Sweeps 0 and 1 grow the offset by 2 ps a cycle from 20 ps, up-led and dn-led, and
* sweeps 2 and 3 shrink it by 2 ps a cycle from 67 ps, so that they end on 25 and 23 ps.
* Every cycle after the first is judged.
* The trip is the middle of the last low and the first high cycle, or that cycle itself
* when wide rises late in it, near the flops' aperture, and the release is its mirror.
* A cycle that goes back to the state left voids the sweep. The falling sweeps' cycles
* at or under the lock level are the lock level reached from a wide error, and must
* read low.
let s = 0
while s < nsweeps and failed = 0
  let sign = sweep_sign[s]
  let down = sweep_down[s]
  let side = s - 2*down
  let drift_s = sign*sweep_step/tref
  let off_src = sign*sweep_from - skew0
  if down = 1
    let drift_s = -sign*sweep_step/tref
    let off_src = sign*sweep_top - skew0
  end
  let t0_c = 1e-9
  if off_src < 0
    let t0_c = 1e-9 - off_src
  end
  alterparam off = $&off_src
  alterparam drift = $&drift_s
  alterparam t0 = $&t0_c
  reset
  let t_end = t0_c + (n_sweep + 1)*tref + 1e-9
  tran 1p $&t_end 0 50p
  let k = 2
  let first_high = -1
  let first_low = -1
  let chatter = 0
  while k <= n_sweep
    let rk = -1
    let dk = -1
    meas tran rk when v(refb)=$&vh rise=$&k
    meas tran dk when v(div)=$&vh rise=$&k
    if rk < 0 or dk < 0
      echo widedet: missing edge in sweep $&s cycle $&k
      let failed = 1
      break
    end
    let t_late = rk
    if dk > rk
      let t_late = dk
    end
    let wa = t_late + 0.4e-9
    let wb = t_late + tref - 0.1e-9
    let wmin = -1
    let wmax = -1
    meas tran wmin min v(wide) from=$&wa to=$&wb
    meas tran wmax max v(wide) from=$&wa to=$&wb
    let state = -1
    if wmax < 0.2*vh*2
      let state = 0
    end
    if wmin > 0.8*vh*2
      let state = 1
    end
    let skews[k] = abs(dk - rk)
    let states[k] = state
    if down = 0
      if first_high < 0 and state ne 0
        let first_high = k
      end
      if first_high > 0 and state = 0
        let chatter = 1
      end
    else
      if first_low < 0 and state ne 1
        let first_low = k
      end
      if first_low > 0 and state = 1
        let chatter = 1
      end
      if skews[k] < lock_ps*1e-12 + 0.5e-12 and state ne 0
        let lock_from_wide = lock_from_wide + 1
      end
    end
    let k = k + 1
  end
  if failed = 0 and down = 0
    if first_high < 3 or chatter = 1
      echo widedet: sweep $&s found no single trip (first high cycle $&first_high)
      let failed = 1
    else
      let k_low = first_high - 1
      let trips[side] = 0.5*(skews[k_low] + skews[first_high])
      if states[first_high] < 0
        let trips[side] = skews[first_high]
      end
      let trip_s = trips[side]*1e12
      echo sweep $&s: trip at $&trip_s ps
    end
  end
  if failed = 0 and down = 1
    if first_low < 0 and chatter = 0
      let releases[side] = -1
      echo sweep $&s: still wide at the end of the sweep, so the release lies under it
    end
    if first_low > -1 and (first_low < 3 or chatter = 1)
      echo widedet: sweep $&s found no single release (first low cycle $&first_low)
      let failed = 1
    end
    if first_low > 2 and chatter = 0
      let k_high = first_low - 1
      let releases[side] = 0.5*(skews[k_high] + skews[first_low])
      if states[first_low] < 0
        let releases[side] = skews[first_low]
      end
      let release_s = releases[side]*1e12
      echo sweep $&s: release at $&release_s ps
    end
  end
  alterparam drift = 0
  let s = s + 1
end

if failed = 0
  let skew0_ps = skew0*1e12
  let skew_err_ps = skew_err*1e12
  let cin_up_ff = cin_up*1e15
  let cin_dn_ff = cin_dn*1e15
  let trip_up_ps = trips[0]*1e12
  let trip_dn_ps = trips[1]*1e12
  let trip_ps = trip_up_ps
  let trip_max_ps = trip_dn_ps
  if trip_dn_ps < trip_up_ps
    let trip_ps = trip_dn_ps
    let trip_max_ps = trip_up_ps
  end
  echo widedet_lock_level_ps = $&lock_ps
  echo widedet_skew0_ps = $&skew0_ps
  echo widedet_skew_err_ps = $&skew_err_ps
  echo widedet_cin_up_ff = $&cin_up_ff
  echo widedet_cin_dn_ff = $&cin_dn_ff
  if ncase = 10
    echo widedet_lock_wide = $&lock_wide
    echo widedet_60ps_missed = $&missed
  end
  echo widedet_trip_up_ps = $&trip_up_ps
  echo widedet_trip_dn_ps = $&trip_dn_ps
  echo widedet_trip_ps = $&trip_ps
  echo widedet_trip_max_ps = $&trip_max_ps

  * A release under the end of the falling sweeps has no figure; lock_from_wide counts it.
  if nsweeps = 4 and releases[0] > 0 and releases[1] > 0
    let release_up_ps = releases[0]*1e12
    let release_dn_ps = releases[1]*1e12
    let release_ps = release_up_ps
    if release_dn_ps < release_up_ps
      let release_ps = release_dn_ps
    end
    let hyst_ps = trip_up_ps - release_up_ps
    if trip_dn_ps - release_dn_ps > hyst_ps
      let hyst_ps = trip_dn_ps - release_dn_ps
    end
    echo widedet_release_up_ps = $&release_up_ps
    echo widedet_release_dn_ps = $&release_dn_ps
    echo widedet_release_ps = $&release_ps
    echo widedet_hyst_ps = $&hyst_ps
  end
  if nsweeps = 4
    echo widedet_lock_from_wide = $&lock_from_wide
  end
end
.endc
.end
