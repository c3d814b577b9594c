* tsuqa fcnt bench: gated counting at 1.86 GHz, and the static stages counting and holding

* The deck has no other handle on the corner, so the fast corner is told by its 1.26 V.
.param hot={vdd > 1.23 ? 1 : 0}
.csparam hotrun={hot}
.csparam vsup={vdd}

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

* awake, pd low
Xf vdd 0 ck gate clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 0 fcnt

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

* At fast the operating point's gmin stepping failed, so every node gets the 1 T shunt that
* the div bench uses, here and in the static stages' circuit.
.options method=trap rshunt=1e12

.control
set wr_singlescale
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
+ v(q13)

* whole counter reads: n1, then n2 more without a clear, then n3 after a clear
let rt = vector(3)
let rc = vector(3)
let rt[0] = cg1f + cnread*cper
let rc[0] = cn1
let rt[1] = cg2f + cnread*cper
let rc[1] = cn1 + cn2
let rt[2] = cg3f + cnread*cper
let rc[2] = cn3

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

* static stages
* They run as a second circuit, so the idle whole counter is not solved at every step of
* their 61 us. signoff writes the corner into the deck's header alone, so the corner is
* taken again from the supply here (1.14 V slow, 1.2 V typical, 1.26 V fast).
if vsup > 1.23
  set mos = mos_ff
  set cap = cap_bcs
  set tcorner = -40
else
  if vsup < 1.17
    set mos = mos_ss
    set cap = cap_wcs
    set tcorner = 105
  else
    set mos = mos_tt
    set cap = cap_typ
    set tcorner = 27
  end
end
echo "* fcnt static stages" > static.cir
echo ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib $mos" >> static.cir
echo ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib $cap" >> static.cir
echo ".temp $tcorner" >> static.cir
echo ".param vdd=$&vsup" >> static.cir
echo ".include cells.spice" >> static.cir
echo ".include benches/lib/fcnt_static.sp" >> static.cir
echo ".end" >> static.cir

* The second circuit's times, the read list and the run counter go in the const plot,
* because every tran makes a new current plot and hides the vectors of the one before.
setplot const
source static.cir

* reads of both groups: group, time and count
* After the clear, 100 ns into and 20 ns before the end of each hold, at the end, and
* every 4 counts while counting. A read while counting comes 0.8 of a cycle after an edge
* that moves the group's first stage alone (a count of 1 mod 4), so no carry is in flight.
let qg = vector(100)
let qt = vector(100)
let qc = vector(100)
let nr = 0
let g = 0
while g < 2
  let ss = vector(4)
  let sc = vector(4)
  let sn = vector(4)
  let ht = vector(8)
  let hc = vector(4)
  if g = 0
    let per = caper
    let ss[0] = cas1
    let ss[1] = cas2
    let ss[2] = cas3
    let ss[3] = cas4
    let sc[0] = 0
    let sc[1] = 10
    let sc[2] = 21
    let sc[3] = 32
    let sn[0] = 10
    let sn[1] = 10
    let sn[2] = 10
    let sn[3] = 38
    let ht[0] = cas2 - chold
    let ht[1] = cas2
    let ht[2] = caa
    let ht[3] = caae
    let ht[4] = cac - chold
    let ht[5] = cac
    let ht[6] = cac
    let ht[7] = cace
    let hc[0] = 10
    let hc[1] = 21
    let hc[2] = 31
    let hc[3] = 32
    let tend = caend
  else
    let per = cbper
    let ss[0] = cbs1
    let ss[1] = cbs2
    let ss[2] = cbs3
    let ss[3] = cbs4
    let sc[0] = 0
    let sc[1] = 21
    let sc[2] = 42
    let sc[3] = 64
    let sn[0] = 20
    let sn[1] = 21
    let sn[2] = 21
    let sn[3] = 66
    let ht[0] = cba
    let ht[1] = cbae
    let ht[2] = cbs3 - chold
    let ht[3] = cbs3
    let ht[4] = cbc - chold
    let ht[5] = cbc
    let ht[6] = cbc
    let ht[7] = cbce
    let hc[0] = 21
    let hc[1] = 42
    let hc[2] = 63
    let hc[3] = 64
    let tend = cbend
  end
  let qg[nr] = g
  let qt[nr] = ss[0] - 0.5*per
  let qc[nr] = 0
  let nr = nr + 1
  let h = 0
  while h < 4
    let qg[nr] = g
    let qt[nr] = ht[2*h] + 100e-9
    let qc[nr] = hc[h]
    let qg[nr + 1] = g
    let qt[nr + 1] = ht[2*h + 1] - 20e-9
    let qc[nr + 1] = hc[h]
    let nr = nr + 2
    let h = h + 1
  end
  let qg[nr] = g
  let qt[nr] = tend - 20e-9
  let qc[nr] = sc[3] + sn[3]
  let nr = nr + 1
  let s = 0
  while s < 4
    let j = 1 - (sc[s] - 4*floor(sc[s]/4))
    if j < 1
      let j = j + 4
    end
    while j <= sn[s]
      let qg[nr] = g
      let qt[nr] = ss[s] + (j - 1 + 0.8)*per
      let qc[nr] = sc[s] + j
      let nr = nr + 1
      let j = j + 4
    end
    let s = s + 1
  end
  let g = g + 1
end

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
  * Steps up to 10 ns keep the 10 us holds cheap. Every source edge is a breakpoint, and
  * the static stages' circuit tightens the truncation error for the ripple that follows.
  tran 1n $&cbend 0 10n
  let vh = v(vdd)[0]/2
  let wrong = 0
  let checked = 0
  let k = 0
  while k < nr
    let tr = qt[k]
    let checked = checked + 1
    if qg[k] = 0
      let c = qc[k] - 32*floor(qc[k]/32)
      let w = 1
      foreach b 3 4 5 6 7
        let level = -10
        meas tran level find v(aq$b) at=$&tr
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
    else
      let c = qc[k] - 64*floor(qc[k]/64)
      let w = 1
      foreach b 8 9 10 11 12 13
        let level = -10
        meas tran level find v(bq$b) at=$&tr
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
    end
    let k = k + 1
  end
  * a read list that was not walked counts as wrong reads
  let wrong = wrong + (nr - checked)
  if nr < 1
    let wrong = wrong + 1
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
