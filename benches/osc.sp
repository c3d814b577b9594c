* tsuqa osc bench: tuning curves of the oscillator with its qdiv load, 16 bands x 6 vctrl
.include benches/lib/spine.sp
.param vc=0.6 st=0 bit0=0 bit1=0 bit2=0 bit3=0 kick=8m ipush=0

* supplies and controls
vsup vdd 0 {vdd}
* vctrl: vc plus, in the tuning sweep (st = 1), a staircase of six levels 0.1 V apart,
* the first held 3.5 ns from the start and each next one 2.5 ns
vct vctrl vstair {vc}
vst vstair 0 pwl(0 0 3.5n 0 3.51n {0.1*st} 6n {0.1*st} 6.01n {0.2*st} 8.5n {0.2*st}
+ 8.51n {0.3*st} 11n {0.3*st} 11.01n {0.4*st} 13.5n {0.4*st} 13.51n {0.5*st} 16n {0.5*st})
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}

* bias block, with the pump's input as the load of ib_cp
vpd pd 0 0
Xbias vdd 0 pd ib_cp ib_vco_b ib_qdiv ib_buf1 ib_buf2 ib_fb ib_dum vr_lo vr_mid vr_hi bias
Xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* tail reference meter, and the pushing runs' extra current
vmi ib_vco_b ib_vco 0
ipush vdd ib_vco {ipush}

* oscillator and its loads, supplied apart to read the vco current
vmv vdd vddv 0
Xvco vddv 0 vctrl ib_vco b0 b1 b2 b3 tkp tkn vco
Xcoil tkp tkn 0 coil
Xqdiv vdd 0 tkp tkn ib_qdiv ip in qp qn qdiv
Xbufi vdd 0 ip in ib_buf1 sip sin cmlbuf
Xbufq vdd 0 qp qn ib_buf2 sqp sqn cmlbuf
Xbuffb vdd 0 ip in ib_fb fbp fbn cmlbuf
Xbufdum vdd 0 qp qn ib_dum dmp dmn cmlbuf
Xs1 sip far_ip 0 spine
Xs2 sin far_in 0 spine
Xs3 sqp far_qp 0 spine
Xs4 sqn far_qn 0 spine

* pre23 clock input on fb, the same on the dummy
cfbp fbp 0 30f
cfbn fbn 0 30f
cdmp dmp 0 30f
cdmn dmn 0 30f

* A short differential current pulse starts the tank from its operating point near its
* full swing. Two nanoseconds after a vctrl step the frequency is within about 1.5 MHz
* of its settled value at typical and slow (the varactor gates' mean relaxes in about
* 1.2 ns), so each level is timed in the last 0.6 ns of its hold. Two periods are
* timed, an even number, because qdiv loads the tank differently on alternate cycles.
ikick tkp tkn pulse(0 {kick} 10p 10p 10p 30p 1)

.options method=trap

.control
let nband = 16
let nv = 6
let vlist = vector(6)*0.1 + 0.35
let ftab = vector(96)*0
let itab = vector(96)*0
let nfail = 0
echo "band vctrl_v f_ghz" > osc_tuning.txt

* tuning sweep: one run a band, the six vctrl levels in turn
alterparam vc = 0.35
alterparam st = 1
let band = 0
while band < nband
  let c0 = band - 2*floor(band/2)
  let c1 = floor(band/2) - 2*floor(band/4)
  let c2 = floor(band/4) - 2*floor(band/8)
  let c3 = floor(band/8) - 2*floor(band/16)
  alterparam bit0 = $&c0
  alterparam bit1 = $&c1
  alterparam bit2 = $&c2
  alterparam bit3 = $&c3
  reset
  tran 1p 16n 0 1p
  set tplot = $curplot
  let vd = v(tkp) - v(tkn)
  set bstr = "$&band"
  let iv = 0
  while iv < 6
    let tw_end = 3.5e-9 + 2.5e-9*iv
    let tw = tw_end - 0.6e-9
    let t1 = -1
    let t3 = -1
    meas tran t1 when vd=0 rise=1 td=$&tw
    meas tran t3 when vd=0 rise=3 td=$&tw
    let ivco = 0
    meas tran ivco avg i(vmv) from=$&tw to=$&tw_end
    let fnow = 0
    if (t1 > tw) & (t3 > t1) & (t3 < tw_end)
      let fnow = 2e-9/(t3 - t1)
    end
    set fstr = "$&fnow"
    set istr = "$&iv"
    set cstr = "$&ivco"
    setplot const
    let vnow = vlist[$istr]
    set vstr = "$&vnow"
    if $fstr > 0
      let ftab[$bstr*6 + $istr] = $fstr
      let itab[$bstr*6 + $istr] = $cstr
    else
      let nfail = nfail + 1
    end
    echo "$bstr $vstr $fstr" >> osc_tuning.txt
    setplot $tplot
    let iv = $istr + 1
  end
  setplot const
  destroy all
  let band = band + 1
end
alterparam st = 0

* band figures
let fmin = vector(16)
let fmax = vector(16)
let span = vector(16)
let k = 0
while k < nband
  let fmin[k] = ftab[6*k]
  let fmax[k] = ftab[6*k + 5]
  let span[k] = fmax[k] - fmin[k]
  let k = k + 1
