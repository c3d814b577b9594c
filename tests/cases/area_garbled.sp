* area test: a transistor line with its length missing
.subckt area_garbled a b vss
Xm a b vss vss sg13_lv_nmos w=10u l= ng=5
.ends area_garbled
