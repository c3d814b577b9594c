* tsuqa div bench: oscillator, qdiv, feedback cmlbuf, pre23, c2c, pcnt and scnt on the bias block at M = 14, 15 and 16
.include benches/lib/fcnt_in.sp

* The deck has no other handle on the corner, so the band is picked from the supply. It is
* the loop bench's preset, band 4 at the fast corner's 1.26 V and band 6 elsewhere. At slow
* (1.14 V) the run goes on above the preset, where the calibration's band search and gain
* step run the chain: band 0 at vctrl 0.85 V for M = 14, 15 and 16, then M = 15 at band 0
* on vr_lo and bands 2 and 4 on vr_mid. The mc edges can land on either side of pre23's
* sampling instant, and that instant moves with the input period, so one frequency is not
* enough.
.param band={vdd > 1.23 ? 4 : 6} top={vdd < 1.17 ? 1 : 0}
.param bb0={band-2*floor(band/2)} bb1={floor(band/2)-2*floor(band/4)}
.param bb2={floor(band/4)-2*floor(band/8)} bb3={floor(band/8)}

* segment ends
* One run steps through M = 14, 15 and 16, then again at the top of the range. Each
* segment is long enough for one whole div period after its guard at the lowest frequency
* of its band (6.3 GHz, and 6.5 GHz above the preset). The first div edge can come as late
* as 11 ns, after a count down from 15, so the first segment is the longest.
.param t1=16.5n t2=27n t3=38.1n t4=48.4n t5=58.4n t6=69n t7=80n t8=91n t9=102n
.param edge=50p
.csparam seg1={t1}
.csparam seg2={t2}
.csparam seg3={t3}
.csparam seg4={t4}
.csparam seg5={t5}
.csparam seg6={t6}
.csparam seg7={t7}
.csparam seg8={t8}
.csparam seg9={t9}
.csparam topcorner={top}

* supplies, one a block for power
vdd vdd 0 {vdd}
vddbuf vdd_buf 0 {vdd}
vddpre vdd_pre 0 {vdd}
vddc2c vdd_c2c 0 {vdd}
vddpc vdd_pcnt 0 {vdd}
vddsc vdd_scnt 0 {vdd}

* bias, unused outputs into diode loads
vpd pd 0 0
Xbias vdd 0 pd ib_cp ib_vco ib_qdiv ib_buf1 ib_buf2 ib_fb ib_dum vr_lo vr_mid vr_hi bias
Xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
Xlb1 ib_buf1 ib_buf1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
Xlb2 ib_buf2 ib_buf2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
Xldm ib_dum ib_dum 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* oscillator and quadrature divider: preset band, then band 0, 0, 2 and 4
vct vctrl 0 pwl(0 0.6 {t3} 0.6 {t3+edge} 0.85 {t6} 0.85 {t6+edge} {0.31*vdd}
+ {t7} {0.31*vdd} {t7+edge} {0.5*vdd})
vb0 b0 0 pwl(0 {vdd*bb0} {t3} {vdd*bb0} {t3+edge} 0)
vb1 b1 0 pwl(0 {vdd*bb1} {t3} {vdd*bb1} {t3+edge} 0 {t7} 0 {t7+edge} {vdd} {t8} {vdd}
+ {t8+edge} 0)
vb2 b2 0 pwl(0 {vdd*bb2} {t3} {vdd*bb2} {t3+edge} 0 {t8} 0 {t8+edge} {vdd})
vb3 b3 0 pwl(0 {vdd*bb3} {t3} {vdd*bb3} {t3+edge} 0)
Xvco vdd 0 vctrl ib_vco b0 b1 b2 b3 tkp tkn pd vco
Xcoil tkp tkn 0 coil
Xqdiv vdd 0 tkp tkn ib_qdiv ip in qp qn pd qdiv

* spine and dummy buffer inputs on qdiv, 15 fF a buffer
Xwip ip 0 cparasitic c=15f
Xwin in 0 cparasitic c=15f
Xwqp qp 0 cparasitic c=30f
Xwqn qn 0 cparasitic c=30f

* start-up kicks
* The tank is kicked from its operating point. qdiv's ring sits balanced there, and .ic on
* its outputs stops the operating point from converging, so it gets its own short kick.
ikick tkp tkn pulse(0 2m 10p 10p 10p 30p 1)
ikq ip in pulse(0 200u 20p 10p 10p 50p 1)