end
let f_low = ftab[0]
let f_high = ftab[0]
let k = 0
while k < 96
  if ftab[k] < f_low
    let f_low = ftab[k]
  end
  if ftab[k] > f_high
    let f_high = ftab[k]
  end
  let k = k + 1
end

* Band k + 1 lies below band k, so their overlap is judged against band k + 1.
let ovl_min = 1e3
let k = 0
while k < nband - 1
  let lower = k + 1
  let ovl = 100*(fmax[lower] - fmin[k])/span[lower]
  if ovl < ovl_min
    let ovl_min = ovl
  end
  let k = k + 1
end
let kv_min = 2e3*span[0]
let kv_max = 2e3*span[0]
let sp_min = 1e3*span[0]
let k = 0
while k < nband
  if 2e3*span[k] < kv_min
    let kv_min = 2e3*span[k]
  end
  if 2e3*span[k] > kv_max
    let kv_max = 2e3*span[k]
  end
  if 1e3*span[k] < sp_min
    let sp_min = 1e3*span[k]
  end
  let k = k + 1
end

* The band nearest mid-range at 6.4 GHz, and its local gain there
let hit_band = -1
let hit_v = 0
let hit_kv = 0
let k = 0
while k < nband
  let j = 0
  while j < nv - 1
    let fa = ftab[6*k + j]
    let fb = ftab[6*k + j + 1]
    if (fa <= 6.4) & (fb > 6.4)
      let vx = vlist[j] + (6.4 - fa)/(fb - fa)*0.1
      if (hit_band < 0) | (abs(vx - 0.6) < abs(hit_v - 0.6))
        let hit_band = k
        let hit_v = vx
        let hit_kv = 1e4*(fb - fa)
      end
    end
    let j = j + 1
  end
  let k = k + 1
end

* A failed point voids the figures.
if nfail > 0
  let f_low = 99
  let f_high = 0
  let ovl_min = -99
  let kv_min = -999
end

* Settling: band 7 at vctrl 0.6 V, timed 5 ns after the start and 50 ns later
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 0
alterparam vc = 0.6
reset
op
let i_now = i(vmi)
set tstr = "$&i_now"
setplot const
let i_tail = $tstr
destroy all
tran 1p 55.52n 0 1p
let vd = v(tkp) - v(tkn)
let ta = -1
let tb = -1
meas tran ta trig vd val=0 rise=1 td=5n targ vd val=0 rise=3 td=5n
meas tran tb trig vd val=0 rise=1 td=55n targ vd val=0 rise=3 td=55n
let s_now = 99e3
if (ta > 0) & (tb > 0)
  let s_now = 2e-6/tb - 2e-6/ta
end
set sstr = "$&s_now"
setplot const
let settle = $sstr
destroy all

* Pushing: the tail reference 5 % up and down, timed after 8 ns
let f_push = vector(2)
let k = 0
while k < 2
  let di = 0.05*i_tail*(2*k - 1)
  alterparam ipush = $&di
  reset
  tran 1p 8.52n 0 1p
  let vd = v(tkp) - v(tkn)
  let tp = -1
  meas tran tp trig vd val=0 rise=1 td=8n targ vd val=0 rise=3 td=8n
  set pstr = "$&tp"
  set kstr = "$&k"
  setplot const
  let f_push[$kstr] = 0
  if $pstr > 0
    let f_push[$kstr] = 2e-6/$pstr
  end
  destroy all
  let k = k + 1
end
let push = (f_push[1] - f_push[0])/10
if (f_push[0] = 0) | (f_push[1] = 0)
  let push = 99e3
end

* Drift: the same point at -40 and 105 C, with the bias block's currents at each. The
* option takes effect without a reset, so these runs come last.
alterparam ipush = 0
reset
let f_temp = vector(2)
let k = 0
while k < 2
  if k = 0
    option temp=-40
  else
    option temp=105
  end
  tran 1p 8.52n 0 1p
  let vd = v(tkp) - v(tkn)
  let tp = -1
  meas tran tp trig vd val=0 rise=1 td=8n targ vd val=0 rise=3 td=8n
  set pstr = "$&tp"
  set kstr = "$&k"
  setplot const
  let f_temp[$kstr] = 0
  if $pstr > 0
    let f_temp[$kstr] = 2e-6/$pstr
  end
  destroy all
  let k = k + 1
end
let drift = f_temp[1] - f_temp[0]
if (f_temp[0] = 0) | (f_temp[1] = 0)
  let drift = 99e3
end

let ivco_ma = 1e3*mean(itab)
let ivco_max_ma = 1e3*maximum(itab)
echo "osc_failed_points = $&nfail"
echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"
echo "overlap_min_pct = $&ovl_min"
echo "kvco_min_mhz_v = $&kv_min"
echo "kvco_max_mhz_v = $&kv_max"
echo "span_min_mhz = $&sp_min"
echo "ivco_ma = $&ivco_ma"
echo "ivco_max_ma = $&ivco_max_ma"
echo "band_6g4 = $&hit_band"
echo "vctrl_6g4_v = $&hit_v"
echo "kvco_6g4_mhz_v = $&hit_kv"
echo "settle_mhz = $&settle"
echo "pushing_mhz_pct = $&push"
echo "drift_mhz = $&drift"
.endc
.end
