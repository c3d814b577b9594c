* cp: cascode current-steering charge pump with replica buffer, 5-bit code and buffered force
.subckt cp vdd vss up upb dn dnb ib icp0 icp1 icp2 icp3 icp4 frc fsel0 fsel1 vr_lo vr_mid vr_hi vcp
+ frcs frcsb

* reference diode, 24 uA in
Xmd ib ib vss vss sg13_lv_nmos w=10.4u l=0.5u ng=4 ; 1.73 units, makes up for its larger Vds

* cascode gate bias
* vcasn takes its current from ib through a mirror of its own. Fed from pb, it formed a
* loop with the PMOS reference that rested at zero current after power-up.
Xmcn3 pcn ib vss vss sg13_lv_nmos w=4.6u l=0.5u ng=2 ; 0.77 unit, as it sits at 0.6 V more Vds than the bank
Xmcn4 pcn pcn vdd vdd sg13_lv_pmos w=16u l=0.3u ng=4 ; one PMOS unit
Xmcn1 vcasn pcn vdd vdd sg13_lv_pmos w=16u l=0.3u ng=4
Xmcn2 vcasn vcasn rcn vss sg13_lv_nmos w=3.75u l=0.2u ng=1 ; cascode density at full code
Xrcn1 rcn rcn1 vss rppd w=1u l=6.7u ; 6 units, 0.15 V of source headroom
Xrcn2 rcn1 rcn2 vss rppd w=1u l=6.7u
Xrcn3 rcn2 rcn3 vss rppd w=1u l=6.7u
Xrcn4 rcn3 rcn4 vss rppd w=1u l=6.7u
Xrcn5 rcn4 rcn5 vss rppd w=1u l=6.7u
Xrcn6 rcn5 vss vss rppd w=1u l=6.7u
Xmcp1 vcasp ib vss vss sg13_lv_nmos w=6u l=0.5u ng=2 ; one NMOS unit, 12 uA
Xmcp2 vcasp vcasp rcp vdd sg13_lv_pmos w=7.5u l=0.13u ng=2 ; cascode density at full code, 5 units above
Xrcp1 vdd rcp1 vss rppd w=1u l=6.7u
Xrcp2 rcp1 rcp2 vss rppd w=1u l=6.7u
Xrcp3 rcp2 rcp3 vss rppd w=1u l=6.7u
Xrcp4 rcp3 rcp4 vss rppd w=1u l=6.7u
Xrcp5 rcp4 rcp vss rppd w=1u l=6.7u

* PMOS reference, cascoded like the output so that up matches dn
* Up over dn is Xmpr1 against the NMOS bank times the PMOS bank against Xmpr4, so these
* two are 12 stacked units each, 144 uA: 0.59 % and 0.26 % sigma at gm/ID 18 with the
* kit's A_VT (3.9 mV um NMOS, 2.2 PMOS). Xmd is common to up and dn.
Xmpr1 pry ib prm vss sg13_lv_nmos w=144u l=0.5u ng=48 ; 12 stacked NMOS units, 144 um2
Xmpr5 prm ib vss vss sg13_lv_nmos w=144u l=0.5u ng=48
Xmpr2 pb vcasn pry vss sg13_lv_nmos w=45u l=0.2u ng=12 ; cascode density at full code
Xmpr3 pb vcasp ppy vdd sg13_lv_pmos w=90u l=0.13u ng=24 ; cascode density at full code
Xmpr4 ppy pb ppm vdd sg13_lv_pmos w=384u l=0.3u ng=96 ; 12 stacked PMOS units, 230 um2
Xmpr6 ppm pb vdd vdd sg13_lv_pmos w=384u l=0.3u ng=96

* force drivers
Xfi frc frcb vdd vss cp_inv
Xfd1 frcb frcs vdd vss cp_inv4
Xfd2 frcs frcsb vdd vss cp_inv4

* gate lines, biased at all times
Xcnb ib vss cap_cmim w=15u l=15u ; holds the gate lines against drain kickback
Xcpb pb vdd cap_cmim w=15u l=15u

* code switches
Xb0 icp0 ib pb nb0 pb0 vdd vss cp_bit
Xb1 icp1 ib pb nb1 pb1 vdd vss cp_bit
Xb2 icp2 ib pb nb2 pb2 vdd vss cp_bit
Xb3 icp3 ib pb nb3 pb3 vdd vss cp_bit
Xb4 icp4 ib pb nb4 pb4 vdd vss cp_bit

