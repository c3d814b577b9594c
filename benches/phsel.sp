* tsuqa phsel bench: quarter-period steps of the feedback clock through qdiv, phsel, cmlbuf and pre23
.include benches/lib/spine.sp
.param fck=6.4g
.param tper={2/fck}
.param tb=4n
.param edge=50p
.param tstop={tb+51*tper}
.csparam vsupply={vdd}
.csparam fck={fck}
.csparam tstop={tstop}
.tran 1p {tstop} 0 1p

* supplies, phsel and the feedback buffer on their own
vdd vdd 0 {vdd}
vmsel vdd vddsel 0
vmfb vdd vddfb 0

* tank-like clock, 0.9 V differential peak at vdd/2 through 30 ohm a side
vcm cm 0 {vdd/2}
vckp ckps cm sin(0 0.45 {fck})
vckn ckns cm sin(0 -0.45 {fck})
rsp ckps ckp 30
rsn ckns ckn 30

* swing-regulated bias currents, 0.1 vdd over an rsil replica as bias makes them
vrep rep 0 {0.1*vdd}
Xrep rep repm 0 rsil w=1u l=345u
vrepm repm 0 0
fqdiv vdd ibq vrepm 1
fbufi vdd ibbi vrepm 1
fbufq vdd ibbq vrepm 1
ffb vdd ibfb vrepm 1
fsel vdd ibsel vrepm 1

Xdiv vdd 0 ckp ckn ibq ip in qp qn 0 qdiv

* spine buffers and their lines
Xbufi vdd 0 ip in ibbi sip sin cmlbuf
Xbufq vdd 0 qp qn ibbq sqp sqn cmlbuf
Xs1 sip far_ip 0 spine
Xs2 sin far_in 0 spine
Xs3 sqp far_qp 0 spine
Xs4 sqn far_qn 0 spine

* step requests
* Sixteen steps make four turns I, Q, Ib, Qb, I, three 3.2 GHz periods apart. Each request
* is moved on by a different eighth of the period (plus 3 ps), so every step kind meets
* the latches at four places in the cycle.
.param s1={tb+0*tper+0*tper/8+3p}
.param s2={tb+3*tper+1*tper/8+3p}
.param s3={tb+6*tper+2*tper/8+3p}
.param s4={tb+9*tper+3*tper/8+3p}
.param s5={tb+12*tper+5*tper/8+3p}
.param s6={tb+15*tper+6*tper/8+3p}
.param s7={tb+18*tper+7*tper/8+3p}
.param s8={tb+21*tper+0*tper/8+3p}
.param s9={tb+24*tper+2*tper/8+3p}
.param s10={tb+27*tper+3*tper/8+3p}
.param s11={tb+30*tper+4*tper/8+3p}
.param s12={tb+33*tper+5*tper/8+3p}
.param s13={tb+36*tper+7*tper/8+3p}
.param s14={tb+39*tper+0*tper/8+3p}
.param s15={tb+42*tper+1*tper/8+3p}
.param s16={tb+45*tper+2*tper/8+3p}
vxs xs 0 pwl(0 0 {s1} 0 {s1+edge} {vdd} {s3} {vdd} {s3+edge} 0 {s5} 0 {s5+edge} {vdd}
+ {s7} {vdd} {s7+edge} 0 {s9} 0 {s9+edge} {vdd} {s11} {vdd} {s11+edge} 0
+ {s13} 0 {s13+edge} {vdd} {s15} {vdd} {s15+edge} 0)
vys ys 0 pwl(0 0 {s2} 0 {s2+edge} {vdd} {s4} {vdd} {s4+edge} 0 {s6} 0 {s6+edge} {vdd}
+ {s8} {vdd} {s8+edge} 0 {s10} 0 {s10+edge} {vdd} {s12} {vdd} {s12+edge} 0
+ {s14} 0 {s14+edge} {vdd} {s16} {vdd} {s16+edge} 0)

* request drivers, two inverters each as the sequencer's output stage
Xxp1 xsb xs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xxn1 xsb xs 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
Xxp2 xr xsb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xxn2 xr xsb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
Xyp1 ysb ys vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xyn1 ysb ys 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
Xyp2 yr ysb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xyn2 yr ysb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
cwx xr 0 5f
cwy yr 0 5f

* selector, feedback buffer with its route, pre23 dividing by 2
Xsel vddsel 0 ip in qp qn ibsel xr yr selp seln 0 phsel
Xfb vddfb 0 selp seln ibfb fbp fbn cmlbuf
Xwfp fbp 0 cparasitic c=20f
Xwfn fbn 0 cparasitic c=20f
Xpre vdd 0 fbp fbn 0 prp prn 0 pre23

* break the ring's symmetry at the operating point
.ic v(ip)={vdd} v(in)={vdd-0.3}

.control
run

let t0 = 3e-9
let tnom = 2 / fck
* rises and falls in the run: its periods less the sixteen quarter steps, one spare
let n = floor((tstop - t0) / tnom) - 4 - 2
let ok = 1
let fbd = v(fbp) - v(fbn)

