* tsuqa div bench: oscillator, qdiv, feedback cmlbuf, pre23, c2c, pcnt and scnt on the bias block at M = 14, 15 and 16

* The deck has no other handle on the corner, so the band is picked from the supply. It is
* the loop bench's preset, band 4 at the fast corner's 1.26 V and band 6 elsewhere.
.param pset=7 sset=1 vc=0.6 band={vdd > 1.23 ? 4 : 6}
.param bb0={band-2*floor(band/2)} bb1={floor(band/2)-2*floor(band/4)}
.param bb2={floor(band/4)-2*floor(band/8)} bb3={floor(band/8)}
.param pb0={pset-2*floor(pset/2)} pb1={floor(pset/2)-2*floor(pset/4)}
.param pb2={floor(pset/4)-2*floor(pset/8)} pb3={floor(pset/8)}
.param sb0={sset-2*floor(sset/2)} sb1={floor(sset/2)}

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

* oscillator and quadrature divider
vct vctrl 0 {vc}
vb0 b0 0 {vdd*bb0}
vb1 b1 0 {vdd*bb1}
vb2 b2 0 {vdd*bb2}
vb3 b3 0 {vdd*bb3}
Xvco vdd 0 vctrl ib_vco b0 b1 b2 b3 tkp tkn vco
Xcoil tkp tkn 0 coil
Xqdiv vdd 0 tkp tkn ib_qdiv ip in qp qn qdiv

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
Xpre vdd_pre 0 fbp fbn mc prp prn pre23
Xc2c vdd_c2c 0 prp prn ck c2c
Xpcnt vdd_pcnt 0 ck p0 p1 p2 p3 tc div pcnt
Xscnt vdd_scnt 0 ck tc s0 s1 mc scnt

* fcnt on ck and the PFD on div
* fcnt is held in clear, because its running ripple stages stop the operating point from
* converging. Its ck input is the same synchroniser and inverter gates either way.
vgate gate 0 {vdd}
vclr clr 0 {vdd}
Xfcnt vdd 0 ck gate clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 fcnt
vrefb refb 0 0
Xpfd vdd 0 refb div up upb dn dnb pfd

* static P and S
vp0 p0 0 {vdd*pb0}
vp1 p1 0 {vdd*pb1}
vp2 p2 0 {vdd*pb2}
vp3 p3 0 {vdd*pb3}
vs0 s0 0 {vdd*sb0}
vs1 s1 0 {vdd*sb1}

* The 1 T shunt on every node is what lets the operating point converge.
.options method=trap rshunt=1e12
.tran 1p 27n 0 1p

