* tank coil, 1.0 nH differential, pi model
.subckt coil p n vss

* The kit has no inductor model, so the winding is an ideal L, the only one in ip/.
* Its loss is an rsil strip of 4.0 ohm (Q = 10 at 6.4 GHz at typical), which also
* gives the winding a metal-like temperature coefficient.
lwind p mid 1.0n
Xrs mid n vss rsil w=8u l=3.35u

* oxide and substrate under each end
Xcp p subp cparasitic c=25f
Xrp subp vss vss rppd w=2u l=4u
Xcn n subn cparasitic c=25f
Xrn subn vss vss rppd w=2u l=4u
.ends coil
