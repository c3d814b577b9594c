* tsuqa reference buffer and divide-by-2 logic clock
.subckt refbuf vdd vss ref refb clk

* input stage
Xmn1 n1 ref vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 9 fF on the 50 ohm source, 0.5 ps
Xmp1 n1 ref vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ; 2:1
Xmn2 refb n1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; drives the pfd input stage, ref to refb 54 ps
Xmp2 refb n1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ; 2:1
Xw1 n1 vss cparasitic c=2f
Xw2 refb vss cparasitic c=4f

* clock tap for the divider
Xmn3 ck n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; keeps the divider off refb
Xmp3 ck n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; 2:1

* TSPC toggle, qb fed back to d
Xmp4 t1 qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; min stack, 200 MHz is slow for TSPC
Xmp5 s1 ck t1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; min stack
Xmn5 s1 qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min
Xmp6 s2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; precharge
Xmn6 s2 s1 t2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 2 x min stack
Xmn7 t2 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 2 x min stack
Xmp8 qb s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; min
Xmn8 qb ck t3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 2 x min stack
Xmn9 t3 s2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 2 x min stack

* clock driver
Xmn10 clk qb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 20 fF of logic input
Xmp10 clk qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ; 2:1
Xw3 clk vss cparasitic c=4f
.ends refbuf