* NMOS sources, unit w=6u l=0.5u for 12 uA at gm/ID 18
* Each unit is two in series of twice the width, four times the area at the same
* current, so the 12 units of the lowest trimmed code match within 0.59 % sigma. Series
* devices of the diode's own length keep the mirror ratio, where one longer device
* doubled it through the kit's short-channel threshold.
Xns nsd ib nsm vss sg13_lv_nmos w=12u l=0.5u ng=4
Xn0 nsd nb0 nsm vss sg13_lv_nmos w=12u l=0.5u ng=4
Xn1 nsd nb1 nsm vss sg13_lv_nmos w=24u l=0.5u ng=8
Xn2 nsd nb2 nsm vss sg13_lv_nmos w=48u l=0.5u ng=16
Xn3 nsd nb3 nsm vss sg13_lv_nmos w=96u l=0.5u ng=32
Xn4 nsd nb4 nsm vss sg13_lv_nmos w=192u l=0.5u ng=64
Xnsl nsm ib vss vss sg13_lv_nmos w=12u l=0.5u ng=4
Xn0l nsm nb0 vss vss sg13_lv_nmos w=12u l=0.5u ng=4
Xn1l nsm nb1 vss vss sg13_lv_nmos w=24u l=0.5u ng=8
Xn2l nsm nb2 vss vss sg13_lv_nmos w=48u l=0.5u ng=16
Xn3l nsm nb3 vss vss sg13_lv_nmos w=96u l=0.5u ng=32
Xn4l nsm nb4 vss vss sg13_lv_nmos w=192u l=0.5u ng=64
Xnc ncc vcasn nsd vss sg13_lv_nmos w=120u l=0.2u ng=20 ; gm/ID 18 at 384 uA

* PMOS sources, unit w=16u l=0.3u for 12 uA at gm/ID 18
* stacked like the NMOS units, 0.26 % sigma at code 11
Xps psd pb psm vdd sg13_lv_pmos w=32u l=0.3u ng=8
Xp0 psd pb0 psm vdd sg13_lv_pmos w=32u l=0.3u ng=8
Xp1 psd pb1 psm vdd sg13_lv_pmos w=64u l=0.3u ng=16
Xp2 psd pb2 psm vdd sg13_lv_pmos w=128u l=0.3u ng=32
Xp3 psd pb3 psm vdd sg13_lv_pmos w=256u l=0.3u ng=64
Xp4 psd pb4 psm vdd sg13_lv_pmos w=512u l=0.3u ng=128
Xpsh psm pb vdd vdd sg13_lv_pmos w=32u l=0.3u ng=8
Xp0h psm pb0 vdd vdd sg13_lv_pmos w=32u l=0.3u ng=8
Xp1h psm pb1 vdd vdd sg13_lv_pmos w=64u l=0.3u ng=16
Xp2h psm pb2 vdd vdd sg13_lv_pmos w=128u l=0.3u ng=32
Xp3h psm pb3 vdd vdd sg13_lv_pmos w=256u l=0.3u ng=64
Xp4h psm pb4 vdd vdd sg13_lv_pmos w=512u l=0.3u ng=128
Xpc pcc vcasp psd vdd sg13_lv_pmos w=240u l=0.13u ng=40 ; gm/ID 18 at 384 uA

* force steering
* While forced, the sources keep running and their current goes to the replica, so
* nothing is left to recharge at the release.
Xnf ncc frcsb ncd vss sg13_lv_nmos w=20u l=0.13u ng=4 ; 15 mV at 384 uA
Xnv vrep frcs ncc vss sg13_lv_nmos w=10u l=0.13u ng=2
Xpf pcc frcs pcd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; 15 mV at 384 uA
Xpv vrep frcsb pcc vdd sg13_lv_pmos w=20u l=0.13u ng=4

* steering switches
Xsn1 vcp dn ncd vss sg13_lv_nmos w=12u l=0.13u ng=6 ; 35 mV at 384 uA, sized with the PFD drivers
Xsn2 vrep dnb ncd vss sg13_lv_nmos w=12u l=0.13u ng=6
Xsp1 vcp upb pcd vdd sg13_lv_pmos w=20u l=0.13u ng=8
Xsp2 vrep up pcd vdd sg13_lv_pmos w=20u l=0.13u ng=8

* replica buffer, vrep follows vcp
Xbuf vcp vrep ib pb vcasn vcasp vdd vss cp_buf
Xcrep vrep vss cap_cmim w=36u l=36u ; 2 pF, dominant pole of the buffer

