* force: buffered force from a cold start, vctrl and the reference currents
* Gear, because a uic start under trap leaves a few % of ringing on the diode-held
* currents that never decays.
.option method=gear
* The logic holds vr_mid for 4 us and vr_lo and vr_hi for 2.96 us each. Windows of
* 1 us are used here because both vctrl and C1's node have settled long before each
* step, so every step and the release start from the same state.
* trelease is 22 clk of the logic after the return to vr_mid, at the 228.6 MHz
* reference (clk 114.3 MHz), the shortest wait the logic makes before a release.
.param tramp=10p vstart=0 tlo=1u thi=2u tmid=3u tend=4u trelease={tmid+192.5n}
.csparam tlo={tlo}
.csparam thi={thi}
.csparam tmid={tmid}
.csparam tend={tend}
.csparam trelease={trelease}
.csparam vdd_final={vdd}

* supply, stepped from 0 V in tramp
Vdd vdd 0 pwl(0 {vstart} {tramp} {vdd})
Vss vss 0 0
Vpd pd 0 0

* bias, ib_cp and ib_vco through ammeters
Xbias vdd vss pd ib_cp ib_vco ib_qdiv ib_buf1 ib_buf2 ib_fb ib_dum vr_lo vr_mid vr_hi bias
Vmcp ib_cp ib 0
Vmvco ib_vco ibv 0
Xlvco ibv ibv vss vss sg13_lv_nmos w=8u l=0.5u ng=4
Xlqd ib_qdiv ib_qdiv vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xlb1 ib_buf1 ib_buf1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xlb2 ib_buf2 ib_buf2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xlfb ib_fb ib_fb vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xldm ib_dum ib_dum vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* force sequence: mid, lo at tlo, hi at thi, mid at tmid
Vs0 s0 0 pwl(0 0 {tlo} 0 {tlo+100p} 1 {thi} 1 {thi+100p} 0)
Vs1 s1 0 pwl(0 0 {thi} 0 {thi+100p} 1 {tmid} 1 {tmid+100p} 0)

* static control levels from CMOS drivers whose inputs follow the supply
Bfrci frci 0 v=0
Bfs0i fs0i 0 v=v(vdd)*(1-v(s0))
Bfs1i fs1i 0 v=v(vdd)*(1-v(s1))
Bupi upi 0 v=v(vdd)
Bupbi upbi 0 v=0
Bdni dni 0 v=v(vdd)
Bdnbi dnbi 0 v=0
Xdfrc frc frci vdd vss force_drv
Xdfs0 fsel0 fs0i vdd vss force_drv
Xdfs1 fsel1 fs1i vdd vss force_drv
Xdup up upi vdd vss force_drv
Xdupb upb upbi vdd vss force_drv
Xddn dn dni vdd vss force_drv
Xddnb dnb dnbi vdd vss force_drv

* pump at code 24, filter, varactor and window comparator
Xcp vdd vss up upb dn dnb ib vss vss vss vdd vdd frc fsel0 fsel1 vr_lo vr_mid vr_hi vcp frcs frcsb cp
Xlpf vcp vctrl frcs frcsb vdd vss lpf
Cvar vctrl vss 0.2p
Xvwin vdd vss vcp vr_lo vr_hi lo hi pd vwin
Xllo lo vss cparasitic c=5f
Xlhi hi vss cparasitic c=5f

* selected ladder tap, for the measurement only
Blevel level 0 v=v(vr_mid)*(1-v(s0))*(1-v(s1)) + v(vr_lo)*v(s0) + v(vr_hi)*v(s1)

.subckt force_drv y a vdd vss
Xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
.ends force_drv

.control
set num_threads=1

* Vectors made after an analysis live in its plot, so declare here all that outlive one.
let band = 1e-3
let t_window = 300e-9
let failed = 0
let icp_dc = -1
let ivco_dc = -1
let vmid_dc = -1
let vctrl_dc = -1
let offset_dc_mv = 0
let starts = vector(4)
let starts[0] = 0
let starts[1] = tlo
let starts[2] = thi
let starts[3] = tmid
let ends = vector(4)
let ends[0] = tlo
let ends[1] = thi
let ends[2] = tmid
let ends[3] = tend
let settle = vector(4)
let settle_worst = -1
let c1_settle = vector(4)
let c1_settle_worst = -1
let c1_release_mv = -1
let iref_worst = -1
let icp_worst = -1
let ivco_worst = -1

