* oscillator on the bias block's currents, loaded like the core: qdiv, four buffers, spine
* model.bench sets bit0..bit3 and ipush and adds vctrl's source, the loads on the feedback
* and dummy buffers and the tank's kicks.

vsup vdd 0 {vdd}
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}
vb2 b2 0 {vdd*bit2}
vb3 b3 0 {vdd*bit3}

* bias block, the pump's input diode on ib_cp
vpd pd 0 0
Xbias vdd 0 pd ib_cp ib_vco_b ib_qdiv ib_buf1 ib_buf2 ib_fb ib_dum vr_lo vr_mid vr_hi bias
Xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* tail reference meter and the pushing run's extra current
vmi ib_vco_b ib_vco 0
ipush vdd ib_vco {ipush}

* oscillator, supplied apart to read its current
vmv vdd vddv 0
Xvco vddv 0 vctrl ib_vco b0 b1 b2 b3 tkp tkn pd vco
vcoil tkp tkc 0
Xcoil tkc tkn 0 coil
Xqdiv vdd 0 tkp tkn ib_qdiv ip in qp qn pd qdiv
Xbufi vdd 0 ip in ib_buf1 sip sin cmlbuf
Xbufq vdd 0 qp qn ib_buf2 sqp sqn cmlbuf
Xbuffb vdd 0 ip in ib_fb fbp fbn cmlbuf
Xbufdum vdd 0 qp qn ib_dum dmp dmn cmlbuf
Xs1 sip far_ip 0 spine
Xs2 sin far_in 0 spine
Xs3 sqp far_qp 0 spine
Xs4 sqn far_qn 0 spine

.options method=trap