* feedback buffer and its route to pre23
Xbuf vdd_buf 0 ip in ib_fb fbp fbn cmlbuf
Xwfp fbp 0 cparasitic c=20f
Xwfn fbn 0 cparasitic c=20f

* divider under test
Xpre vdd_pre 0 fbp fbn mc prp prn pd pre23
Xc2c vdd_c2c 0 prp prn ck pd c2c
Xpcnt vdd_pcnt 0 ck p0 p1 p2 p3 tc div pd pcnt
Xscnt vdd_scnt 0 ck tc s0 s1 mc pd scnt

* fcnt's clock input stage on ck
* fcnt is held in clear, as it must be for the operating point. Its ripple stages then sit
* behind a clock gate that stays high and load ck with nothing, so only its input stage is
* placed (benches/lib/fcnt_in.sp).

vgate gate 0 {vdd}
vclr clr 0 {vdd}
Xfcnt vdd 0 ck gate clr fcnt_in

* PFD on div
vrefb refb 0 0
Xpfd vdd 0 refb div up upb dn dnb pfd

* P and S for M = 14, 15, 16, 14, 15, 16, 15, 15, 15
vp0 p0 0 pwl(0 {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd} {t5} {vdd} {t5+edge} 0
+ {t6} 0 {t6+edge} {vdd})
vp1 p1 0 pwl(0 {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd} {t5} {vdd} {t5+edge} 0
+ {t6} 0 {t6+edge} {vdd})
vp2 p2 0 pwl(0 {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd} {t5} {vdd} {t5+edge} 0
+ {t6} 0 {t6+edge} {vdd})
vp3 p3 0 pwl(0 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t5} 0 {t5+edge} {vdd}
+ {t6} {vdd} {t6+edge} 0)
vs0 s0 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t4} 0 {t4+edge} {vdd}
+ {t5} {vdd} {t5+edge} 0 {t6} 0 {t6+edge} {vdd})
vs1 s1 0 0

* The 1 T shunt on every node is what lets the operating point converge.
.options method=trap rshunt=1e12

.control
set wr_singlescale

* segments: start, end, guard, M
* P and S are sampled only at the load, so a div period counts for its segment once
* it starts 0.6 ns after the codes move. The band step gets 1.5 ns for the tank.
let nseg = 3
let tstop = seg3
if topcorner > 0
  let nseg = 9
  let tstop = seg9
end
let sa = vector(9)
let sb = vector(9)
let sg = vector(9)
let sm = vector(9)
let sa[0] = 3e-9
let sb[0] = seg1
let sg[0] = 0
let sm[0] = 14
let sa[1] = seg1
let sb[1] = seg2
let sg[1] = 0.6e-9
let sm[1] = 15
let sa[2] = seg2
let sb[2] = seg3
let sg[2] = 0.6e-9
let sm[2] = 16
let sa[3] = seg3
let sb[3] = seg4
let sg[3] = 1.5e-9
let sm[3] = 14
let sa[4] = seg4
let sb[4] = seg5
let sg[4] = 0.6e-9
let sm[4] = 15
let sa[5] = seg5
let sb[5] = seg6
let sg[5] = 0.6e-9
let sm[5] = 16
let sa[6] = seg6
let sb[6] = seg7
let sg[6] = 1.5e-9
let sm[6] = 15
let sa[7] = seg7
let sb[7] = seg8
let sg[7] = 1.5e-9
let sm[7] = 15
let sa[8] = seg8
let sb[8] = seg9
let sg[8] = 1.5e-9
let sm[8] = 15

* The run goes on 1 ns past the last segment, so that the crossing searches of a div period
* that ends near it still find the edge after that period.
let trun = tstop + 1e-9
tran 2p $&trun 0 2p

let vh = v(vdd)[0]/2
let v90 = 0.9*v(vdd)[0]
let v10 = 0.1*v(vdd)[0]
let din = v(fbp) - v(fbn)
let dout = v(prp) - v(prn)

let count_err = 0
let top_count_err = 0
let settle_worst = 0
let settle_seen = 0
let fb_min = 10
let pre_min = 10
let ckl_worst = -10
let ckh_worst = 10
let ck_low = 10
let ftank = -1
let ftop = -1
let fsweep = vector(3)*0 - 1
let pw_buf = 0
let pw_pre = 0
let pw_c2c = 0
let pw_cnt = 0

