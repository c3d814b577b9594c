* tsuqa divfrac bench: oscillator, qdiv, phsel, feedback cmlbuf, pre23, c2c, pcnt, scnt and stepseq on the modulator's codes at M0 = 15 and 13, K = 3/4
.include benches/lib/fcnt_in.sp

* preset band as in the div bench, band 4 at the fast corner's 1.26 V and band 6 elsewhere
.param band={vdd > 1.23 ? 4 : 6}
.param bb0={band-2*floor(band/2)} bb1={floor(band/2)-2*floor(band/4)}
.param bb2={floor(band/4)-2*floor(band/8)} bb3={floor(band/8)}

* Each run holds one word, m0 = 15 or 13 from the rows' at, so that the two go side by
* side: 28 codes at about 4.9 ns a period and the first three of M0 = 13, which keeps the
* change of word, or 26 codes of M0 = 13 at about 4.3 ns, counted after a start-up guard
* of 10 ns.
.param tstop={m0 < 14 ? 125e-9 : 165e-9} guard=10n
.csparam word_m0={m0}
.csparam trun={tstop}
.csparam tguard={guard}

* supplies, one a block for power
vdd vdd 0 {vdd}
vddbuf vdd_buf 0 {vdd}
vddsel vdd_sel 0 {vdd}
vddpre vdd_pre 0 {vdd}
vddc2c vdd_c2c 0 {vdd}
vddpc vdd_pcnt 0 {vdd}
vddsc vdd_scnt 0 {vdd}
vddseq vdd_seq 0 {vdd}

* bias, unused outputs into diode loads
vpd pd 0 0
Xbias vdd 0 pd ib_cp ib_vco ib_qdiv ib_buf1 ib_buf2 ib_fb ib_dum vr_lo vr_mid vr_hi bias
Xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
Xlb1 ib_buf1 ib_buf1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
Xlb2 ib_buf2 ib_buf2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* oscillator and quadrature divider on the preset band
vct vctrl 0 0.6
vb0 b0 0 {vdd*bb0}
vb1 b1 0 {vdd*bb1}
vb2 b2 0 {vdd*bb2}
vb3 b3 0 {vdd*bb3}
Xvco vdd 0 vctrl ib_vco b0 b1 b2 b3 tkp tkn pd vco
Xcoil tkp tkn 0 coil
Xqdiv vdd 0 tkp tkn ib_qdiv ip in qp qn pd qdiv

* spine buffer inputs on qdiv, 15 fF a buffer
Xwip ip 0 cparasitic c=15f
Xwin in 0 cparasitic c=15f
Xwqp qp 0 cparasitic c=15f
Xwqn qn 0 cparasitic c=15f

* start-up kicks
* The tank is kicked from its operating point. qdiv's ring sits balanced there, and .ic on
* its outputs stops the operating point from converging, so it gets its own short kick.
ikick tkp tkn pulse(0 2m 10p 10p 10p 30p 1)
ikq ip in pulse(0 200u 20p 10p 10p 50p 1)

* phase selector on the dummy buffer's bias, feedback buffer and its route to pre23
Xsel vdd_sel 0 ip in qp qn ib_dum xr yr sip sin pd phsel
Xbuf vdd_buf 0 sip sin ib_fb fbp fbn cmlbuf
Xwfp fbp 0 cparasitic c=20f
Xwfn fbn 0 cparasitic c=20f

* divider and step sequencer under test
Xpre vdd_pre 0 fbp fbn mc prp prn pd pre23
Xc2c vdd_c2c 0 prp prn ck pd c2c
Xpcnt vdd_pcnt 0 ck p0 p1 p2 p3 tc div pd pcnt
Xscnt vdd_scnt 0 ck tc s0 s1 mc pd scnt
Xseq vdd_seq 0 ck tc j0 j1 xr yr pd stepseq

* fcnt's clock input stage on ck, fcnt held in clear (see the div bench)
vgate gate 0 {vdd}
vclr clr 0 {vdd}
Xfcnt vdd 0 ck gate clr fcnt_in

* PFD on div
vrefb refb 0 0
Xpfd vdd 0 refb div up upb dn dnb pfd

