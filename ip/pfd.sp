* tsuqa tri-state phase-frequency detector
.subckt pfd vdd vss refb div up upb dn dnb
* Up drives the 20u PMOS switch, dn the 12u NMOS. The NMOS switch's threshold sits near
* the top of dn's swing when vcp is high, so dn is driven twice as hard as before to
* cut the error's slope over vctrl. The PMOS switch turns on late in upb's fall and off
* early in its rise, so upb's pull-up is made weak (pu) and holds the switch on longer.
Xsu vdd vss refb rst su up upb pfd_half wd=4 pu=0.4375
Xsd vdd vss div rst sd dn dnb pfd_half wd=2

* reset and
* The reset path is sized for the shortest pulse, because the pulse sets the time over
* which up and dn mismatch acts. A gate delay spreads from 0.74 to 1.39 of typical over
* the corners, so no sizing holds 100 to 150 ps at all three.
Xmn1 nr su x1 vss sg13_lv_nmos w=4u l=0.13u ng=4 ; 2 x stack, fast fall of nr
Xmn2 x1 sd vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ; 2 x stack, fast fall of nr
Xmp1 nr su vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; release edge only
Xmp2 nr sd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; release edge only
Xmn3 rst nr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; release edge only
Xmp3 rst nr vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8 ; drives four reset gates and Xmn4
Xw1 rst vss cparasitic c=3f
.ends pfd

.subckt pfd_half vdd vss in rst x out outb wd=1 pu=1
* input stage
Xmn1 i1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same on refb and div, 3 fF input
Xmp1 i1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; 2:1 for equal edges
Xmn2 ck i1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; fanout 2
Xmp2 ck i1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; 2:1 for equal edges

* flip-flop, d tied high
Xmp3 a1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; precharge, not timing critical
Xmp4 a ck a1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; precharge, not timing critical
Xmn4 a rst vss vss sg13_lv_nmos w=3u l=0.13u ng=3 ; reset to a, 1.5 x for Xmp5
Xmp5 b a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6 ; ends the pulse, 2 x against the keeper and x
Xmn5 b ck b1 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; clk to b 30 ps
Xmn6 b1 a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; clk to b 30 ps

* state and keeper
Xmn7 x b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; drives and, drivers, keeper
Xmp7 x b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ; 2:1
Xmn8 b x vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; weak keeper, b floats while clk is low
Xmp8 b x vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; weak keeper, b floats while clk is low

* aligned true and complement drivers
Xmn9 y x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matches the pass gate below
Xmp9 y x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; 2:1
Xmn10 out y vss vss sg13_lv_nmos w={wd*1e-6} l=0.13u ng={wd} ; wd per half, set above
Xmp10 out y vdd vdd sg13_lv_pmos w={wd*2e-6} l=0.13u ng={2*wd}
Xmn11 z vdd x vss sg13_lv_nmos w=2u l=0.13u ng=2 ; pass gate as delay twin of y
Xmp11 z vss x vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; pass gate as delay twin of y
Xmn12 outb z vss vss sg13_lv_nmos w={wd*1e-6} l=0.13u ng={wd}
Xmp12 outb z vdd vdd sg13_lv_pmos w={wd*pu*2e-6} l=0.13u ng={ceil(2*wd*pu)} ; pu sets the late rise
Xw1 out vss cparasitic c=2f
Xw2 outb vss cparasitic c=2f
.ends pfd_half
