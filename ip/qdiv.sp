* tsuqa quadrature divide-by-2, two CML latches in a ring
.subckt qdiv vdd vss ckp ckn ib ip in qp qn pd

* tail reference
Xmref ib ib vss vss sg13_lv_nmos w=8u l=0.5u ng=4     $ 50 uA, 6 uA/um like the tails
Xcref ib vss cap_cmim w=10u l=10u                     $ 150 fF, holds ib against tail kickback

* clock coupling from the tank
* The tank sits near vdd/2, which would leave the tails at about 0 V, so the clock gates
* are AC-coupled and biased at 0.83 vdd instead. The divider hangs from a pmos switch, so
* pd = 1 stops its current and rbot pulls the gates to vss. rtop is 0.1 um shorter to take
* the switch's drop, which leaves vck within 1 mV of the ungated divider at every corner.
Xcp ckp gckp cap_cmim w=11u l=11u                     $ 180 fF, 0.67 of the tank swing on the gates
Xcn ckn gckn cap_cmim w=11u l=11u                     $ 180 fF, 0.67 of the tank swing on the gates
Xsw vtop pd vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16  $ off in power-down, 62 ohm and 2.4 mV at 39 uA
Xrtop vtop vck vss rppd w=0.5u l=9.9u                 $ 5.15 k, 0.83 vdd at 39 uA with the switch
Xrbot vck vss vss rppd w=0.5u l=50u                   $ 25.8 k
Xcck vck vss cap_cmim w=10u l=10u                     $ 150 fF bias decoupling
Xrbp vck gckp vss rppd w=0.5u l=40u                   $ 20.6 k, corner 30 MHz with the gate side
Xrbn vck gckn vss rppd w=0.5u l=40u                   $ 20.6 k, corner 30 MHz with the gate side

* master tracks while ckp is high, slave while ckn is high
Xmaster vdd vss gckp gckn qn qp ip in ib qdiv_latch
Xslave vdd vss gckn gckp ip in qp qn ib qdiv_latch
.ends qdiv

.subckt qdiv_latch vdd vss ck ckb dp dn op on ib
Xtail tail ib vss vss sg13_lv_nmos w=240u l=0.5u ng=120   $ 30 x ib, 1.36 mA, Vdsat 0.17 V
Xck1 st ck tail vss sg13_lv_nmos w=24u l=0.13u ng=12       $ switch, Vds 60 mV at 1.4 mA
Xck2 sl ckb tail vss sg13_lv_nmos w=24u l=0.13u ng=12      $ switch, Vds 60 mV at 1.4 mA
Xd1 on dp st vss sg13_lv_nmos w=20u l=0.13u ng=10          $ gm/ID 8.5 at 0.68 mA, gain 2
Xd2 op dn st vss sg13_lv_nmos w=20u l=0.13u ng=10          $ gm/ID 8.5 at 0.68 mA, gain 2
Xl1 on op sl vss sg13_lv_nmos w=16u l=0.13u ng=8           $ 0.8 x data pair, loop gain 1.8
Xl2 op on sl vss sg13_lv_nmos w=16u l=0.13u ng=8           $ 0.8 x data pair, loop gain 1.8
Xrp vdd op vss rsil w=2u l=100u                            $ 355 ohm, 0.48 V swing
Xrn vdd on vss rsil w=2u l=100u                            $ 355 ohm, 0.48 V swing
.ends qdiv_latch
