* three fingers of one device, one of them flipped, a second device and a capacitor
.subckt pair d1 d2 g s vss
X0 d1 g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 s g d1 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 d1 g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 d2 g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X4 d1 vss vss rsil l=50u w=2u
C0 d1 vss 1.5e-16
.ends pair