* force select: 00 mid, 01 lo, 1x hi
Xs0i fsel0 f0b vdd vss cp_inv
Xs1i fsel1 f1b vdd vss cp_inv
Xshn frc fsel1 shb vdd vss cp_nand2
Xshi shb sh vdd vss cp_inv
Xsln frc f1b fsel0 slb vdd vss cp_nand3
Xsli slb sl vdd vss cp_inv
Xsmn frc f1b f0b smb vdd vss cp_nand3
Xsmi smb sm vdd vss cp_inv
Xtgh vr_hi vfs sh shb vdd vss cp_tg
Xtgl vr_lo vfs sl slb vdd vss cp_tg
Xtgm vr_mid vfs sm smb vdd vss cp_tg

* force buffer
* The ladder taps see only the selector and the buffer's input gates, so they carry
* no load current. The buffer's gate lines are biased only while forced.
Xfe frcs ib pb fnb fpb vdd vss cp_bit
Xfc g1 frcsb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds the output device off while released
Xfbuf vfs vcp g1 fnb fpb vcasn vcasp frcs frcsb vdd vss cp_fbuf

* wiring
Xw1 vcp vss cparasitic c=20f
Xw2 vrep vss cparasitic c=10f
Xw3 ncd vss cparasitic c=5f
Xw4 pcd vss cparasitic c=5f
Xw9 ncc vss cparasitic c=5f
Xw10 pcc vss cparasitic c=5f
Xw11 vfs vss cparasitic c=5f
Xw5 up vss cparasitic c=3f
Xw6 upb vss cparasitic c=3f
Xw7 dn vss cparasitic c=3f
Xw8 dnb vss cparasitic c=3f
.ends cp

* bit cell: gate lines follow the bias lines when the bit is set, else held off
.subckt cp_bit bit nbl pbl nbk pbk vdd vss
Xi bit bitb vdd vss cp_inv
Xn1 nbl bit nbk vss sg13_lv_nmos w=1u l=0.13u ng=1
Xn2 nbk bitb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xp1 pbl bitb pbk vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xp2 pbk bit vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends cp_bit

* rail-to-rail folded-cascode follower, complementary input pairs
.subckt cp_buf inp out ib pb vcasn vcasp vdd vss
Xta tn ib vss vss sg13_lv_nmos w=18u l=0.5u ng=6 ; 36 uA tail
Xa1 fa inp tn vss sg13_lv_nmos w=30u l=0.5u ng=6 ; gm/ID 24, low offset
Xa2 fb out tn vss sg13_lv_nmos w=30u l=0.5u ng=6
Xtb tp pb vdd vdd sg13_lv_pmos w=48u l=0.3u ng=12 ; 36 uA tail
Xb1 ga inp tp vdd sg13_lv_pmos w=60u l=0.5u ng=12 ; gm/ID 20
Xb2 gb out tp vdd sg13_lv_pmos w=60u l=0.5u ng=12
Xpa fa pb vdd vdd sg13_lv_pmos w=60u l=0.3u ng=15 ; 45 uA top sources
Xpb fb pb vdd vdd sg13_lv_pmos w=60u l=0.3u ng=15
Xqa oa vcasp fa vdd sg13_lv_pmos w=28u l=0.13u ng=7
Xqb out vcasp fb vdd sg13_lv_pmos w=28u l=0.13u ng=7
Xra oa vcasn ga vss sg13_lv_nmos w=14u l=0.2u ng=4
Xrb out vcasn gb vss sg13_lv_nmos w=14u l=0.2u ng=4
Xma ga oa vss vss sg13_lv_nmos w=24u l=0.5u ng=8 ; low-voltage cascode mirror
Xmb gb oa vss vss sg13_lv_nmos w=24u l=0.5u ng=8
.ends cp_buf

