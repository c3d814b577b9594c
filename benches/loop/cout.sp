* pump's own capacitance at vcp, idle at the preset level
* Parameters set by tsuqa.loop: code0..code4 vlevel

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vi0 icp0 0 {vdd*code0}
vi1 icp1 0 {vdd*code1}
vi2 icp2 0 {vdd*code2}
vi3 icp3 0 {vdd*code3}
vi4 icp4 0 {vdd*code4}
vfrc frc 0 0
vfs0 fsel0 0 0
vfs1 fsel1 0 0

* PFD outputs idle
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

Xbias vdd vss pd ib_cp ib_vco ib_qdiv ib_buf1 ib_buf2 ib_fb ib_dum vr_lo vr_mid vr_hi bias
Xcp vdd vss up upb dn dnb ib_cp icp0 icp1 icp2 icp3 icp4 frc fsel0 fsel1 vr_lo vr_mid vr_hi vcp frcs frcsb cp

* the other bias outputs into diode loads like their blocks'
Xd1 ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=0.5u
Xd2 ib_qdiv ib_qdiv vss vss sg13_lv_nmos w=2u l=0.5u
Xd3 ib_buf1 ib_buf1 vss vss sg13_lv_nmos w=2u l=0.5u
Xd4 ib_buf2 ib_buf2 vss vss sg13_lv_nmos w=2u l=0.5u
Xd5 ib_fb ib_fb vss vss sg13_lv_nmos w=2u l=0.5u
Xd6 ib_dum ib_dum vss vss sg13_lv_nmos w=2u l=0.5u

* vcp driven alone, the filter left off
vdrive vcp 0 dc {vlevel} ac 1

* The replica buffer bootstraps its input gates only below its own bandwidth, so the
* capacitance rises with frequency. It is read at 100 MHz, between the R1 C2 pole and
* the reference rate.
.control
op
ac lin 1 100meg 100meg
let cout = -imag(i(vdrive))/(2*pi*100e6)
echo "cout_f = $&cout"
.endc
