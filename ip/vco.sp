* 6.4 GHz complementary LC oscillator core, two-section varactor and 4-bit bank
.subckt vco vdd vss vctrl ib b0 b1 b2 b3 outp outn pd

* tail
Xtail vdd vss ib tail pd vco_tail

* cross-coupled pairs
Xmn1 outp outn tail vss sg13_lv_nmos w=96u l=0.13u ng=48  $ gm/ID 12 at 1.25 mA, low V_GS for the tail
Xmn2 outn outp tail vss sg13_lv_nmos w=96u l=0.13u ng=48  $ gm/ID 12 at 1.25 mA, low V_GS for the tail
Xmp1 outp outn vdd vdd sg13_lv_pmos w=128u l=0.13u ng=64  $ gm/ID 10.5 at 1.25 mA
Xmp2 outn outp vdd vdd sg13_lv_pmos w=128u l=0.13u ng=64  $ gm/ID 10.5 at 1.25 mA
Xwp outp vss cparasitic c=30f
Xcfix outp outn cap_cmim w=7u l=7u
Xwn outn vss cparasitic c=30f

* varactor gate levels
* Section a has its gates at vdd and section b at 0.75 vdd, so that their C-V steps
* fall about 0.3 V apart in vctrl and the sum tunes nearly linearly. Both use l = 0.35
* um, whose C-V step sits higher in vctrl than at 0.2 um. The ladder has no capacitor,
* so the b gates relax through 1.5 kohm plus the tap's 1.1 kohm and no slow node is
* left for a start to pump.
Xla vdd vgb vss rppd w=1u l=5.5u  $ 1.5 kohm, 0.25 vdd
Xlb vgb lg vss rppd w=1u l=17.2u  $ 4.5 kohm; 200 uA in the ladder
Xlsw lg pdb vss vss sg13_lv_nmos w=80u l=0.13u ng=16  $ off while pd = 1; 1.6 mV across it lifts vgb 0.4 mV
Xpdip pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ static, minimum
Xpdin pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ static, minimum
Xrap gap vdd vss rppd w=0.5u l=2.6u  $ 1.5 kohm; the four load the tank with 1.5 kohm differential
Xran gan vdd vss rppd w=0.5u l=2.6u
Xrbp gbp vgb vss rppd w=0.5u l=2.6u
Xrbn gbn vgb vss rppd w=0.5u l=2.6u

* AC-coupled varactor, gates on the tank side
* The varactor is an inversion-mode sg13_lv_nmos (rfmode=1, source and drain tied),
* because the kit's accumulation-MOS varactor stops ngspice transients above 50 C.
* The coupling caps are only 3 x the varactor's largest C, so that the gates' mean,
* which the start shifts, relaxes in under 1 ns. The series cap costs some range.
Xccap outp gap cap_cmim w=11.7u l=11.7u  $ 3 x section a's largest C
Xccan outn gan cap_cmim w=11.7u l=11.7u
Xccbp outp gbp cap_cmim w=13.9u l=13.9u  $ 3 x section b's largest C
Xccbn outn gbn cap_cmim w=13.9u l=13.9u
Xwgap gap vss cparasitic c=5f  $ gate wiring, estimated
Xwgan gan vss cparasitic c=5f
Xwgbp gbp vss cparasitic c=4f
Xwgbn gbn vss cparasitic c=4f
Xvap vctrl gap vctrl vss sg13_lv_nmos w=13.5u l=0.35u ng=7 rfmode=1  $ 0.4 of the varactor; Kvco and span set the total
Xvan vctrl gan vctrl vss sg13_lv_nmos w=13.5u l=0.35u ng=7 rfmode=1
Xvbp vctrl gbp vctrl vss sg13_lv_nmos w=19.2u l=0.35u ng=10 rfmode=1  $ 0.6 of the varactor
Xvbn vctrl gbn vctrl vss sg13_lv_nmos w=19.2u l=0.35u ng=10 rfmode=1

* band bank, binary weights
* The step is held near 0.55 of the narrowest band's span at fast, so that adjacent
* bands overlap by well over 30 % there.
Xbit0 vdd vss b0 outp outn vco_bit side=4.53u wsw=8u nsw=4
Xbit1 vdd vss b1 outp outn vco_bit side=6.4u wsw=16u nsw=8
Xbit2 vdd vss b2 outp outn vco_bit side=9.06u wsw=32u nsw=16
Xbit3 vdd vss b3 outp outn vco_bit side=12.8u wsw=64u nsw=32
.ends vco

* Tail mirror, 1:50 from ib in three steps, with the reference filtered on the way.
.subckt vco_tail vdd vss ib tail pd

* mirror chain
Xmb ib ib vss vss sg13_lv_nmos w=8u l=0.5u ng=4  $ 50 uA diode, l = 0.5 um for the mirror's match
Xmx pg ib vss vss sg13_lv_nmos w=32u l=0.5u ng=16  $ x4, 200 uA; V_DS near the diode's
Xpg pg pg vdd vdd sg13_lv_pmos w=32u l=1u ng=16  $ 200 uA diode, l = 1 um against flicker
Xps gt pf vdd vdd sg13_lv_pmos w=80u l=1u ng=40  $ x2.5, 500 uA into the tail's diode; its noise is not filtered
Xmd gt gt vss vss sg13_lv_nmos w=80u l=0.26u ng=40  $ 1:5 with the tail, same length and density
Xmt tail gt vss vss sg13_lv_nmos w=400u l=0.26u ng=200  $ 2.5 mA at 6 uA/um, saturated down to 0.15 V
Xwt tail vss cparasitic c=10f

* reference filter, 80 kHz
* The filter sits on the PMOS diode, not on the 50 uA diode, because at a start from
* rest that diode charges the 20 pF from milliamps where ib gives only 50 uA. The tail
* gate stays on the 500 uA diode (about 150 ohm), so the start's step on the tail node
* is gone from it in about 1 ns.
Xrf pg pf vss rppd w=0.5u l=195u  $ 100 kohm
Xcf1 pf vdd cap_cmim w=82u l=82u  $ 10 pF, to vdd like the gate it holds
Xcf2 pf vdd cap_cmim w=82u l=82u  $ 10 pF

* start-up bypass
* A weak PMOS charges st for 0.3 to 0.7 us after vdd comes up or pd falls, and until
* then the transmission gate shorts the filter resistor so that pf follows pg in tens
* of ns. While pd = 1 st is held low, so a wake starts the timer afresh. Once st is
* high both switch gates sit at a rail, far from any threshold.
Xpt st pd vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1  $ sets the bypass time, 0.3 to 0.7 us over corners; off while pd = 1
Xpr st pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ empties st in a few ns
Xct st vss cap_cmim w=30u l=30u  $ 1.35 pF
Xi1p en st vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ static, minimum
Xi1n en st vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ static, minimum
Xi2p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ static, minimum
Xi2n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ static, minimum
Xsn pg en pf vss sg13_lv_nmos w=20u l=0.13u ng=4  $ about 150 ohm at 0.55 V of V_GS
Xsp pg enb pf vdd sg13_lv_pmos w=20u l=0.13u ng=4  $ helps where the NMOS is weakest
.ends vco_tail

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