* operating point at the full supply, forced onto vr_mid
alterparam vstart = $&vdd_final
reset
op
let icp_dc = i(vmcp)
let ivco_dc = i(vmvco)
let vmid_dc = v(vr_mid)
let vctrl_dc = v(vctrl)
if icp_dc < 5e-6 or ivco_dc < 10e-6
  echo force: no reference current at the operating point
  let failed = 1
end
let offset_dc_mv = 1e3*(vctrl_dc - vmid_dc)

* cold start, every node at 0 V and the filter empty
if failed = 0
  alterparam vstart = 0
  reset
  tran 1n $&tend 0 2n uic

  let dev = abs(v(vctrl) - v(level))
  let dev_c1 = abs(v(xlpf.nz) - v(level))
  let k = 0
  while k < 4
    let ta = starts[k]
    let tb = ends[k]
    let t_last = -1
    let dev_end = 1e30
    meas tran t_last when dev=$&band cross=last from=$&ta to=$&tb
    meas tran dev_end find dev at=$&tb
    let t_c1 = -1
    let c1_end = 1e30
    meas tran t_c1 when dev_c1=$&band cross=last from=$&ta to=$&tb
    meas tran c1_end find dev_c1 at=$&tb
    if dev_end > 1e29 or c1_end > 1e29
      echo force: measurement failed in window $&k
      let failed = 1
      break
    end

    * no crossing: inside the band through the window, or never inside it
    if t_last < 0
      if dev_end < band
        let t_last = ta
      else
        let t_last = tb
      end
    end
    if dev_end >= band
      let t_last = tb
    end
    let settle[k] = 1e9*(t_last - ta)
    if settle[k] > settle_worst
      let settle_worst = settle[k]
    end

    * C1's node, the same way
    if t_c1 < 0
      if c1_end < band
        let t_c1 = ta
      else
        let t_c1 = tb
      end
    end
    if c1_end >= band
      let t_c1 = tb
    end
    let c1_settle[k] = 1e9*(t_c1 - ta)
    if c1_settle[k] > c1_settle_worst
      let c1_settle_worst = c1_settle[k]
    end
    let k = k + 1
  end
end

* C1's node at the logic's release
if failed = 0
  let c1_release = 1e30
  meas tran c1_release find dev_c1 at=$&trelease
  if c1_release > 1e29
    echo force: C1 measurement at the release failed
    let failed = 1
  else
    let c1_release_mv = 1e3*c1_release
  end
end

* reference currents from the end of the power-up window to the end of the run
if failed = 0
  let icp_dev = abs(i(vmcp) - icp_dc)/icp_dc
  let ivco_dev = abs(i(vmvco) - ivco_dc)/ivco_dc
  let icp_max = 1e30
  let ivco_max = 1e30
  meas tran icp_max max icp_dev from=$&t_window to=$&tend
  meas tran ivco_max max ivco_dev from=$&t_window to=$&tend
  if icp_max > 1e29 or ivco_max > 1e29
    echo force: current measurement failed
    let failed = 1
  else
    let icp_worst = 100*icp_max
    let ivco_worst = 100*ivco_max
    let iref_worst = icp_worst
    if ivco_worst > iref_worst
      let iref_worst = ivco_worst
    end
  end
end

if failed = 0
  let icp_dc_ua = 1e6*icp_dc
  let ivco_dc_ua = 1e6*ivco_dc
  let settle_up = settle[0]
  let settle_lo = settle[1]
  let settle_hi = settle[2]
  let settle_mid = settle[3]
  let c1_settle_up = c1_settle[0]
  let c1_settle_lo = c1_settle[1]
  let c1_settle_hi = c1_settle[2]
  let c1_settle_mid = c1_settle[3]
  echo ib_cp_dc_ua = $&icp_dc_ua
  echo ib_vco_dc_ua = $&ivco_dc_ua
  echo force_offset_mv = $&offset_dc_mv
  echo force_settle_powerup_ns = $&settle_up
  echo force_settle_lo_ns = $&settle_lo
  echo force_settle_hi_ns = $&settle_hi
  echo force_settle_mid_ns = $&settle_mid
  echo force_icp_dev_pct = $&icp_worst
  echo force_ivco_dev_pct = $&ivco_worst
  echo force_c1_settle_powerup_ns = $&c1_settle_up
  echo force_c1_settle_lo_ns = $&c1_settle_lo
  echo force_c1_settle_hi_ns = $&c1_settle_hi
  echo force_c1_settle_mid_ns = $&c1_settle_mid
  echo force_settle_ns = $&settle_worst
  echo force_iref_dev_pct = $&iref_worst
  echo force_c1_settle_ns = $&c1_settle_worst
  echo force_c1_mv = $&c1_release_mv
else
  quit 1
end
.endc
.end