* force buffer: rail-to-rail folded cascode into an NMOS common-source output
* The buffer drives vcp and, through the C1 switch, C1 itself (about 58 pF). The PMOS
* source is class A at 405 uA so that a 0.44 V step slews in about 65 ns, and it runs
* only while forced. The output device is nine of the mirror's devices at nine times
* its current, so g1 rests at oa and the systematic offset stays under 0.2 mV.
.subckt cp_fbuf ref out g1 nb pb vcasn vcasp en enb vdd vss
Xta tn nb vss vss sg13_lv_nmos w=18u l=0.5u ng=6 ; 36 uA tail
Xa1 fa out tn vss sg13_lv_nmos w=30u l=0.5u ng=6 ; gm/ID 24, low offset
Xa2 fb ref tn vss sg13_lv_nmos w=30u l=0.5u ng=6
Xtb tp pb vdd vdd sg13_lv_pmos w=48u l=0.3u ng=12 ; 36 uA tail
Xb1 ga out tp vdd sg13_lv_pmos w=60u l=0.5u ng=12 ; gm/ID 20
Xb2 gb ref tp vdd sg13_lv_pmos w=60u l=0.5u ng=12
Xpa fa pb vdd vdd sg13_lv_pmos w=60u l=0.3u ng=15 ; 45 uA top sources
Xpb fb pb vdd vdd sg13_lv_pmos w=60u l=0.3u ng=15
Xqa oa vcasp fa vdd sg13_lv_pmos w=28u l=0.13u ng=7
Xqb g1 vcasp fb vdd sg13_lv_pmos w=28u l=0.13u ng=7
Xra oa vcasn ga vss sg13_lv_nmos w=14u l=0.2u ng=4
Xrb g1 vcasn gb vss sg13_lv_nmos w=14u l=0.2u ng=4
Xma ga oa vss vss sg13_lv_nmos w=24u l=0.5u ng=8 ; low-voltage cascode mirror
Xmb gb oa vss vss sg13_lv_nmos w=24u l=0.5u ng=8

* output stage
Xon nd g1 ns vss sg13_lv_nmos w=216u l=0.5u ng=72 ; 9 x Xma
Xop pd pb ps vdd sg13_lv_pmos w=540u l=0.3u ng=135 ; 9 x Xpa, 405 uA

* output switches
* The devices reach vcp through drain switches of equal size, so that the two switches'
* channel charges mostly cancel at the release. With the switches at the sources alone,
* the class-A current ran into vcp for the 0.2 ns between the two switch edges, and the
* isolated source was then pumped above vdd by the rising gate (2.6 mV on vctrl, force
* bench with a release added, tt).
Xno out en nd vss sg13_lv_nmos w=80u l=0.13u ng=16 ; at most 66 mV, slow on vr_hi
Xpo out enb pd vdd sg13_lv_pmos w=80u l=0.13u ng=16 ; at most 49 mV, slow on vr_mid

* The bypass ties the drains together until both output switches are open, so the
* current into vcp stays the difference of the two devices' currents whichever switch
* opens first. It opens two gate delays after enb rises.
Xh1 enb hold vdd vss cp_inv4
Xh2 hold holdb vdd vss cp_inv4
Xbn pd hold nd vss sg13_lv_nmos w=20u l=0.13u ng=4 ; carries the output current for tens of ps
Xbp pd holdb nd vdd sg13_lv_pmos w=40u l=0.13u ng=8

* While released the drains are pulled apart, pd low and nd high, so both output
* switches sit at a reverse gate-source bias and leak little from vcp. The source
* switches, opened with the bypass, keep the output devices stacked, because alone
* they drew 0.44 uA from the supply at slow while released.
Xpd vss hold pd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; minimum, only holds the node
Xnd vdd holdb nd vss sg13_lv_nmos w=2u l=0.13u ng=1
Xos ns hold vss vss sg13_lv_nmos w=60u l=0.13u ng=12 ; 10 mV at 405 uA
Xps ps holdb vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24 ; 10 mV at 405 uA

* Miller compensation
* Sized for C1 on the output: with the switch's resistance it puts the crossover at
* 15 to 46 MHz with at least 66 degrees of phase margin on every level and corner
* (loop broken at the feedback gates, force bench operating points).
Xrz g1 cz vss rppd w=1u l=4u ; about 1.1 kohm, zero on the Miller path
Xcc cz cm cap_cmim w=40u l=40u ; 2.4 pF

* The Miller capacitor is cut from the output while released, because g1's fall at the
* release would otherwise put about half a pC into vcp.
Xtc cm out en enb vdd vss cp_tg
.ends cp_fbuf

.subckt cp_inv a y vdd vss
Xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static control, minimum
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends cp_inv

.subckt cp_inv4 a y vdd vss
Xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; drives the steering gates
Xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
.ends cp_inv4

.subckt cp_nand2 a b y vdd vss
Xn1 y a n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
Xn2 n1 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends cp_nand2

.subckt cp_nand3 a b c y vdd vss
Xn1 y a n1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xn2 n1 b n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xn3 n2 c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xp3 y c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends cp_nand3

* transmission gate, on while en = 1
.subckt cp_tg a b en enb vdd vss
Xn a en b vss sg13_lv_nmos w=4u l=0.13u ng=2 ; about 1 kohm with the PMOS at mid-rail
Xp a enb b vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends cp_tg
