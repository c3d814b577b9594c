* lpf: third-order passive loop filter, rppd and cap_cmim
.subckt lpf vcp vctrl frc frcb vdd vss

* R1, four rppd units (w=1u l=6.7u) matched to the pump reference in bias
Xr1a vcp r1a vss rppd w=1u l=6.7u ; R1 7.2 kohm, zero at 0.15 to 0.21 f_c over the corners
Xr1b r1a r1b vss rppd w=1u l=6.7u
Xr1c r1b r1c vss rppd w=1u l=6.7u
Xr1d r1c nz vss rppd w=1u l=6.7u

* C1, thirteen 4.5 pF plates
* The thirteenth plate takes the peaking of the trimmed loop at gain x1.25 at fast from
* 1.50 to 1.40 dB for about 1 % of bandwidth. R1 or C2 moved the bandwidth more or helped
* less, and a fourteenth plate takes that loop's bandwidth at gain x0.8 under 3 MHz at fast.
Xc1a nz vss cap_cmim w=55u l=55u ; C1 59 pF, 43 x C2
Xc1b nz vss cap_cmim w=55u l=55u
Xc1c nz vss cap_cmim w=55u l=55u
Xc1d nz vss cap_cmim w=55u l=55u
Xc1e nz vss cap_cmim w=55u l=55u
Xc1f nz vss cap_cmim w=55u l=55u
Xc1g nz vss cap_cmim w=55u l=55u
Xc1h nz vss cap_cmim w=55u l=55u
Xc1i nz vss cap_cmim w=55u l=55u
Xc1j nz vss cap_cmim w=55u l=55u
Xc1k nz vss cap_cmim w=55u l=55u
Xc1l nz vss cap_cmim w=55u l=55u
Xc1m nz vss cap_cmim w=55u l=55u

* C1 switch
* While forced, R1 is shorted so that the force buffer holds C1's node at the level too,
* and the release finds the whole filter there.
* The switch's resistance with C1 makes a zero that must fall below the buffer's output
* pole (gm of the output device over C1), or the phase dips between the two. At 100 ohm
* and the earlier 135 uA output the margin was 23 degrees at fast on vr_lo. Kept small,
* the switch also brings little channel charge to the release.
Xsn vcp frc nz vss sg13_lv_nmos w=20u l=0.13u ng=4 ; 205 ohm at mid-rail (367 slow, 114 fast)
Xsp vcp frcb nz vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; PMOS twice the NMOS for mobility

* C2 at the pump output
Xc2 vcp vss cap_cmim w=30u l=30u ; C2 1.36 pF, pole at 6.4 f_c

* R3-C3 pole near 50 MHz
Xr3a vcp r3a vss rppd w=1u l=11.3u ; R3 6 kohm
Xr3b r3a vctrl vss rppd w=1u l=11.3u
Xc3 vctrl vss cap_cmim w=14u l=14u ; 0.3 pF, varactor adds about 0.2 pF

* wiring
Xwcp vcp vss cparasitic c=20f
Xwnz nz vss cparasitic c=30f
Xwct vctrl vss cparasitic c=15f
.ends lpf
