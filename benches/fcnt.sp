* tsuqa fcnt bench: gated counting at 1.86 GHz, and the static stages counting and holding for 60 us

* The deck has no other handle on the corner, so the fast corner is told by its 1.26 V.
.param hot={vdd > 1.23 ? 1 : 0}
.csparam hotrun={hot}

* whole counter
* The clock is the pre23 output at its highest rate, 1.86 GHz, through an inverter pair
* sized as c2c's output stage. Gate and clear move halfway between rising ck edges, so
* the synchroniser takes each of them on a known edge and a window of N cycles counts N.
* q is read 20 cycles (11 ns) after the gate closes, sooner than ctrl's three clk cycles.
* The windows are short because the counter is slow to simulate, and they reach bit 6.
.param per=537.6p td=0.2n
.param n1=40 n2=80 n3=24 nshut=24 nread=20 nclr=10
.param g1r={td + 20.5*per} g1f={g1r + n1*per}
.param g2r={g1f + nshut*per} g2f={g2r + n2*per}
.param c3r={g2f + nshut*per} c3f={c3r + nclr*per}
.param g3r={c3f + 8*per} g3f={g3r + n3*per}
.param ncyc={floor((g3f + nshut*per - td)/per)}
.csparam cper={per}
.csparam ctd={td}
.csparam cg1f={g1f}
.csparam cg2f={g2f}
.csparam cg3f={g3f}
.csparam cn1={n1}
.csparam cn2={n2}
.csparam cn3={n3}
.csparam cnread={nread}
.csparam tenda={g3f + nshut*per}

vdd vdd 0 {vdd}
vsa sa 0 pulse(0 {vdd} {td} 40p 40p {per/2 - 40p} {per} {ncyc})
Xa1p sb sa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xa1n sb sa 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xa2p ck sb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
Xa2n ck sb 0 0 sg13_lv_nmos w=8u l=0.13u ng=4

* pcnt and scnt clock inputs, the rest of c2c's 75 fF
Xwck ck 0 cparasitic c=60f

* gate and clear from ctrl's flops
vgs gs 0 pwl(0 0 {g1r} 0 {g1r + 80p} {vdd} {g1f} {vdd} {g1f + 80p} 0 {g2r} 0 {g2r + 80p} {vdd}
+ {g2f} {vdd} {g2f + 80p} 0 {g3r} 0 {g3r + 80p} {vdd} {g3f} {vdd} {g3f + 80p} 0)
rgs gs gate 1k
vcs cs 0 pwl(0 {vdd} {td + 12.5*per} {vdd} {td + 12.5*per + 80p} 0 {c3r} 0 {c3r + 80p} {vdd}
+ {c3f} {vdd} {c3f + 80p} 0)
rcs cs clr 1k

Xf vdd 0 ck gate clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 fcnt

* ctrl's inputs and wiring on q
Xwq0 q0 0 cparasitic c=5f
Xwq1 q1 0 cparasitic c=5f
Xwq2 q2 0 cparasitic c=5f
Xwq3 q3 0 cparasitic c=5f
Xwq4 q4 0 cparasitic c=5f
Xwq5 q5 0 cparasitic c=5f
Xwq6 q6 0 cparasitic c=5f
Xwq7 q7 0 cparasitic c=5f
Xwq8 q8 0 cparasitic c=5f
Xwq9 q9 0 cparasitic c=5f
Xwq10 q10 0 cparasitic c=5f
Xwq11 q11 0 cparasitic c=5f
Xwq12 q12 0 cparasitic c=5f
Xwq13 q13 0 cparasitic c=5f

* static stages alone
* Stages 3 to 13 counted on their own clock at 200 MHz, the rate that stage 3 sees at the
* 1.6 GHz pre23 output, so that bit 13's clock holds each level for 2.56 us. The clock
* stops for 10 us four times, at 0x2aa and 0x333 high and at 0x555 and 0x4cc low.
* It is the sum of the series sources below: a high level over the clear, pulse trains of
* the given lengths, and a long high level in place of the last pulse before each hold
* high.
.param uper=5n utr=200p
.param uhold=10u t0=40n
.param ts1={t0 + uper/2} ta={ts1 + 681*uper} tae={ta + uhold}
.param ts2={tae + uper/2} ts3={ts2 + 683*uper + uhold}
.param tc={ts3 + 1501*uper} tce={tc + uhold}
.param ts4={tce + uper/2} ts5={ts4 + 409*uper + uhold}
.param tendb={ts5 + 820*uper + 50n}
.csparam ucper={uper}
.csparam cts1={ts1}
.csparam cts2={ts2}
.csparam cts3={ts3}
.csparam cts4={ts4}
.csparam cts5={ts5}
.csparam cta={ta}
.csparam ctae={tae}
.csparam ctc={tc}
.csparam ctce={tce}
.csparam cuhold={uhold}
.csparam tendbc={tendb}

