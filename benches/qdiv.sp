* tsuqa qdiv bench: tank-like clock, loop loads, four phases at the spine far end
.include benches/lib/spine.sp
.param fck=6.4g
.param tstart=3n
.param ncyc=8
.param tstop={tstart+ncyc*2/fck+0.1n}
.csparam vsupply={vdd}
.csparam tstart={tstart}
.csparam ncyc={ncyc}
.csparam fck={fck}
.tran 1p {tstop} 0 1p

vdd vdd 0 {vdd}
vmq vdd vddq 0
vmb vdd vddb 0

* tank-like clock, 0.9 V differential peak at vdd/2 through 30 ohm a side
vcm cm 0 {vdd/2}
vckp ckps cm sin(0 0.45 {fck})
vckn ckns cm sin(0 -0.45 {fck})
rsp ckps ckp 30
rsn ckns ckn 30

* swing-regulated bias currents
* Each ib is 0.1 vdd over an rsil replica as bias makes it, 50 uA at typical, so the
* tails hold their swing over corners as they will in the loop.
vrep rep 0 {0.1*vdd}
Xrep rep repm 0 rsil w=1u l=345u
vrepm repm 0 0
fqdiv vdd ibq vrepm 1
fbufi vdd ibbi vrepm 1
fbufq vdd ibbq vrepm 1
ffb vdd ibfb vrepm 1
fdum vdd ibdm vrepm 1

Xdiv vddq 0 ckp ckn ibq ip in qp qn 0 qdiv

* loop loads: spine buffers, feedback on I, dummy on Q
Xbufi vddb 0 ip in ibbi sip sin cmlbuf
Xbufq vdd 0 qp qn ibbq sqp sqn cmlbuf
Xfb vdd 0 ip in ibfb fbp fbn cmlbuf
Xdum vdd 0 qp qn ibdm dmp dmn cmlbuf

* pre23 clock input on fb, the same on the dummy
cfbp fbp 0 30f
cfbn fbn 0 30f
cdmp dmp 0 30f
cdmn dmn 0 30f

Xs1 sip far_ip 0 spine
Xs2 sin far_in 0 spine
Xs3 sqp far_qp 0 spine
Xs4 sqn far_qn 0 spine

* break the ring's symmetry at the operating point
.ic v(ip)={vdd} v(in)={vdd-0.3}

.control
run

let t0 = tstart
let t1 = tstart + 2*ncyc/fck
let n = ncyc
let ok = 1

* thresholds at each pair's common mode
let cmi = -1
let cmin = -1
let cmq = -1
let cmqn = -1
meas tran cmi avg v(far_ip) from=$&t0 to=$&t1
meas tran cmin avg v(far_in) from=$&t0 to=$&t1
meas tran cmq avg v(far_qp) from=$&t0 to=$&t1
meas tran cmqn avg v(far_qn) from=$&t0 to=$&t1
if cmi < 0 | cmin < 0 | cmq < 0 | cmqn < 0
  let ok = 0
end
let thi = (cmi + cmin) / 2
let thq = (cmq + cmqn) / 2

* single-ended crossings, rises in tr and falls in tf, phases ip qp in qn
let tr = vector(4*n)
let tf = vector(4*n)
let k = 1
while k <= n
  let a1 = -1
  let a2 = -1
  let a3 = -1
  let a4 = -1
  let b1 = -1
  let b2 = -1
  let b3 = -1
  let b4 = -1
  meas tran a1 when v(far_ip)=$&thi rise=$&k td=$&t0
  meas tran a2 when v(far_qp)=$&thq rise=$&k td=$&t0
  meas tran a3 when v(far_in)=$&thi rise=$&k td=$&t0
  meas tran a4 when v(far_qn)=$&thq rise=$&k td=$&t0
  meas tran b1 when v(far_ip)=$&thi fall=$&k td=$&t0
  meas tran b2 when v(far_qp)=$&thq fall=$&k td=$&t0
  meas tran b3 when v(far_in)=$&thi fall=$&k td=$&t0
  meas tran b4 when v(far_qn)=$&thq fall=$&k td=$&t0
  if a1 < 0 | a2 < 0 | a3 < 0 | a4 < 0 | b1 < 0 | b2 < 0 | b3 < 0 | b4 < 0
    let ok = 0
  end
  let j = k - 1
  let tr[j] = a1
  let tr[n+j] = a2
  let tr[2*n+j] = a3
  let tr[3*n+j] = a4
  let tf[j] = b1
  let tf[n+j] = b2
  let tf[2*n+j] = b3
  let tf[3*n+j] = b4
  let k = k + 1
end

* far-end swing, tail headroom and supply currents
let swi = -1
let swq = -1
let vdsm = -1
let vdss = -1
let iq = -1
let ib = -1
let dfi = v(far_ip) - v(far_in)
let dfq = v(far_qp) - v(far_qn)
meas tran swi pp dfi from=$&t0 to=$&t1
meas tran swq pp dfq from=$&t0 to=$&t1
meas tran vdsm min v(xdiv.xmaster.tail) from=$&t0 to=$&t1
meas tran vdss min v(xdiv.xslave.tail) from=$&t0 to=$&t1
meas tran iq avg i(vmq) from=$&t0 to=$&t1
meas tran ib avg i(vmb) from=$&t0 to=$&t1
if swi < 0 | swq < 0 | vdsm < 0 | vdss < 0 | iq < 0 | ib < 0
  let ok = 0
end

if ok > 0
  * period from the ip rises, phase of each rise against ip, reduced into one period
  let period = (tr[n-1] - tr[0]) / (n - 1)
  let phase = vector(4)
  let high = vector(4)
  let p = 0
  while p < 4
    let sr = 0
    let sh = 0
    let k = 0
    while k < n
      let sr = sr + tr[p*n+k] - tr[k]
      let sh = sh + tf[p*n+k] - tr[p*n+k]
      let k = k + 1
    end
    let ph = sr / n
    let hi = sh / n
    while ph < 0
      let ph = ph + period
    end
    while ph >= period
      let ph = ph - period
    end
    while hi < 0
      let hi = hi + period
    end
    while hi >= period
      let hi = hi - period
    end
    let phase[p] = ph
    let high[p] = hi
    let p = p + 1
  end

  let spacing = vector(4)
  let spacing[0] = phase[1] - phase[0]
  let spacing[1] = phase[2] - phase[1]
  let spacing[2] = phase[3] - phase[2]
  let spacing[3] = period - phase[3]
  let err = abs(spacing * 360 / period - 90)
  let errmax = vecmax(err)
  let duty = 100 * high / period
  let swing = 1000 * swi
  if swq < swi
    let swing = 1000 * swq
  end
  let vdsmin = vdsm
  if vdss < vdsm
    let vdsmin = vdss
  end
  let pq = 1000 * vsupply * iq
  let pb = 1000 * vsupply * ib

  echo spacing_err_deg = $&errmax
  let p = 0
  while p < 4
    let d = duty[p]
    echo duty_pct = $&d
    let p = p + 1
  end
  echo swing_mv = $&swing
  echo tail_vds_min_v = $&vdsmin
  echo qdiv_power_mw = $&pq
  echo cmlbuf_power_mw = $&pb
else
  echo qdiv bench: a crossing or level is missing so no figures are printed
end
.endc
.end
