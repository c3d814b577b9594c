* area test: one five-finger transistor and one capacitor
.subckt area_pair a b vss
Xm a b vss vss sg13_lv_nmos w=10u l=0.5u ng=5 ; 10 um in all, not a finger
Xc a vss cap_cmim w=20u l=20u
Xw a vss cparasitic c=5f
.ends area_pair

* two pairs and a resistor whose length is a parameter
.subckt area_top a b vss len=4u
X1 a b vss area_pair
X2 b a vss area_pair
Xr a b vss rppd w=0.5u l={len*2}
.ends area_top