vu0 u1s 0 pwl(0 {vdd} {t0} {vdd} {t0 + utr} 0 {ta} 0 {ta + utr} {vdd} {tae} {vdd} {tae + utr} 0
+ {tc} 0 {tc + utr} {vdd} {tce} {vdd} {tce + utr} 0)
vu1 u2s u1s pulse(0 {vdd} {ts1} {utr} {utr} {uper/2 - utr} {uper} 681)
vu2 u3s u2s pulse(0 {vdd} {ts2} {utr} {utr} {uper/2 - utr} {uper} 683)
vu3 u4s u3s pulse(0 {vdd} {ts3} {utr} {utr} {uper/2 - utr} {uper} 1501)
vu4 u5s u4s pulse(0 {vdd} {ts4} {utr} {utr} {uper/2 - utr} {uper} 409)
vu5 us u5s pulse(0 {vdd} {ts5} {utr} {utr} {uper/2 - utr} {uper} 820)

* stage 2's output drive
Xb1p ub us vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xb1n ub us 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Xb2p uy2 ub vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xb2n uy2 ub 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

vuc ucs 0 pwl(0 {vdd} 20n {vdd} {20n + 80p} 0)
ruc ucs uclr 1k

Xu3 vdd 0 uy2 uclr uy3 uq3 fcnt_sff
Xu4 vdd 0 uy3 uclr uy4 uq4 fcnt_sff
Xu5 vdd 0 uy4 uclr uy5 uq5 fcnt_sff
Xu6 vdd 0 uy5 uclr uy6 uq6 fcnt_sff
Xu7 vdd 0 uy6 uclr uy7 uq7 fcnt_sff
Xu8 vdd 0 uy7 uclr uy8 uq8 fcnt_sff
Xu9 vdd 0 uy8 uclr uy9 uq9 fcnt_sff
Xu10 vdd 0 uy9 uclr uy10 uq10 fcnt_sff
Xu11 vdd 0 uy10 uclr uy11 uq11 fcnt_sff
Xu12 vdd 0 uy11 uclr uy12 uq12 fcnt_sff
Xu13 vdd 0 uy12 uclr uy13 uq13 fcnt_sff

* as in fcnt
Xwu2 uy2 0 cparasitic c=1f
Xwu3 uy3 0 cparasitic c=1f
Xwu4 uy4 0 cparasitic c=1f
Xwu5 uy5 0 cparasitic c=1f
Xwu6 uy6 0 cparasitic c=1f
Xwu7 uy7 0 cparasitic c=1f
Xwu8 uy8 0 cparasitic c=1f
Xwu9 uy9 0 cparasitic c=1f
Xwu10 uy10 0 cparasitic c=1f
Xwu11 uy11 0 cparasitic c=1f
Xwu12 uy12 0 cparasitic c=1f
Xwq3u uq3 0 cparasitic c=5f
Xwq4u uq4 0 cparasitic c=5f
Xwq5u uq5 0 cparasitic c=5f
Xwq6u uq6 0 cparasitic c=5f
Xwq7u uq7 0 cparasitic c=5f
Xwq8u uq8 0 cparasitic c=5f
Xwq9u uq9 0 cparasitic c=5f
Xwq10u uq10 0 cparasitic c=5f
Xwq11u uq11 0 cparasitic c=5f
Xwq12u uq12 0 cparasitic c=5f
Xwq13u uq13 0 cparasitic c=5f
Xwuclr uclr 0 cparasitic c=5f

* At fast the operating point's gmin stepping fails and the static run stopped on a time
* step too small, so every node gets the 1 T shunt that the div bench uses.
.options method=trap rshunt=1e12

.control
set wr_singlescale
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
+ v(q13) v(uq3) v(uq4) v(uq5) v(uq6) v(uq7) v(uq8) v(uq9) v(uq10) v(uq11) v(uq12) v(uq13)

* whole counter reads: n1, then n2 more without a clear, then n3 after a clear
let rt = vector(3)
let rc = vector(3)
let rt[0] = cg1f + cnread*cper
let rc[0] = cn1
let rt[1] = cg2f + cnread*cper
let rc[1] = cn1 + cn2
let rt[2] = cg3f + cnread*cper
let rc[2] = cn3