let k = 0
while k < nseg
  let mnow = sm[k]
  let tend = sb[k]
  let tg = sa[k] + sg[k]
  let periods = 0
  let wrong = 0
  let nin_sum = 0
  let nout_sum = 0
  let wa = -1
  let wb = -1

  * whole div periods inside the segment
  let e = -1
  let div_first = -1
  meas tran div_first when v(div)=$&vh rise=1 td=$&tg
  if div_first > tg
    let e = div_first
  end
  while (e > 0) & (e < tend)
    let f = -1
    let tq = e + 0.2e-9
    let div_next = -1
    meas tran div_next when v(div)=$&vh rise=1 td=$&tq
    if div_next > e
      let f = div_next
    end
    if (f < 0) | (f > tend)
      break
    end

    * input and pre23 output periods in this div period
    let nin = 0
    let tk = e
    while tk < f
      let tk = f + 1
      let nth = nin + 1
      let cross_in = -1
      meas tran cross_in when din=0 rise=$&nth td=$&e
      if cross_in > e
        let tk = cross_in
      end
      if tk < f
        let nin = nin + 1
      end
    end
    let nout = 0
    let tk = e
    while tk < f
      let tk = f + 1
      let nth = nout + 1
      let cross_out = -1
      meas tran cross_out when dout=0 rise=$&nth td=$&e
      if cross_out > e
        let tk = cross_out
      end
      if tk < f
        let nout = nout + 1
      end
    end
    if nin <> mnow
      let wrong = 1
    end
    let nin_sum = nin_sum + nin
    let nout_sum = nout_sum + nout
    let periods = periods + 1
    if wa < 0
      let wa = e
    end
    let wb = f

    * mc settling after the pre23 output edge that moves it
    * The edge is the last pre23 rise less than 0.6 ns before mc's mid crossing. One
    * further back than that gives no value, so a slower mc fails here.
    if sm[k] = 15
      let tr = -1
      let mc_rise = -1
      meas tran mc_rise when v(mc)=$&vh rise=1 td=$&e
      if (mc_rise > e) & (mc_rise < f)
        let tr = mc_rise
      end
      let tf = -1
      let mc_fall = -1
      meas tran mc_fall when v(mc)=$&vh fall=1 td=$&e
      if (mc_fall > e) & (mc_fall < f)
        let tf = mc_fall
      end
      if tr > 0
        let tq = tr - 0.6e-9
        let te = -1
        let mc_edge = -1
        meas tran mc_edge when dout=0 rise=1 td=$&tq
        if (mc_edge > tq) & (mc_edge < tr)
          let te = mc_edge
        end
        let ts = -1
        if te > 0
          let mc_hi = -1
          meas tran mc_hi when v(mc)=$&v90 rise=1 td=$&te
          if mc_hi > tr
            let ts = mc_hi
          end
        end
        if ts > te
          let settle_seen = settle_seen + 1
          if ts - te > settle_worst
            let settle_worst = ts - te
          end
        end
      end
      if tf > 0
        let tq = tf - 0.6e-9
        let te = -1
        let mc_edge = -1
        meas tran mc_edge when dout=0 rise=1 td=$&tq
        if (mc_edge > tq) & (mc_edge < tf)
          let te = mc_edge
        end
        let ts = -1
        if te > 0
          let mc_lo = -1
          meas tran mc_lo when v(mc)=$&v10 fall=1 td=$&te
          if mc_lo > tf
            let ts = mc_lo
          end
        end
        if ts > te
          let settle_seen = settle_seen + 1
          if ts - te > settle_worst
            let settle_worst = ts - te
          end
        end
      end
    end
    let e = f
  end

  if periods < 1
    let wrong = 1
  end
  if k < 3
    let count_err = count_err + wrong
  else
    let top_count_err = top_count_err + wrong
  end
  let ratio = -1
  let count64 = -1
  if (periods > 0) & (nin_sum > 0)
    let ratio = nin_sum/periods
    let count64 = 64*nout_sum/nin_sum
  end

  * stage levels over the counted periods
  if wb > wa
    meas tran fbpk max din from=$&wa to=$&wb
    meas tran prpk max dout from=$&wa to=$&wb
    meas tran ckl min v(ck) from=$&wa to=$&wb
    meas tran ckh max v(ck) from=$&wa to=$&wb
    meas tran glp min v(xpre.gp) from=$&wa to=$&wb
    meas tran gln min v(xpre.gn) from=$&wa to=$&wb
    if fbpk < fb_min
      let fb_min = fbpk
    end
    if prpk < pre_min
      let pre_min = prpk
    end
    if ckl > ckl_worst
      let ckl_worst = ckl
    end
    if ckh < ckh_worst
      let ckh_worst = ckh
    end
    if glp < ck_low
      let ck_low = glp
    end
    if gln < ck_low
      let ck_low = gln
    end
    if (k = 2) & (nin_sum > 0)
      let ftank = 2*nin_sum/(wb - wa)/1e9
    end
    if (k = 5) & (nin_sum > 0)
      let ftop = 2*nin_sum/(wb - wa)/1e9
    end
    if (k > 5) & (nin_sum > 0)
      let fsweep[k - 6] = 2*nin_sum/(wb - wa)/1e9
    end

    * block power at M = 16
    if k = 2
      meas tran ibuf avg i(vddbuf) from=$&wa to=$&wb
      meas tran ipre avg i(vddpre) from=$&wa to=$&wb
      meas tran ic2c avg i(vddc2c) from=$&wa to=$&wb
      meas tran ipc avg i(vddpc) from=$&wa to=$&wb
      meas tran isc avg i(vddsc) from=$&wa to=$&wb
      let pw_buf = -ibuf*v(vdd)[0]*1e3
      let pw_pre = -ipre*v(vdd)[0]*1e3
      let pw_c2c = -ic2c*v(vdd)[0]*1e3
      let pw_cnt = -(ipc + isc)*v(vdd)[0]*1e3
    end
  end

  if k = 0
    echo "count64_m14 = $&count64"
    echo "ratio_m14 = $&ratio"
  end
  if k = 1
    echo "count64_m15 = $&count64"
    echo "ratio_m15 = $&ratio"
  end
  if k = 2
    echo "count64_m16 = $&count64"
    echo "ratio_m16 = $&ratio"
  end
  if k = 3
    echo "ratio_top_m14 = $&ratio"
  end
  if k = 4
    echo "ratio_top_m15 = $&ratio"
  end
  if k = 5
    echo "ratio_top_m16 = $&ratio"
  end
  if k = 6
    echo "ratio_b0_lo_m15 = $&ratio"
  end
  if k = 7
    echo "ratio_b2_mid_m15 = $&ratio"
  end
  if k = 8
    echo "ratio_b4_mid_m15 = $&ratio"
  end
  let k = k + 1
