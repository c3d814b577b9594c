* pump current at the preset code, vcp held at vr_mid
* Parameters set by tsuqa.loop: code0..code4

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

* PFD outputs held static through a gate-like source impedance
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

* vcp held at vr_mid; current into the holding source is positive while up is on
bhold vmid 0 v=v(vr_mid)
vhold vcp vmid 0

.csparam vddc={vdd}

.control
op
alter vup dc = $&vddc
alter vupb dc = 0
op
let i_up = i(vhold)
echo "icp_up_a = $&i_up"
alter vup dc = 0
alter vupb dc = $&vddc
alter vdn dc = $&vddc
alter vdnb dc = 0
op
let i_dn = -i(vhold)
echo "icp_dn_a = $&i_dn"
.endc