* modulator: P, S and j from flops clocked by div
* The table steps one state on every rising edge of div. Its clk_delay of 0.8 ns stands for
* the modulator's clock insertion and clock-to-output at slow, so the codes move as late as
* the flow allows them. The bridge's thresholds are equal, because a clock passing through
* the unknown state would be seen twice. The eighth bit marks the second word, whose
* first state is number 28 of the table, where a run of m0 = 13 starts.
* K = 3/4 leaves no fraction in quarter periods, so from reset only the dither moves the
* code, first at cycle 229. The table (benches/divfrac_codes.txt, written by tsuqa.mash)
* therefore starts each word at cycle 121212, where the code changes every period and
* every j occurs.
adiv [div] [divd] divbridge
.model divbridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
amash NULL divd NULL [p0d p1d p2d p3d s0d j0d j1d wordd] mash
.model mash d_state(clk_delay=0.8n reset_delay=0.8n state_file="$ROOT/benches/divfrac_codes.txt"
+ reset_state={m0 < 14 ? 28 : 0} input_load=1f clk_load=1f reset_load=1f)
apins [p0d p1d p2d p3d s0d j0d j1d wordd] [p0 p1 p2 p3 s0 j0 j1 word] pins
.model pins dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p
+ t_fall=50p)
vs1 s1 0 0

* The 1 T shunt on every node is what lets the operating point converge. The sequencer's
* register needs its power-down state as a start as well, with ck near mid-rail there.
.options method=trap rshunt=1e12
.nodeset v(xseq.xb)={vdd} v(xseq.yb)={vdd} v(xseq.c0b)={vdd} v(xseq.c1b)={vdd}

.control
set wr_singlescale
save v(vdd) v(tkp) v(tkn) v(fbp) v(fbn) v(ck) v(tc) v(div) v(xr) v(yr) i(vddsel) i(vddseq)
save v(p0) v(p1) v(p2) v(p3) v(s0) v(j0) v(j1) v(word)
tran 2p $&trun 0 2p
rusage time

let vh = v(vdd)[0]/2
let vtank = v(tkp) - v(tkn)
let dfb = v(fbp) - v(fbn)

* tank frequency over 500 of its own cycles
let ftank = -1
let tk_first = -1
let tk_last = -1
meas tran tk_first when vtank=0 rise=1 td=$&tguard
meas tran tk_last when vtank=0 rise=501 td=$&tguard
if (tk_first > tguard) & (tk_last > tk_first)
  let ftank = 500/(tk_last - tk_first)
end

* div periods: code read just after the edge that starts them, length in quarter periods
let periods_a = 0
let periods_b = 0
let count_err = 0
let setup_min = 1
let setup_seen = 0
let setup_lost = 0
let wa = -1
let wb = -1
let e = -1
let div_first = -1
meas tran div_first when v(div)=$&vh rise=1 td=$&tguard
if div_first > tguard
  let e = div_first