end

* worst levels, -1 where no period was counted
if ck_low > 5
  let ck_low = -1
end
if fb_min > 5
  let fb_min = -1
end
if pre_min > 5
  let pre_min = -1
end
* c2c swing as a share of the supply, with ringing past the rails not counted
let swing_pct = -1
if (ckl_worst > -5) & (ckh_worst < 5)
  let swing_top = ckh_worst
  if swing_top > v(vdd)[0]
    let swing_top = v(vdd)[0]
  end
  let swing_bottom = ckl_worst
  if swing_bottom < 0
    let swing_bottom = 0
  end
  let swing_pct = 100*(swing_top - swing_bottom)/v(vdd)[0]
else
  let ckl_worst = -1
  let ckh_worst = -1
end
let settle_ps = -1
if settle_seen > 0
  let settle_ps = settle_worst*1e12
end
echo "div_count_err = $&count_err"
if topcorner > 0
  echo "div_top_count_err = $&top_count_err"
  echo "f_top_ghz = $&ftop"
  let fb0lo = fsweep[0]
  let fb2mid = fsweep[1]
  let fb4mid = fsweep[2]
  echo "f_b0_lo_ghz = $&fb0lo"
  echo "f_b2_mid_ghz = $&fb2mid"
  echo "f_b4_mid_ghz = $&fb4mid"
end
echo "f_tank_ghz = $&ftank"
echo "fb_swing_v = $&fb_min"
echo "pre23_swing_v = $&pre_min"
echo "c2c_low_v = $&ckl_worst"
echo "c2c_high_v = $&ckh_worst"
echo "c2c_swing_pct = $&swing_pct"
echo "ck_low_v = $&ck_low"
echo "mc_settle_ps = $&settle_ps"
echo "p_fbbuf_mw = $&pw_buf"
echo "p_pre23_mw = $&pw_pre"
echo "p_c2c_mw = $&pw_c2c"
echo "p_counters_mw = $&pw_cnt"
.endc
.end
