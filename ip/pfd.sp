* tsuqa tri-state phase-frequency detector
.subckt pfd vdd vss refb div up upb dn dnb
* Up drives the 20u PMOS switch, dn the 12u NMOS. The NMOS switch's threshold sits near
* the top of dn's swing when vcp is high, so dn is driven twice as hard as before to
* cut the error's slope over vctrl. The PMOS switch turns on late in upb's fall and off
* early in its rise, so upb's pull-up is made weak (pu) and holds the switch on longer.
Xsu vdd vss refb rst su up_state up upb pfd_half wd=4 pu=0.4375
Xsd vdd vss div rst sd down_state dn dnb pfd_half wd=2

* reset and
* The pulse is set mostly by rppd against the sense inverter's own gate capacitance. The
* kit thickens the gate oxide at ss and thins it at ff, so that C moves against rppd and
* the RC spreads far less than a gate delay. A cap_cmim there would add its own +-10 %.
Xmn1 nr up_state x1 vss sg13_lv_nmos w=10u l=0.13u ng=10 ; 2 x stack, small against Xr1
Xmn2 x1 down_state vss vss sg13_lv_nmos w=10u l=0.13u ng=10 ; 2 x stack, small against Xr1
Xmp1 nr up_state vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; release edge only
Xmp2 nr down_state vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; release edge only
Xr1 nr nd vss rppd w=0.5u l=2.9u ; 5.8 squares, sets the pulse width
Xmn3 rst nd vss vss sg13_lv_nmos w=8u l=0.13u ng=8 ; trips below mid-rail, and its gate is part of the C
Xmp3 rst nd vdd vdd sg13_lv_pmos w=24u l=0.13u ng=24 ; most of the C, drives four reset gates and two x pull-downs
Xw1 rst vss cparasitic c=3f
Xw2 nd vss cparasitic c=1f
.ends pfd

.subckt pfd_half vdd vss in rst x state out outb wd=1 pu=1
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
Xmn7 x b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; drives drivers and keeper
Xmp7 x b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ; 2:1
Xmn8 b x vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; weak keeper, b floats while clk is low
Xmp8 b x vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; weak keeper, b floats while clk is low
Xmn13 x rst vss vss sg13_lv_nmos w=8u l=0.13u ng=8 ; ends the pulse at x, outdrives Xmp7 until b rises

* copy of the state for the reset and
Xmn14 state b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; copy of x for the reset and, keeps its load off x
Xmp14 state b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ; 2:1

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
