* tsuqa tri-state phase-frequency detector
.subckt pfd vdd vss refb div up upb dn dnb
Xsu vdd vss refb rst bu up upb pfd_half wn=4 wp=2
Xsd vdd vss div rst bd dn dnb pfd_half wn=1 wp=4

* reset nor of the two b nodes
* The reset is taken from b, a stage ahead of the state, so that the loop has three
* stages. The stack's width sets the state pulse, 136 ps at typical.
Xmp1 nr bu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; stack of two, sets the overlap
Xmp2 rst bd nr vdd sg13_lv_pmos w=2u l=0.13u ng=2
Xmn1 rst bu vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; release edge only
Xmn2 rst bd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; release edge only
Xw1 rst vss cparasitic c=3f
.ends pfd

.subckt pfd_half vdd vss in rst b out outb wn=1 wp=2
* input stage
Xmn1 i1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same on refb and div, 3 fF input
Xmp1 i1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; 2:1 for equal edges
Xmn2 ck i1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; fanout 2
Xmp2 ck i1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; 2:1 for equal edges

* flip-flop, d tied high
Xmp3 a1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; precharge, not timing critical
Xmp4 a ck a1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; precharge, not timing critical
Xmn4 a rst vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; reset to a 20 ps
Xmp5 b a vdd vdd sg13_lv_pmos w=5u l=0.13u ng=5 ; ends the pulse, also drives the reset nor
Xmn5 b ck b1 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; clk to b 30 ps
Xmn6 b1 a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; clk to b 30 ps

* state and keeper
Xmn7 x b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; drives the drivers and keeper
Xmp7 x b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ; 2:1
Xmn8 b x vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; weak keeper, b floats while clk is low
Xmp8 b x vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; weak keeper, b floats while clk is low

* aligned true and complement drivers
* Up's drivers pull down harder than they pull up and dn's the other way round, so each
* pair of steering switches is briefly both on at a change. Their common source then
* barely moves, and its recovery no longer adds charge of one sign to vcp.
Xmn9 y x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matches the pass gate below
Xmp9 y x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; 2:1
Xmn10 out y vss vss sg13_lv_nmos w={wn*1e-6} l=0.13u ng={wn}
Xmp10 out y vdd vdd sg13_lv_pmos w={wp*1e-6} l=0.13u ng={wp}
Xmn11 z vdd x vss sg13_lv_nmos w=2u l=0.13u ng=2 ; pass gate as delay twin of y
Xmp11 z vss x vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; pass gate as delay twin of y
Xmn12 outb z vss vss sg13_lv_nmos w={wn*1e-6} l=0.13u ng={wn}
Xmp12 outb z vdd vdd sg13_lv_pmos w={wp*1e-6} l=0.13u ng={wp}
Xw1 out vss cparasitic c=2f
Xw2 outb vss cparasitic c=2f
.ends pfd_half