* static stages: segment starts, counts before them and pulses in them
let ss = vector(5)
let sc = vector(5)
let sn = vector(5)
let ss[0] = cts1
let ss[1] = cts2
let ss[2] = cts3
let ss[3] = cts4
let ss[4] = cts5
let sc[0] = 0
let sc[1] = 682
let sc[2] = 1365
let sc[3] = 2867
let sc[4] = 3276
let sn[0] = 681
let sn[1] = 683
let sn[2] = 1501
let sn[3] = 409
let sn[4] = 820

* static stage reads: after the clear, 100 ns into and 20 ns before the end of each hold,
* at the end, and every 200 cycles while counting
* A read while counting comes 0.8 of a cycle after an edge that moves stage 3 alone (a
* count of 5 mod 8), so no carry is in flight.
let qt = vector(100)
let qc = vector(100)
let qt[0] = cts1 - 0.5*ucper
let qc[0] = 0
let qt[1] = cta + 100e-9
let qc[1] = 682
let qt[2] = ctae - 20e-9
let qc[2] = 682
let qt[3] = cts3 - cuhold + 100e-9
let qc[3] = 1365
let qt[4] = cts3 - 20e-9
let qc[4] = 1365
let qt[5] = ctc + 100e-9
let qc[5] = 2867
let qt[6] = ctce - 20e-9
let qc[6] = 2867
let qt[7] = cts5 - cuhold + 100e-9
let qc[7] = 3276
let qt[8] = cts5 - 20e-9
let qc[8] = 3276
let qt[9] = tendbc - 20e-9
let qc[9] = 4096
let nr = 10
let s = 0
while s < 5
  let j = 5 - (sc[s] - 8*floor(sc[s]/8))
  if j < 1
    let j = j + 8
  end
  while j < sn[s]
    let qt[nr] = ss[s] + (j - 1 + 0.8)*ucper
    let qc[nr] = sc[s] + j
    let nr = nr + 1
    let j = j + 200
  end
  let s = s + 1
end

* whole counter
tran 10p $&tenda 0 10p
let vh = v(vdd)[0]/2
let wrong = 0
foreach k 0 1 2
  let tr = rt[$k]
  let c = rc[$k]
  let got = 0
  let w = 1
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13
    let level = -10
    meas tran level find v(q$b) at=$&tr
    let want = floor(c/w) - 2*floor(c/(2*w))
    let seen = 0
    if level > vh
      let seen = 1
    end
    if (level < -5) | (seen <> want)
      let wrong = wrong + 1
    end
    let got = got + seen*w
    let w = 2*w
  end
  echo "fcnt_read$k = $&got"
end
set err_count = "$&wrong"
echo "fcnt_count_err = $err_count"

* static stages, stopping the fast clock first
alter @vsa[pulse] = [ 0 0 0 40p 40p 200p 537.6p 1 ]
set err_cold = -1
set err_hot = -1
let nruns = 1
if hotrun > 0
  let nruns = 2
end
let run = 0
while run < nruns
  if run > 0
    * the fast corner is locked at -40 C, so its hot run of the static stages sets 105 C here
    option temp=105
  end
  tran 1n $&tendbc 0 1n
  let vh = v(vdd)[0]/2
  let wrong = 0
  let k = 0
  while k < nr
    let tr = qt[k]
    let c = qc[k] - 2048*floor(qc[k]/2048)
    let w = 1
    foreach b 3 4 5 6 7 8 9 10 11 12 13
      let level = -10
      meas tran level find v(uq$b) at=$&tr
      let want = floor(c/w) - 2*floor(c/(2*w))
      let seen = 0
      if level > vh
        let seen = 1
      end
      if (level < -5) | (seen <> want)
        let wrong = wrong + 1
      end
      let w = 2*w
    end
    let k = k + 1
  end
  if run > 0
    set err_hot = "$&wrong"
  else
    set err_cold = "$&wrong"
  end
  let run = run + 1
end

* worst of the static runs, plus the whole counter
let worst = $err_cold
if $err_hot > worst
  let worst = $err_hot
end
let total = $err_count + worst
echo "fcnt_reads_static = $&nr"
echo "fcnt_static_err = $err_cold"
if hotrun > 0
  echo "fcnt_static_hot_err = $err_hot"
end
echo "fcnt_hold_err = $&total"
.endc
.end
