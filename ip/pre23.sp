* tsuqa 2/3 prescaler, tail-less source-coupled latches
* After "A 0.18 um CMOS Based Programmable Integer-Fractional Combined Frequency Divider for
* Frequency Synthesizer of Multi-Standard Wireless Systems" (Fan, Li, Wang), section 3.2:
* SCL flip-flops without a tail current source, with the OR gate merged into the first
* flip-flop. We merge the mc AND into the second flip-flop's master the same way.
* ff1 makes q1 = NOR(q1, q2) and ff2 makes q2 = q1 AND mc. outp is q1 inverted, so outp
* rises on the input edge that samples mc and the counters get a whole output period.

* master of ff1 with the merged NOR
.subckt pre23_nor vdd vss ck ckb ap an bp bn qp qn
Xrp vdd qp vss rppd w=1u l=5.5u          $ 1.5 k, 0.45 V swing at 0.3 mA
Xrn vdd qn vss rppd w=1u l=5.5u          $ 1.5 k, 0.45 V swing at 0.3 mA
Xma qp ap st vss sg13_lv_nmos w=6u l=0.13u ng=3     $ OR branch, 50 uA/um at full gate drive
Xmb qp bp st vss sg13_lv_nmos w=6u l=0.13u ng=3     $ OR branch, 50 uA/um at full gate drive
Xmc qn an sx vss sg13_lv_nmos w=12u l=0.13u ng=6    $ series branch, 2 x to match
Xmd sx bn st vss sg13_lv_nmos w=12u l=0.13u ng=6    $ series branch, 2 x to match
Xmh1 qn qp sh vss sg13_lv_nmos w=8u l=0.13u ng=4    $ gm R 2 at half current, kills the dead state
Xmh2 qp qn sh vss sg13_lv_nmos w=8u l=0.13u ng=4    $ gm R 2 at half current, kills the dead state
Xmt st ck vss vss sg13_lv_nmos w=16u l=0.13u ng=8   $ clock switch, 0.3 mA at Vth + 0.25
Xmk sh ckb vss vss sg13_lv_nmos w=16u l=0.13u ng=8  $ clock switch, 0.3 mA at Vth + 0.25
Xwp qp vss cparasitic c=3f
Xwn qn vss cparasitic c=3f
.ends pre23_nor

* master of ff2 with the merged AND of mc
.subckt pre23_and vdd vss ck ckb ap an mc mcb qp qn
Xrp vdd qp vss rppd w=1u l=5.5u          $ 1.5 k, 0.45 V swing at 0.3 mA
Xrn vdd qn vss rppd w=1u l=5.5u          $ 1.5 k, 0.45 V swing at 0.3 mA
Xma qn ap sx vss sg13_lv_nmos w=12u l=0.13u ng=6    $ series branch, 2 x to match
Xmb sx mc st vss sg13_lv_nmos w=12u l=0.13u ng=6    $ series branch, CMOS gate
Xmc qp an st vss sg13_lv_nmos w=6u l=0.13u ng=3     $ parallel branch
Xmd qp mcb st vss sg13_lv_nmos w=6u l=0.13u ng=3    $ parallel branch, CMOS gate
Xmh1 qn qp sh vss sg13_lv_nmos w=8u l=0.13u ng=4    $ gm R 2 at half current
Xmh2 qp qn sh vss sg13_lv_nmos w=8u l=0.13u ng=4    $ gm R 2 at half current
Xmt st ck vss vss sg13_lv_nmos w=16u l=0.13u ng=8   $ clock switch, 0.3 mA at Vth + 0.25
Xmk sh ckb vss vss sg13_lv_nmos w=16u l=0.13u ng=8  $ clock switch, 0.3 mA at Vth + 0.25
Xwp qp vss cparasitic c=3f
Xwn qn vss cparasitic c=3f
.ends pre23_and

* slave latch
.subckt pre23_latch vdd vss ck ckb dp dn qp qn
Xrp vdd qp vss rppd w=1u l=5.5u          $ 1.5 k, 0.45 V swing at 0.3 mA
Xrn vdd qn vss rppd w=1u l=5.5u          $ 1.5 k, 0.45 V swing at 0.3 mA
Xma qn dp st vss sg13_lv_nmos w=6u l=0.13u ng=3     $ input pair, 50 uA/um at full gate drive
Xmb qp dn st vss sg13_lv_nmos w=6u l=0.13u ng=3     $ input pair, 50 uA/um at full gate drive
Xmh1 qn qp sh vss sg13_lv_nmos w=8u l=0.13u ng=4    $ gm R 2 at half current
Xmh2 qp qn sh vss sg13_lv_nmos w=8u l=0.13u ng=4    $ gm R 2 at half current
Xmt st ck vss vss sg13_lv_nmos w=16u l=0.13u ng=8   $ clock switch, 0.3 mA at Vth + 0.25
Xmk sh ckb vss vss sg13_lv_nmos w=16u l=0.13u ng=8  $ clock switch, 0.3 mA at Vth + 0.25
Xwp qp vss cparasitic c=3f
Xwn qn vss cparasitic c=3f
.ends pre23_latch

.subckt pre23 vdd vss ckp ckn mc outp outn pd

* clock coupling and gate bias
* The gates sit at the Vgs of a replica switch fed from an rppd, so they track Vth over
* corners. A level set by vdd alone let both clock halves conduct at the fast corner.
Xcp ckp gp cap_cmim w=16u l=16u          $ 0.38 p, 5 x the gate load of gp
Xcn ckn gn cap_cmim w=16u l=16u          $ 0.38 p, 5 x the gate load of gn
Xrgp vb gp vss rppd w=0.5u l=20u         $ 10 k, RC 4 ns against 3 GHz
Xrgn vb gn vss rppd w=0.5u l=20u         $ 10 k, RC 4 ns against 3 GHz
Xrb vbt vb vss rppd w=0.5u l=44u         $ 23 k, 30 uA into the replica
Xmb vb vb vss vss sg13_lv_nmos w=4u l=0.13u ng=2   $ replica switch, Vth + 0.08 at 7.5 uA/um
Xcb vb vss cap_cmim w=10u l=10u          $ holds vb against clock feedthrough
Xwgp gp vss cparasitic c=5f
Xwgn gn vss cparasitic c=5f

* power-down
* With vb at 0 V every clock switch is off, so the stages draw nothing and both outputs
* rest at vdd.
Xbs vbt pd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8  $ vb 0.3 to 0.4 mV lower for its drop
Xbd vb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum

* mode inverter
Xmip mcb mc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ 2:1, drives one 6 um gate
Xmin mcb mc vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ 2:1, drives one 6 um gate
Xwmc mc vss cparasitic c=3f

* ff1, q1 is outn, master tracks while ckp is low
Xm1 vdd vss gn gp outn outp q2p q2n m1p m1n pre23_nor
Xs1 vdd vss gp gn m1p m1n outn outp pre23_latch

* ff2
Xm2 vdd vss gn gp outn outp mc mcb m2p m2n pre23_and
Xs2 vdd vss gp gn m2p m2n q2p q2n pre23_latch
.ends pre23
