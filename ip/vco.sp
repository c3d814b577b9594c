* 6.4 GHz complementary LC oscillator core, varactor and 4-bit bank
.subckt vco vdd vss vctrl ib b0 b1 b2 b3 outp outn

* tail mirror, 1:50 from ib in two steps
* ib is mirrored 4:1 up into a PMOS diode and from there into the tail's own diode at
* 250 uA, so that the tail gate is a low-impedance node (about 300 ohm). At a start the
* tail node steps up about 150 mV and puts a charge on the tail gate through its C_gd;
* at 300 ohm that charge is gone in about 1 ns, where a filtered or 50 uA gate held it
* for tens of ns and the frequency drifted with it.
Xmb ib ib vss vss sg13_lv_nmos w=8u l=0.5u ng=4  $ 50 uA diode, l = 0.5 um for the mirror's match
Xmx pg ib vss vss sg13_lv_nmos w=32u l=0.5u ng=16  $ x4, 200 uA; V_DS near the diode's
Xpg pg pg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8  $ 200 uA diode, fast node (about 50 fF)
Xps gt pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10  $ x1.25, 250 uA into the tail's diode
Xmd gt gt vss vss sg13_lv_nmos w=40u l=0.26u ng=20  $ 1:10 with the tail, same length and density
Xmt tail gt vss vss sg13_lv_nmos w=400u l=0.26u ng=200  $ 2.5 mA at 6 uA/um, saturated down to 0.15 V
Xwt tail vss cparasitic c=10f

* cross-coupled pairs
Xmn1 outp outn tail vss sg13_lv_nmos w=96u l=0.13u ng=48  $ gm/ID 12 at 1.25 mA, low V_GS for the tail
Xmn2 outn outp tail vss sg13_lv_nmos w=96u l=0.13u ng=48  $ gm/ID 12 at 1.25 mA, low V_GS for the tail
Xmp1 outp outn vdd vdd sg13_lv_pmos w=128u l=0.13u ng=64  $ gm/ID 10.5 at 1.25 mA
Xmp2 outn outp vdd vdd sg13_lv_pmos w=128u l=0.13u ng=64  $ gm/ID 10.5 at 1.25 mA
Xwp outp vss cparasitic c=30f
Xcfix outp outn cap_cmim w=7u l=7u
Xwn outn vss cparasitic c=30f

* varactor gate bias
* The gates are held at vdd through 1 kohm, with no divider node between. At a start the
* varactor's nonlinear charge shifts the gates' mean; it relaxes through 1 kohm and the
* coupling cap in about 1.2 ns. The two resistors load the tank with 2 kohm differential,
* against about 400 ohm of the coil's own loss.
Xrgp gp vdd vss rppd w=0.5u l=2u  $ 1.04 kohm
Xrgn gn vdd vss rppd w=0.5u l=2u  $ 1.04 kohm

* AC-coupled varactor, gates on the tank side
Xccp outp gp cap_cmim w=25u l=25u  $ 5 x the varactor's largest C
Xccn outn gn cap_cmim w=25u l=25u
Xwgp gp vss cparasitic c=8f
Xwgn gn vss cparasitic c=8f
Xvp1 vctrl gp vctrl vss sg13_lv_nmos w=21.6u l=0.2u ng=12 rfmode=1
Xvp2 vctrl gp vctrl vss sg13_lv_nmos w=21.6u l=0.2u ng=12 rfmode=1
Xvp3 vctrl gp vctrl vss sg13_lv_nmos w=21.6u l=0.2u ng=12 rfmode=1
Xvn1 vctrl gn vctrl vss sg13_lv_nmos w=21.6u l=0.2u ng=12 rfmode=1
Xvn2 vctrl gn vctrl vss sg13_lv_nmos w=21.6u l=0.2u ng=12 rfmode=1
Xvn3 vctrl gn vctrl vss sg13_lv_nmos w=21.6u l=0.2u ng=12 rfmode=1

* band bank, binary weights
Xbit0 vdd vss b0 outp outn vco_bit side=5u wsw=8u nsw=4
Xbit1 vdd vss b1 outp outn vco_bit side=7.07u wsw=16u nsw=8
Xbit2 vdd vss b2 outp outn vco_bit side=10u wsw=32u nsw=16
Xbit3 vdd vss b3 outp outn vco_bit side=14.14u wsw=64u nsw=32
.ends vco

* One bank bit: a cap from each tank node and one switch between them. The switch
* nodes are pulled to the inverted bit, so an open switch sits reverse biased at vdd.
.subckt vco_bit vdd vss b outp outn side=5u wsw=8u nsw=4
Xinp bb b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ static, minimum
Xinn bb b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ static, minimum
Xcp outp xp cap_cmim w={side} l={side}
Xcn outn xn cap_cmim w={side} l={side}
Xsw xp b xn vss sg13_lv_nmos w={wsw} l=0.13u ng={nsw}  $ R_on x C per side held over the bits
Xrp xp bb vss rppd w=0.5u l=38u
Xrn xn bb vss rppd w=0.5u l=38u
Xwp xp vss cparasitic c=2f
Xwn xn vss cparasitic c=2f
.ends vco_bit
