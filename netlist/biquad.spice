* pistune biquad core: pseudo-differential inverter Rm-C bandpass with conductance cancellation

.subckt biquad inp inn outp outn vcn vcp vq vdd vss

* differentiating capacitors
* 1 pF keeps the inverter input capacitance a small part of Cd
xcdp inp xp cap_cmim w=25.8u l=25.8u
xcdn inn xn cap_cmim w=25.8u l=25.8u

* rm amplifiers inv1 and inv2
* 4.5 mS at about 300 uA keeps u = gm/(w0 co) near 18, so 1/u stays small
* n at 0.3 um sits below the short-channel threshold peak and compresses the gm spread over corners
* the p/n ratio puts the trip point near 0.5 V, below vdd/2, to give mnf gate drive
xm1n outp xp vss vss sg13_lv_nmos w=16u l=0.3u ng=4
xm1p outp xp vdd vdd sg13_lv_pmos w=16u l=0.2u ng=4
xm2n outn xn vss vss sg13_lv_nmos w=16u l=0.3u ng=4
xm2p outn xn vdd vdd sg13_lv_pmos w=16u l=0.2u ng=4

* feedback rf: triode nmos carries most of gf
* long channel for the low threshold (about 0.25 V at 1 um) and a near-linear triode region
xmnfp outp vcn xp vss sg13_lv_nmos w=3u l=1u
xmnfn outn vcn xn vss sg13_lv_nmos w=3u l=1u
xmpfp outp vcp xp vdd sg13_lv_pmos w=1u l=2u
xmpfn outn vcp xn vdd sg13_lv_pmos w=1u l=2u
* floor resistor: 100 kohm holds the inputs at the trip point whatever vcn and vcp do at power-up
xrf0p outp xp vss rppd w=0.5u l=190u
xrf0n outn xn vss rppd w=0.5u l=190u

* cross-coupled inv3 and inv4 on vdd: negative differential conductance
* gm4 (0.7 mS) cancels gd1 and gm5n but stays far below gm1/1.5, so the pair cannot latch with inv5's pmos off
xm3n outp outn vss vss sg13_lv_nmos w=2.6u l=0.3u
xm3p outp outn vdd vdd sg13_lv_pmos w=2.6u l=0.2u
xm4n outn outp vss vss sg13_lv_nmos w=2.6u l=0.3u
xm4p outn outp vdd vdd sg13_lv_pmos w=2.6u l=0.2u

* self-shorted inv5 and inv6 on the q rail
* own n-well with bulk at vq; the wide pmos runs near threshold at the trimmed vq, so the rail moves gm5 over the q window
xm5n outp outp vss vss sg13_lv_nmos w=2u l=0.3u
xm5p outp outp vq vq sg13_lv_pmos w=8u l=0.2u ng=2
xm6n outn outn vss vss sg13_lv_nmos w=2u l=0.3u
xm6p outn outn vq vq sg13_lv_pmos w=8u l=0.2u ng=2

* wire estimates
cwxp xp vss 3f
cwxn xn vss 3f
cwop outp vss 8f
cwon outn vss 8f
cwvq vq vss 10f

.ends biquad
