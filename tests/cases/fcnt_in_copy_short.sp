* fcnt input stage copy with the second synchroniser left out
.subckt fcnt_in_dff vdd vss ck d y
Xm1 a d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xm2 w ck a vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xm3 w d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xm4 x ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xm5 x w b vss sg13_lv_nmos w=1u l=0.13u ng=1
Xm6 b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xm7 y x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xm8 y x c vss sg13_lv_nmos w=1u l=0.13u ng=1
Xm9 c ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends fcnt_in_dff

.subckt fcnt_in_dffc vdd vss ck d clr y
Xm1 a d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xm2 e clr a vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xm3 w ck e vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xm4 w d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xm5 w clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xm6 x ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xm7 x w b vss sg13_lv_nmos w=1u l=0.13u ng=1
Xm8 b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xm9 y x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xm10 y x c vss sg13_lv_nmos w=1u l=0.13u ng=1
Xm11 c ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xm12 x y vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
.ends fcnt_in_dffc

.subckt fcnt_in vdd vss ck gate clr
Xs1 vdd vss ck gate gb fcnt_in_dff
Xi1p ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xi1n ckb ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xg1p gck ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xg2p gck en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xg1n gck ckb m vss sg13_lv_nmos w=2u l=0.13u ng=1
Xg2n m en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xwck ck vss cparasitic c=3f
Xwgck gck vss cparasitic c=2f
.ends fcnt_in
