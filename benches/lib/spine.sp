* lane clock spine load: one 1.5 mm line, 6 RC sections (90 ohm, 300 fF in all), 8 lane taps of 15 fF
* A bench element, not IP. "far" is the far end where figures are taken.
.subckt spine near far vss
r1 near n1 15
c1 n1 vss 50f
r2 n1 n2 15
c2 n2 vss 50f
r3 n2 n3 15
c3 n3 vss 50f
r4 n3 n4 15
c4 n4 vss 50f
r5 n4 n5 15
c5 n5 vss 50f
r6 n5 far 15
c6 far vss 50f

* lane taps, spread along the line
ct1 n1 vss 15f
ct2 n2 vss 15f
ct3 n3 vss 15f
ct4 n3 vss 15f
ct5 n4 vss 15f
ct6 n5 vss 15f
ct7 far vss 15f
ct8 far vss 15f
.ends spine
