* tsuqa div bench: feedback cmlbuf, pre23, c2c, pcnt and scnt at M = 14, 15 and 16

.param fin=3.2g pset=7 sset=1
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

* 3.2 GHz CML source, 30 ohm
vsp sp 0 sin({vdd-0.2} 0.2 {fin} 0 0 0)
vsn sn 0 sin({vdd-0.2} 0.2 {fin} 0 0 180)
rsp sp inp 30
rsn sn inn 30

* feedback buffer and its route to pre23
iib vdd ib 50u
Xbuf vdd_buf 0 inp inn ib fbp fbn cmlbuf
Xwfp fbp 0 cparasitic c=20f
Xwfn fbn 0 cparasitic c=20f

* divider under test
Xpre vdd_pre 0 fbp fbn mc prp prn pre23
Xc2c vdd_c2c 0 prp prn ck c2c
Xpcnt vdd_pcnt 0 ck p0 p1 p2 p3 tc div pcnt
Xscnt vdd_scnt 0 ck tc s0 s1 mc scnt

* fcnt's first TSPC stage on ck, and the PFD input on div
Xfcnt ck 0 cparasitic c=5f
Xpfd div 0 cparasitic c=5f

* static P and S
vp0 p0 0 {vdd*pb0}
vp1 p1 0 {vdd*pb1}
vp2 p2 0 {vdd*pb2}
vp3 p3 0 {vdd*pb3}
vs0 s0 0 {vdd*sb0}
vs1 s1 0 {vdd*sb1}

.tran 1p 40n 0 1p

.control
set wr_singlescale
let tin = 1/3.2e9
let ck_low = 10
let settle_worst = 0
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
  tran 1p 40n 0 1p
  let vh = v(vdd)[0]/2
  let dout = v(prp) - v(prn)

  * settled window: div edges 2 to 6
  let ta = -1
  let tb = -1
  meas tran ta when v(div)=$&vh rise=2
  meas tran tb when v(div)=$&vh rise=6
  let ratio = -1
  let count64 = -1
  if (ta > 0) & (tb > ta)
    let nin = floor((tb - ta)/tin + 0.5)
    let ratio = nin/4

    * count pre23 output periods inside the window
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
    let count64 = 64*nout/nin
  end

  * least clock gate voltage
  let gl = 10
  meas tran gl min v(xpre.gp) from=$&ta to=$&tb
  let gln = 10
  meas tran gln min v(xpre.gn) from=$&ta to=$&tb
  if gln < gl
    let gl = gln
  end
  if (ta > 0) & (gl < ck_low)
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
  if mnow = 16
    meas tran ipre avg i(vddpre) from=$&ta to=$&tb
    meas tran ic2c avg i(vddc2c) from=$&ta to=$&tb
    meas tran ipc avg i(vddpc) from=$&ta to=$&tb
    meas tran isc avg i(vddsc) from=$&ta to=$&tb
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

if ck_low > 5
  let ck_low = -1
end
let settle_ps = settle_worst*1e12
if settle_worst = 0
  let settle_ps = -1
end
echo "ck_low_v = $&ck_low"
echo "mc_settle_ps = $&settle_ps"
echo "p_pre23_mw = $&pw_pre"
echo "p_c2c_mw = $&pw_c2c"
echo "p_counters_mw = $&pw_cnt"
.endc
.end