.control
set wr_singlescale
let ck_low = 10
let settle_worst = 0
let fb_min = 10
let pre_min = 10
let ckl_worst = -10
let ckh_worst = 10
let ftank = -1
let pw_buf = 0
let pw_pre = 0
let pw_c2c = 0
let pw_cnt = 0
let mlist = vector(3)
let plist = vector(3)
let slist = vector(3)
let mlist[0] = 14
let plist[0] = 7
let slist[0] = 0
let mlist[1] = 15
let plist[1] = 7
let slist[1] = 1
let mlist[2] = 16
let plist[2] = 8
let slist[2] = 0
let run = 0
while run < 3
  let pnow = plist[run]
  let snow = slist[run]
  let mnow = mlist[run]
  alterparam pset = $&pnow
  alterparam sset = $&snow
  reset
  tran 1p 27n 0 1p
  let vh = v(vdd)[0]/2
  let din = v(fbp) - v(fbn)
  let dout = v(prp) - v(prn)

  * settled window: div edges 2 to 4
  let ta = -1
  let tb = -1
  meas tran ta when v(div)=$&vh rise=2
  meas tran tb when v(div)=$&vh rise=4
  let ratio = -1
  let count64 = -1
  if (ta > 0) & (tb > ta)

    * count input and pre23 output periods inside the window
    let nin = 0
    let k = 1
    let tk = 0
    while (k < 400) & (tk < tb)
      let tk = 1
      meas tran tk when din=0 rise=$&k
      if tk = 1
        break
      end
      if (tk >= ta) & (tk < tb)
        let nin = nin + 1
      end
      let k = k + 1
    end
    let nout = 0
    let k = 1
    let tk = 0
    while (k < 400) & (tk < tb)
      let tk = 1
      meas tran tk when dout=0 rise=$&k
      if tk = 1
        break
      end
      if (tk >= ta) & (tk < tb)
        let nout = nout + 1
      end
      let k = k + 1
    end
    let ratio = nin/2
    if nin > 0
      let count64 = 64*nout/nin
    end
    if mnow = 16
      let ftank = 2*nin/(tb - ta)/1e9
    end
  end

  * stage swings, over the last 10 ns when div has no edges
  let wa = 17e-9
  let wb = 27e-9
  if (ta > 0) & (tb > ta)
    let wa = ta
    let wb = tb
  end
  meas tran fbpk max din from=$&wa to=$&wb
  meas tran prpk max dout from=$&wa to=$&wb
  meas tran ckl min v(ck) from=$&wa to=$&wb
  meas tran ckh max v(ck) from=$&wa to=$&wb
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

  * least clock gate voltage
  let gl = 10
  meas tran gl min v(xpre.gp) from=$&wa to=$&wb
  let gln = 10
  meas tran gln min v(xpre.gn) from=$&wa to=$&wb
  if gln < gl
    let gl = gln
  end
  if gl < ck_low
    let ck_low = gl
  end

  * mc settling after the output edge that moves it
  if (snow > 0) & (ta > 0)
    let j = 1
    while j < 5
      let tr = -1
      let tf = -1
      let te = -1
      meas tran tr when v(mc)=$&vh rise=$&j from=$&ta
      meas tran tf when v(mc)=$&vh fall=$&j from=$&ta
      let v90 = 0.9*v(vdd)[0]
      let v10 = 0.1*v(vdd)[0]
      if tr > 0
        let tq = tr - 0.6e-9
        meas tran te when dout=0 rise=1 td=$&tq
        let ts = -1
        meas tran ts when v(mc)=$&v90 rise=1 td=$&te
        if (te > 0) & (ts > te) & (ts - te > settle_worst)
          let settle_worst = ts - te
        end
      end
      if tf > 0
        let te = -1
        let tq = tf - 0.6e-9
        meas tran te when dout=0 rise=1 td=$&tq
        let ts = -1
        meas tran ts when v(mc)=$&v10 fall=1 td=$&te
        if (te > 0) & (ts > te) & (ts - te > settle_worst)
          let settle_worst = ts - te
        end
      end
      let j = j + 1
    end
  end

  * block power at M = 16
  if (mnow = 16) & (ta > 0)
    meas tran ibuf avg i(vddbuf) from=$&ta to=$&tb
    meas tran ipre avg i(vddpre) from=$&ta to=$&tb
    meas tran ic2c avg i(vddc2c) from=$&ta to=$&tb
    meas tran ipc avg i(vddpc) from=$&ta to=$&tb
    meas tran isc avg i(vddsc) from=$&ta to=$&tb
    let pw_buf = -ibuf*v(vdd)[0]*1e3
    let pw_pre = -ipre*v(vdd)[0]*1e3
    let pw_c2c = -ic2c*v(vdd)[0]*1e3
    let pw_cnt = -(ipc + isc)*v(vdd)[0]*1e3
  end

  if mnow = 14
    echo "count64_m14 = $&count64"
    echo "ratio_m14 = $&ratio"
  end
  if mnow = 15
    echo "count64_m15 = $&count64"
    echo "ratio_m15 = $&ratio"
  end
  if mnow = 16
    echo "count64_m16 = $&count64"
    echo "ratio_m16 = $&ratio"
  end
  let run = run + 1
end

* worst stage levels over the three runs, -1 where no window was found
if ck_low > 5
  let ck_low = -1
end
if fb_min > 5
  let fb_min = -1
end
if pre_min > 5
  let pre_min = -1
end
if ckl_worst < -5
  let ckl_worst = -1
end
if ckh_worst > 5
  let ckh_worst = -1
end
let settle_ps = settle_worst*1e12
if settle_worst = 0
  let settle_ps = -1
end
echo "f_tank_ghz = $&ftank"
echo "fb_swing_v = $&fb_min"
echo "pre23_swing_v = $&pre_min"
echo "c2c_low_v = $&ckl_worst"
echo "c2c_high_v = $&ckh_worst"
echo "ck_low_v = $&ck_low"
echo "mc_settle_ps = $&settle_ps"
echo "p_fbbuf_mw = $&pw_buf"
echo "p_pre23_mw = $&pw_pre"
echo "p_c2c_mw = $&pw_c2c"
echo "p_counters_mw = $&pw_cnt"
.endc
.end
