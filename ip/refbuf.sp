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
Xmp3 ck n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 2:1

* The divider is a static master-slave toggle. clk has to keep running while pd = 1, and
* with ref stopped at either level a dynamic stage would float and conduct through the
* clock driver, so every node is held by a clocked feedback inverter instead.
Xmn11 ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min, four gates of load
Xmp11 ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 2:1

* master, m = not sb while ck is low
Xmp12 u1 sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; min stack, 114 MHz toggle
Xmp13 m ck u1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; min stack
Xmn13 m ckb v1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min stack
Xmn12 v1 sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min stack

* master hold while ck is high
Xmp14 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 2:1
Xmn14 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min
Xmp15 u2 mb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; min stack, no fight, it is clocked
Xmp16 m ckb u2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; min stack
Xmn16 m ck v2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min stack
Xmn15 v2 mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min stack

* slave, s = not m while ck is high
Xmp17 u3 m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; min stack
Xmp18 s ckb u3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; min stack
Xmn18 s ck v3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min stack
Xmn17 v3 m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min stack

* slave hold while ck is low, sb fed back to the master
Xmp19 sb s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the clk driver's 6 um of gate
Xmn19 sb s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 2:1
Xmp20 u4 sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; min stack, no fight, it is clocked
Xmp21 s ck u4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; min stack
Xmn21 s ckb v4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min stack
Xmn20 v4 sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min stack

* clock driver
Xmn10 clk sb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 20 fF of logic input
Xmp10 clk sb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ; 2:1
Xw3 clk vss cparasitic c=4f
.ends refbuf