end
let old = vector(7)*0 - 1
let new = vector(7)*0
let t_old = -1
while (e > 0) & (ftank > 0)
  let f = -1
  let tq = e + 0.2e-9
  let div_next = -1
  meas tran div_next when v(div)=$&vh rise=1 td=$&tq
  if div_next > e
    let f = div_next
  end
  if f < 0
    break
  end

  * code on the pins
  let tr = e + 0.1e-9
  meas tran rp0 find v(p0) at=$&tr
  meas tran rp1 find v(p1) at=$&tr
  meas tran rp2 find v(p2) at=$&tr
  meas tran rp3 find v(p3) at=$&tr
  meas tran rs0 find v(s0) at=$&tr
  meas tran rj0 find v(j0) at=$&tr
  meas tran rj1 find v(j1) at=$&tr
  meas tran rword find v(word) at=$&tr
  let new[0] = rp0 gt vh
  let new[1] = rp1 gt vh
  let new[2] = rp2 gt vh
  let new[3] = rp3 gt vh
  let new[4] = rs0 gt vh
  let new[5] = rj0 gt vh
  let new[6] = rj1 gt vh
  let pcode = new[0] + 2*new[1] + 4*new[2] + 8*new[3]
  let dcode = 4*(2*pcode + new[4]) + new[5] + 2*new[6]
  let quarters = floor((f - e)*2*ftank + 0.5)
  if quarters <> dcode
    let count_err = count_err + 1
  end
  if rword > vh
    let periods_b = periods_b + 1
  else
    let periods_a = periods_a + 1
  end
  if wa < 0
    let wa = e
  end
  let wb = f

  * set-up of every pin that moved to the reload edge, the ck rise with tc high before e
  * ck-to-div is under 0.5 ns and ck's period over 0.6 ns, so the window holds one edge.
  if t_old > 0
    let tl = e - 0.55e-9
    let tload = -1
    let ck_load = -1
    meas tran ck_load when v(ck)=$&vh rise=1 td=$&tl
    if (ck_load > tl) & (ck_load < e)
      let tload = ck_load
    end
    let tc_high = 0
    if tload > 0
      let tc_at = -1
      meas tran tc_at find v(tc) at=$&tload
      if tc_at > vh
        let tc_high = 1
      end
    end
    if tc_high = 0
      let setup_lost = setup_lost + 1
    else
      let pin = 0
      while pin < 7
        if new[pin] <> old[pin]
          let pin_move = -1
          if pin = 0
            meas tran pin_move when v(p0)=$&vh cross=1 td=$&t_old
          end
          if pin = 1
            meas tran pin_move when v(p1)=$&vh cross=1 td=$&t_old
          end
          if pin = 2
            meas tran pin_move when v(p2)=$&vh cross=1 td=$&t_old
          end
          if pin = 3
            meas tran pin_move when v(p3)=$&vh cross=1 td=$&t_old
          end
          if pin = 4
            meas tran pin_move when v(s0)=$&vh cross=1 td=$&t_old
          end
          if pin = 5
            meas tran pin_move when v(j0)=$&vh cross=1 td=$&t_old
          end
          if pin = 6
            meas tran pin_move when v(j1)=$&vh cross=1 td=$&t_old
          end
          if (pin_move > t_old) & (pin_move < tr)
            let setup_seen = setup_seen + 1
            if tload - pin_move < setup_min
              let setup_min = tload - pin_move
            end
          else
            let setup_lost = setup_lost + 1
          end
        end
        let pin = pin + 1
      end
    end
  end
  let old = new
  let t_old = tr
  let e = f
end

* runt and double edges at pre23's input over the counted periods
* Crossings of one signal alternate, so each rise is followed by a fall and the next rise.
let bad_edges = -1
if (wb > wa) & (ftank > 0)
  let tcycle = 2/ftank
  let bad_edges = 0
  let fb_rise = -1
  meas tran fb_rise when dfb=0 rise=1 td=$&wa
  let r = -1
  if fb_rise > wa
    let r = fb_rise
  end
  while (r > 0) & (r < wb)
    let fb_fall = -1
    meas tran fb_fall when dfb=0 fall=1 td=$&r
    let fb_next = -1
    if fb_fall > r
      meas tran fb_next when dfb=0 rise=1 td=$&fb_fall
    end
    if (fb_fall <= r) | (fb_next <= fb_fall)
      let bad_edges = -1
      break
    end
    let high = fb_fall - r
    let low = fb_next - fb_fall
    let period = fb_next - r
    if (high < 0.4*tcycle) | (low < 0.4*tcycle)
      let bad_edges = bad_edges + 1
    else
      if (abs(period - tcycle) > 0.1*tcycle) & (abs(period - 1.25*tcycle) > 0.1*tcycle)
        let bad_edges = bad_edges + 1
      end
    end
    let r = fb_next
  end
end

* power of the new blocks over the counted periods
let pw_sel = -1
let pw_seq = -1
if wb > wa
  meas tran isel avg i(vddsel) from=$&wa to=$&wb
  meas tran iseq avg i(vddseq) from=$&wa to=$&wb
  let pw_sel = -isel*v(vdd)[0]*1e3
  let pw_seq = -iseq*v(vdd)[0]*1e3
end

* figures, each printed only when it could be measured
let ftank_ghz = ftank/1e9
echo "f_tank_ghz = $&ftank_ghz"
echo "divfrac_periods_m15 = $&periods_a"
echo "divfrac_periods_m13 = $&periods_b"
let periods_word = periods_a
if word_m0 < 14
  let periods_word = periods_b
end
if (ftank > 0) & (periods_word >= 24)
  echo "divfrac_count_err = $&count_err"
end
if bad_edges >= 0
  echo "divfrac_bad_edges = $&bad_edges"
end
if (setup_seen > 0) & (setup_lost = 0)
  let setup_ps = setup_min*1e12
  echo "divfrac_setup_ps = $&setup_ps"
end
echo "p_phsel_mw = $&pw_sel"
echo "p_stepseq_mw = $&pw_seq"
.endc
.end
