* tsuqa window comparator on vcp
.subckt vwin vdd vss vcp vr_lo vr_hi lo hi pd

* self bias
Xr1 nbt nb vss rppd w=0.5u l=150u ; 78 kohm, 9.4 uA at typical
Xmn1 nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1 ; long for mirror accuracy
Xmn2 pb nb vss vss sg13_lv_nmos w=1u l=2u ng=1 ; 1:2, 4.7 uA
Xmp2 pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ; long for mirror accuracy

* power-down
* nb at 0 V and pb at vdd stop every branch. ho and lo_n are pulled up, so hi and lo
* both rest low.
Xpdi1 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum inverter
Xpdi2 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum inverter
Xs1 nbt pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; nb 0.2 to 0.5 mV lower for its drop
Xs2 nb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum
Xs3 pb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum
Xs4 ho pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum
Xs5 lo_n pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum

* high side, nmos pair
Xmn3 sh nb vss vss sg13_lv_nmos w=1u l=2u ng=1 ; 4.7 uA tail
Xmn4 h1 vcp sh vss sg13_lv_nmos w=1u l=0.5u ng=1 ; 1.5 fF on vcp
Xmn5 h2 vr_hi sh vss sg13_lv_nmos w=1u l=0.5u ng=1 ; matches Xmn4
Xmp6 h1 h1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; load
Xmp7 h2 h2 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; load
Xmp8 h1 h2 vdd vdd sg13_lv_pmos w=2.6u l=0.5u ng=1 ; 1.3 x load, 16 mV hysteresis
Xmp9 h2 h1 vdd vdd sg13_lv_pmos w=2.6u l=0.5u ng=1 ; 1.3 x load, 16 mV hysteresis
Xmp10 hx h1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; mirrors the vcp side
Xmn10 hx hx vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; turns it round
Xmp11 ho h2 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; mirrors the reference side
Xmn11 ho hx vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; trips at equal currents
Xmp21 hi ho vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; output
Xmn21 hi ho vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output

* low side, pmos pair
Xmp12 sl pb vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ; 4.7 uA tail
Xmp13 l1 vcp sl vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; 3 fF on vcp
Xmp14 l2 vr_lo sl vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; matches Xmp13
Xmn15 l1 l1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; load
Xmn16 l2 l2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; load
Xmn17 l1 l2 vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ; 1.25 x load, 16 mV hysteresis
Xmn18 l2 l1 vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ; 1.25 x load, 16 mV hysteresis
Xmn19 lo_n l1 vss vss sg13_lv_nmos w=2u l=0.5u ng=2 ; 2 x load, trips at half the tail
Xmp19 lo_n pb vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ; 4.7 uA
Xmp20 lo lo_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; output
Xmn20 lo lo_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output
.ends vwin
