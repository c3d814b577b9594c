* powerup: pump current from rest, and the oscillator's tail through a wake from pd
* Gear, because the uic start leaves trap ringing of a few % on the held current that
* never decays.
.option method=gear
.param tramp=1n vstart=0 upon=1 dnon=0 pdon=0 wakeon=0 twake=20n
.csparam vdd_final={vdd}

* supply, from 0 V to vdd by tramp
Vdd vdd 0 pwl(0 {vstart} {tramp} {vdd})
Vss vss 0 0
Vpd pd 0 {pdon*vdd}

* bias, its other outputs into their blocks' diode loads
Xbias vdd vss pd ib_cp ib_vco ib_qdiv ib_buf1 ib_buf2 ib_fb ib_dum vr_lo vr_mid vr_hi bias
Xlvco ib_vco ib_vco vss vss sg13_lv_nmos w=8u l=0.5u ng=4
Xlqd ib_qdiv ib_qdiv vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xlb1 ib_buf1 ib_buf1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xlb2 ib_buf2 ib_buf2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xlfb ib_fb ib_fb vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xldm ib_dum ib_dum vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* pump at code 24, force off
Xcp vdd vss up upb dn dnb ib_cp vss vss vss vdd vdd vss vss vss vr_lo vr_mid vr_hi vcp frcs frcsb cp

* static PFD outputs from drivers sized like the PFD's own
* Their inputs follow the supply, so the levels ramp with it.
Eupi upi 0 vdd 0 {1-upon}
Eupbi upbi 0 vdd 0 {upon}
Ednbi dni 0 vdd 0 {1-dnon}
Ednbbi dnbi 0 vdd 0 {dnon}
Xupn up upi vss vss sg13_lv_nmos w=2u l=0.13u ng=2
Xupp up upi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
Xupbn upb upbi vss vss sg13_lv_nmos w=2u l=0.13u ng=2
Xupbp upb upbi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
Xdnn dn dni vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xdnp dn dni vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
Xdnbn dnb dnbi vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xdnbp dnb dnbi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* vcp held at vr_mid; current into the holding source is positive while up is on
Bhold vmid 0 v=v(vr_mid)
Vhold vcp vmid 0

* wake: bias and the oscillator on a supply of their own, pd falling at twake
* The tank is shorted by 20 ohm with its middle held at 0.625 vdd, so it can't
* oscillate and the tail sits near its running voltage (0.18 V here, about 0.2 V
* running). With the coil a 3 us run would take 19000 cycles at 50 steps each.
Vddw vddw 0 {wakeon*vdd}
Vpdw pdw 0 pwl(0 {wakeon*vdd} {twake} {wakeon*vdd} {twake+100p} 0)
Xbiasw vddw vss pdw ibw_cp ibw_vco ibw_qdiv ibw_buf1 ibw_buf2 ibw_fb ibw_dum vrw_lo vrw_mid vrw_hi bias
Xlwcp ibw_cp ibw_cp vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xlwqd ibw_qdiv ibw_qdiv vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xlwb1 ibw_buf1 ibw_buf1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xlwb2 ibw_buf2 ibw_buf2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xlwfb ibw_fb ibw_fb vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xlwdm ibw_dum ibw_dum vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xvcow vddw vss vrw_mid ibw_vco vss vss vss vss tkpw tknw pdw vco
Rhp tkpw tcmw 10
Rhn tknw tcmw 10
Ecm tcmw 0 vddw 0 0.625


.control
set num_threads=1

* Vectors made after an analysis live in its plot, so declare here all that outlive one.
* Modes: 0 up on, 1 dn on, 2 both off (vrep against vcp). Starts: uic with the supply
* stepped in 10 ps, supply ramps of 1 ns and 1 us.
let limit = 0.05
let vrep_limit = 5e-3
let settle_window = 200e-9
let hold_window = 50e-9
let ramps = vector(3)
let ramps[0] = 10e-12
let ramps[1] = 1e-9
let ramps[2] = 1e-6
let dc = vector(3)
let err = vector(9)
let settle = vector(9)
let failed = 0
let mode = 0
let start = 0
let tr = 0
let tf = 0
let tw0 = 0
let tw1 = 0
let ref = 0
let band = 0
let k = 0
let tail_dc = vector(2)

while mode < 3
  alterparam upon = 0
  alterparam dnon = 0
  if mode = 0
    alterparam upon = 1
  end
  if mode = 1
    alterparam dnon = 1
  end

  * operating point at the full supply
  alterparam vstart = $&vdd_final
  alterparam tramp = 1n
  reset
  op
  if mode = 0
    let dc[mode] = i(vhold)
  end
  if mode = 1
    let dc[mode] = -i(vhold)
  end
  if mode = 2
    let dc[mode] = v(xcp.vrep) - v(vcp)
  end
  if mode < 2 and dc[mode] < 10e-6
    echo powerup: no pump current at the operating point, mode $&mode
    let failed = 1
    break
  end

  * the three starts from rest
  let start = 0
  while start < 3
    let tr = ramps[start]
    let tf = tr + settle_window + hold_window
    let tw0 = tr + settle_window
    let tw1 = tf
    alterparam vstart = 0
    alterparam tramp = $&tr
    reset
    if start = 0
      tran 0.1n $&tf 0 0.5n uic
    else
      tran 0.1n $&tf 0 0.5n
    end
    let ref = dc[mode]
    if mode = 0
      let dev = abs(i(vhold) - ref)/ref
      let band = limit
    end
    if mode = 1
      let dev = abs(-i(vhold) - ref)/ref
      let band = limit
    end
    if mode = 2
      let dev = abs(v(xcp.vrep) - v(vcp) - ref)
      let band = vrep_limit
    end
    let dev_max = 1e30
    let t_last = -1
    meas tran dev_max max dev from=$&tw0 to=$&tw1
    meas tran t_last when dev=$&band cross=last
    if dev_max > 1e29
      echo powerup: measurement failed, start $&start, mode $&mode
      let failed = 1
      break
    end

    * no last crossing: never inside the band, so it counts as not settled in the run
    if t_last < 0
      let t_last = tf
    end
    let k = 3*mode + start
    let err[k] = dev_max
    let settle[k] = t_last - tr
    let start = start + 1
  end
  if failed = 1
    break
  end
  let mode = mode + 1
