* tsuqa tri-state phase-frequency detector
.subckt pfd vdd vss refb div up upb dn dnb
Xsu vdd vss refb rst su up upb pfd_half wd=2
Xsd vdd vss div rst sd dn dnb pfd_half

* reset and
Xmn1 nr su x1 vss sg13_lv_nmos w=4u l=0.13u ng=4 ; 2 x stack, reset path
Xmn2 x1 sd vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ; 2 x stack, reset path
Xmp1 nr su vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; release edge only
Xmp2 nr sd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; release edge only
Xmn3 rst nr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; release edge only
Xmp3 rst nr vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8 ; drives four reset gates
Xw1 rst vss cparasitic c=3f
.ends pfd

.subckt pfd_half vdd vss in rst x out outb wd=1
* input stage
Xmn1 i1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same on refb and div, 3 fF input
Xmp1 i1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; 2:1 for equal edges
Xmn2 ck i1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; fanout 2
Xmp2 ck i1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; 2:1 for equal edges

* flip-flop, d tied high
Xmp3 a1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; precharge, not timing critical
Xmp4 a ck a1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; precharge, not timing critical
Xmn4 a rst vss vss sg13_lv_nmos w=3u l=0.13u ng=3 ; reset to a
Xmp5 b a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6 ; ends the pulse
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
Xmn10 out y vss vss sg13_lv_nmos w={wd*1e-6} l=0.13u ng={wd} ; x2 on up, whose pump switches are twice dn's
Xmp10 out y vdd vdd sg13_lv_pmos w={wd*2e-6} l=0.13u ng={2*wd}
Xmn11 z vdd x vss sg13_lv_nmos w=2u l=0.13u ng=2 ; pass gate as delay twin of y
Xmp11 z vss x vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; pass gate as delay twin of y
Xmn12 outb z vss vss sg13_lv_nmos w={wd*1e-6} l=0.13u ng={wd}
Xmp12 outb z vdd vdd sg13_lv_pmos w={wd*2e-6} l=0.13u ng={2*wd}
Xw1 out vss cparasitic c=2f
Xw2 outb vss cparasitic c=2f
.ends pfd_half
