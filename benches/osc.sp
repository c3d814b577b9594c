* tsuqa osc bench: tuning curves of the oscillator with its qdiv load, 16 bands, vctrl ramped
.include benches/lib/spine.sp
.param vc=0.6 ramp=0 bit0=0 bit1=0 bit2=0 bit3=0 kick=8m ipush=0 vtr=0.2

* Maximum step of every run. Trap lowers the tank's frequency by about (w h)^2/12, and at
* 2 ps the tuning rows moved by at most 0.053 % against 1 ps (runs of this bench at tt,
* slow and fast), inside the 0.1 % they are held to. We don't take 3 ps, because at tt it
* lowered f_high by 0.13 % against 1 ps, which is about 0.11 % against 1.5 ps on the same
* law. A run with --at max_step=1e-12 repeats the check.
.param max_step=2p
.csparam tmax={max_step}

* supplies and controls
* The ac value only names an input for .noise.
vsup vdd 0 {vdd} ac 1
* vctrl: vc plus, in the tuning sweep (ramp = 1), a rise of 0.55 V at 80 mV/ns after
* t_first at the start, 0.3 ns at the top, the same fall back and 0.3 ns at the bottom
.param t_first=3n
.csparam t_ramp={t_first}
.csparam t_tune={t_first + 14.35n}
vct vctrl vramp {vc}
vrp vramp 0 pwl(0 0 {t_first} 0 {t_first + 6.875n} {0.55*ramp} {t_first + 7.175n} {0.55*ramp}
+ {t_first + 14.05n} 0)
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
Xvco vddv 0 vctrl ib_vco b0 b1 b2 b3 tkp tkn pd vco
Xcoil tkp tkn 0 coil
Xqdiv vdd 0 tkp tkn ib_qdiv ip in qp qn pd qdiv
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

* tail noise meter
* The tail current can't be reached inside the oscillator, so a replica of the tail
* mirror is fed a copy of ib_vco, noise included, and its drain is held at the running
* tail's mean voltage (vtr). The copy and the hold are meters of the bench, not IP.
fcopy vdd ibr vmi 1
Xtailr vdd 0 ibr tailr pd vco_tail
vtl tailh 0 {vtr}
vmr tailh tailr 0
hnz nz 0 vmr 1

* A short differential current pulse starts the tank from its operating point near its
* full swing.
ikick tkp tkn pulse(0 {kick} 10p 10p 10p 30p 1)

.options method=trap

.control
let nband = 16
let itab = vector(16)*0

* ladder levels for the tuning figures
op
rusage time
let level_lo = v(vr_lo)
let level_mid = v(vr_mid)
let level_hi = v(vr_hi)
echo "vr_lo = $&level_lo" > osc_levels.txt
echo "vr_mid = $&level_mid" >> osc_levels.txt
echo "vr_hi = $&level_hi" >> osc_levels.txt
destroy all

* Tuning sweep: one run a band, vctrl from 0.325 up to 0.875 V and back. The figures come
* from tsuqa.osc, which reads the files written here.
alterparam vc = 0.325
alterparam ramp = 1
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
  save v(tkp) v(tkn) v(vctrl) vmv#branch
  tran $&tmax $&t_tune 0 $&tmax
  rusage time
  let vd = v(tkp) - v(tkn)
  set bstr = "$&band"
  wrdata osc_ramp_{$bstr}.txt vd v(vctrl)
  let ivco = 0
  meas tran ivco avg i(vmv) from=$&t_ramp to=$&t_tune
  set cstr = "$&ivco"
  setplot const
  let itab[$bstr] = $cstr
  destroy all
  let band = band + 1
end
alterparam ramp = 0

* Settling: band 7 at vctrl 0.6 V, timed 5 ns after the start and 50 ns later
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 0
alterparam vc = 0.6
reset
save all
op
rusage time
let i_now = i(vmi)
set tstr = "$&i_now"
save v(tkp) v(tkn) v(xvco.tail)
tran $&tmax 55.52n 0 $&tmax
rusage time
let vd = v(tkp) - v(tkn)
let ta = -1
let tb = -1
let vt = 0
meas tran ta trig vd val=0 rise=1 td=5n targ vd val=0 rise=3 td=5n
meas tran tb trig vd val=0 rise=1 td=55n targ vd val=0 rise=3 td=55n
meas tran vt avg v(xvco.tail) from=50n to=55n
let s_now = 99e3
if (ta > 0) & (tb > 0)
  let s_now = 2e-6/tb - 2e-6/ta
end
set sstr = "$&s_now"
set vstr = "$&vt"
setplot const
let settle = $sstr
let i_tail = $tstr
destroy all

* Tail noise: .noise is taken at the DC operating point, where the tank does not
* oscillate, with the replica's drain at the running tail's mean voltage. The bias
* block and the tail mirror sit at the same currents there as when it runs.
alterparam vtr = $vstr
reset
save all
op
rusage time
let i_rep = abs(i(vmr))
set rstr = "$&i_rep"
noise v(nz) vsup dec 10 100k 10meg
rusage time
setplot noise1
let n0 = onoise_spectrum[0]
let n1 = onoise_spectrum[10]
let n2 = onoise_spectrum[20]
let fcheck = abs(frequency[0]/1e5 - 1) + abs(frequency[10]/1e6 - 1) + abs(frequency[20]/1e7 - 1)
set n0 = "$&n0"
set n1 = "$&n1"
set n2 = "$&n2"
set fcheck = "$&fcheck"
setplot const
let i_replica = $rstr
let tn100k = 1e6*$n0/i_replica
let tn1m = 1e6*$n1/i_replica
let tn10m = 1e6*$n2/i_replica
let vt_now = $vstr
if ($fcheck > 1e-3) | (vt_now < 0.05)
  let tn100k = 1e3
  let tn1m = 1e3
  let tn10m = 1e3
end
destroy all

* Pushing: the tail reference 5 % up and down, timed after 8 ns
let f_push = vector(2)
let k = 0
while k < 2
  let di = 0.05*i_tail*(2*k - 1)
  alterparam ipush = $&di
  reset
  save v(tkp) v(tkn)
  tran $&tmax 8.52n 0 $&tmax
  rusage time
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
  save v(tkp) v(tkn)
  tran $&tmax 8.52n 0 $&tmax
  rusage time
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

let i_rep_ua = 1e6*i_replica
let ivco_ma = 1e3*mean(itab)
let ivco_max_ma = 1e3*maximum(itab)
echo "ivco_ma = $&ivco_ma"
echo "ivco_max_ma = $&ivco_max_ma"
echo "settle_mhz = $&settle"
echo "pushing_mhz_pct = $&push"
echo "drift_mhz = $&drift"
echo "tail_replica_ua = $&i_rep_ua"
echo "tail_noise_100khz_ppm = $&tn100k"
echo "tail_noise_1mhz_ppm = $&tn1m"
echo "tail_noise_10mhz_ppm = $&tn10m"
.endc
.end