end

if failed = 0

  * worst of up and down for each start
  let start_err = vector(3)
  let start_settle = vector(3)
  let worst = 0
  let vrep_worst = 0
  let k = 0
  while k < 3
    let start_err[k] = 100*err[k]
    if err[k+3] > err[k]
      let start_err[k] = 100*err[k+3]
    end
    let start_settle[k] = 1e9*settle[k]
    if settle[k+3] > settle[k]
      let start_settle[k] = 1e9*settle[k+3]
    end
    if start_err[k] > worst
      let worst = start_err[k]
    end
    if 1e3*err[k+6] > vrep_worst
      let vrep_worst = 1e3*err[k+6]
    end
    let k = k + 1
  end

  let icp_up_dc_ua = 1e6*dc[0]
  let icp_dn_dc_ua = 1e6*dc[1]
  let vrep_dc_mv = 1e3*dc[2]
  let uic_err = start_err[0]
  let ramp1n_err = start_err[1]
  let ramp1u_err = start_err[2]
  let uic_settle = start_settle[0]
  let ramp1n_settle = start_settle[1]
  let ramp1u_settle = start_settle[2]
  echo icp_up_dc_ua = $&icp_up_dc_ua
  echo icp_dn_dc_ua = $&icp_dn_dc_ua
  echo powerup_uic_err_pct = $&uic_err
  echo powerup_ramp1n_err_pct = $&ramp1n_err
  echo powerup_ramp1u_err_pct = $&ramp1u_err
  echo powerup_uic_settle_ns = $&uic_settle
  echo powerup_ramp1n_settle_ns = $&ramp1n_settle
  echo powerup_ramp1u_settle_ns = $&ramp1u_settle
  echo vrep_dc_mv = $&vrep_dc_mv
  echo powerup_vrep_err_mv = $&vrep_worst
  echo powerup_err_pct = $&worst

  * supply current of this bench's blocks while powered down
  alterparam upon = 0
  alterparam dnon = 0
  alterparam pdon = 1
  alterparam vstart = $&vdd_final
  reset
  op
  let pd_supply_ua = -1e6*i(vdd)
  echo pd_supply_ua = $&pd_supply_ua
else
  quit 1
end

* wake, tail's DC with pd = 0 in the same circuit
* The tail is read from its device, which signoff renumbers in a drawn cell, so this
* part will stop with an error once vco has a layout and must then read a port instead.
alterparam pdon = 0
alterparam vstart = $&vdd_final
alterparam wakeon = 1
reset
alter vpdw pwl = [ 0 0 1 0 ]
op
let tail_dc[0] = @n.xvcow.xtail.xmt.nsg13_lv_nmos[ids]
if tail_dc[0] < 1e-3
  echo powerup: no tail current at the operating point
  quit 1
end

* pd falls at 20 ns, and every time below counts from there
alter vpdw pwl = [ 0 $&vdd_final 20n $&vdd_final 20.1n 0 ]
save @n.xvcow.xtail.xmt.nsg13_lv_nmos[ids] vddw pdw
tran 5n 3.03u 0 5n
let tail_err = 100*(@n.xvcow.xtail.xmt.nsg13_lv_nmos[ids]/tail_dc[0] - 1)
let wake_hi = 1e30
let wake_lo = 1e30
let wake_1us = 1e30
meas tran wake_hi max tail_err from=1.14u to=2.02u
meas tran wake_lo min tail_err from=1.14u to=2.02u
meas tran wake_1us find tail_err at=1.02u
if wake_hi > 1e29 or wake_lo > 1e29 or wake_1us > 1e29
  echo powerup: wake measurement failed
  quit 1
end
let wake_tail_err_pct = abs(wake_hi)
if abs(wake_lo) > wake_tail_err_pct
  let wake_tail_err_pct = abs(wake_lo)
end
let wake_tail_1us_pct = abs(wake_1us)
echo wake_tail_err_pct = $&wake_tail_err_pct
echo wake_tail_1us_pct = $&wake_tail_1us_pct

* table for the phase-domain plant, time from pd's fall
echo t_us tail_err_pct > wake_tail.txt
let k = 0
while k <= 60
  let t_row = 20e-9 + k*50e-9
  let e_row = 1e30
  meas tran e_row find tail_err at=$&t_row
  if e_row > 1e29
    echo powerup: wake table failed at row $&k
    quit 1
  end
  let t_us = k*0.05
  echo $&t_us $&e_row >> wake_tail.txt
  let k = k + 1
end

.endc
.end