* differential crossings at pre23's input
let tr = vector(n)
let tf = vector(n)
let k = 1
while k <= n
  let a = -1
  let b = -1
  meas tran a when fbd=0 rise=$&k td=$&t0
  meas tran b when fbd=0 fall=$&k td=$&t0
  if a < 0 | b < 0
    let ok = 0
  end
  let tr[k-1] = a
  let tf[k-1] = b
  let k = k + 1
end

* supply currents
let isel = -1
let ifb = -1
meas tran isel avg i(vmsel) from=$&t0 to=$&tstop
meas tran ifb avg i(vmfb) from=$&t0 to=$&tstop
if isel < 0 | ifb < 0
  let ok = 0
end

if ok > 0
  * periods, plain and stepped, and high and low times
  let m = n - 1
  let pr = vector(m)
  let pf = vector(m)
  let hi = vector(m)
  let lo = vector(m)
  let firstrise = 1
  if tf[0] < tr[0]
    let firstrise = 0
  end
  let k = 0
  while k < m
    let pr[k] = tr[k+1] - tr[k]
    let pf[k] = tf[k+1] - tf[k]
    if firstrise > 0
      let hi[k] = tf[k] - tr[k]
      let lo[k] = tr[k+1] - tf[k]
    else
      let hi[k] = tf[k+1] - tr[k]
      let lo[k] = tr[k] - tf[k]
    end
    let k = k + 1
  end

  * T from plain periods whose neighbours are plain too, as the edge after a step moves
  let sr = 0 * vector(m)
  let sf = 0 * vector(m)
  let k = 0
  while k < m
    if abs(pr[k] - 1.25 * tnom) < 0.1 * tnom
      let sr[k] = 1
    end
    if abs(pf[k] - 1.25 * tnom) < 0.1 * tnom
      let sf[k] = 1
    end
    let k = k + 1
  end
  let bad = 0
  let sum = 0
  let cnt = 0
  let k = 0
  while k < m
    let okr = sr[k]
    let okf = sf[k]
    if abs(pr[k] - tnom) < 0.1 * tnom
      let okr = 1
      if k > 0 & k < m - 1
        if sr[k-1] + sr[k+1] = 0
          let sum = sum + pr[k]
          let cnt = cnt + 1
        end
      end
    end
    if abs(pf[k] - tnom) < 0.1 * tnom
      let okf = 1
      if k > 0 & k < m - 1
        if sf[k-1] + sf[k+1] = 0
          let sum = sum + pf[k]
          let cnt = cnt + 1
        end
      end
    end
    if okr = 0
      let bad = bad + 1
    end
    if okf = 0
      let bad = bad + 1
    end
    if hi[k] < 0.4 * tnom
      let bad = bad + 1
    end
    if lo[k] < 0.4 * tnom
      let bad = bad + 1
    end
    let k = k + 1
  end
  let tmeas = tnom
  if cnt > 0
    let tmeas = sum / cnt
  else
    let ok = 0
  end

  * stepped periods in order, rises and falls, step kinds I->Q, Q->Ib, Ib->Qb, Qb->I
  let err = vector(32)
  let nr = 0
  let nf = 0
  let k = 0
  while k < m
    if abs(pr[k] - 1.25 * tnom) < 0.1 * tnom
      if nr < 16
        let err[nr] = pr[k] - 1.25 * tmeas
      end
      let nr = nr + 1
    end
    if abs(pf[k] - 1.25 * tnom) < 0.1 * tnom
      if nf < 16
        let err[16+nf] = pf[k] - 1.25 * tmeas
      end
      let nf = nf + 1
    end
    let k = k + 1
  end
  let steps = 1
  if nr <> 16 | nf <> 16
    let steps = 0
  end

  echo phsel_bad_edges = $&bad
  let psel = 1000 * vsupply * isel
  let pfb = 1000 * vsupply * ifb
  echo phsel_power_mw = $&psel
  echo fbbuf_power_mw = $&pfb
  echo phsel_steps_rise = $&nr
  echo phsel_steps_fall = $&nf
  if steps = 0
    let ok = 0
  end
end

if ok > 0
  let errps = 1e12 * err
  let worst = vecmax(abs(errps))
  echo step_err_ps = $&worst
  let mean = 0 * vector(4)
  let j = 0
  while j < 16
    let kind = j - 4 * floor(j / 4)
    let mean[kind] = mean[kind] + (errps[j] + errps[16+j]) / 8
    let j = j + 1
  end
  let e0 = mean[0]
  let e1 = mean[1]
  let e2 = mean[2]
  let e3 = mean[3]
  echo step_err_0_ps = $&e0
  echo step_err_1_ps = $&e1
  echo step_err_2_ps = $&e2
  echo step_err_3_ps = $&e3
  print errps
  let tps = 1e12 * tmeas
  echo period_ps = $&tps
else
  echo phsel bench: a crossing, a step or a current is missing so no step error is printed
end
.endc
.end
