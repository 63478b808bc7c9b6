* pistune biquad core: pseudo-differential inverter Rm-C bandpass with conductance cancellation

.subckt biquad inp inn outp outn vcn vcp vc vq vss

* differentiating capacitors
* 1 pF keeps the passband gain near 30 dB at Q = 10
xcdp inp xp cap_cmim w=26u l=26u
xcdn inn xn cap_cmim w=26u l=26u

* rm amplifiers inv1 and inv2 on the core rail
* 0.67 mA each gives gm near 21 mS in moderate inversion; at ss 1.08 V the rail still has 0.13 V of headroom
* n at 0.3 um sits below the short-channel threshold peak; the core rail replica is one thirtieth of this pair
xm1n outp xp vss vss sg13_lv_nmos w=240u l=0.3u ng=60
xm1p outp xp vc vc sg13_lv_pmos w=240u l=0.2u ng=60
xm2n outn xn vss vss sg13_lv_nmos w=240u l=0.3u ng=60
xm2p outn xn vc vc sg13_lv_pmos w=240u l=0.2u ng=60

* neutralization
* Half-size copies of inv1, held off with source and drain on the opposite output, cancel the gate-drain
* overlap of inv1 and inv2 for the differential signal. Without them that 0.2 pF feedback capacitance adds
* about 0.5 to 1/Q, and a mim capacitor in its place over- or under-cancels by 10 % at the corners.
xdnp outn xp outn vss sg13_lv_nmos w=120u l=0.3u ng=30
xdpp outn xp outn vc sg13_lv_pmos w=120u l=0.2u ng=30
xdnn outp xn outp vss sg13_lv_nmos w=120u l=0.3u ng=30
xdpn outp xn outp vc sg13_lv_pmos w=120u l=0.2u ng=30

* feedback rf: triode nmos carries most of gf
* long channel for the low threshold; near 0.1 V of overdrive at 200 MHz keeps vcn below 1 V at ss
xmnfp outp vcn xp vss sg13_lv_nmos w=12u l=1u ng=3
xmnfn outn vcn xn vss sg13_lv_nmos w=12u l=1u ng=3
xmpfp outp vcp xp vc sg13_lv_pmos w=2u l=2u
xmpfn outn vcp xn vc sg13_lv_pmos w=2u l=2u
* floor resistor: 26 kohm holds the inputs at the trip point whatever vcn and vcp do at power-up
xrf0p outp xp vss rppd w=0.5u l=50u
xrf0n outn xn vss rppd w=0.5u l=50u

* cross-coupled inv3 and inv4 on the core rail: negative differential conductance
* 0.5 um and gm4 near 4 mS, enough for the extracted core to reach Q = 10 at ss.
* p/n of 3.7 puts the minimum of gm4 against the output common mode at the core's trip point,
* so that a common-mode shift under large swing moves gm4 only in second order.
* The sources meet on tails vt3 and vs3, which carry no differential signal, so gm4 is that of the
* devices; under a large swing the tail resistors hold the pair's total current, so the negative
* conductance falls with amplitude. Without them it rose, and at ss -40 C a 1 V kick locked the
* core into a full-swing limit cycle (doc/failures.rst). 1.08 times the width makes up part of the
* overdrive that the tails take; wider, slow transistors with fast passives needed more damping than
* the Q DAC's low end gives.
xm3n outp outn vs3 vss sg13_lv_nmos w=42.15u l=0.5u ng=15
xm3p outp outn vt3 vc sg13_lv_pmos w=155.55u l=0.5u ng=15
xm4n outn outp vs3 vss sg13_lv_nmos w=42.15u l=0.5u ng=15
xm4p outn outp vt3 vc sg13_lv_pmos w=155.55u l=0.5u ng=15
* tails: about 50 ohm and 70 ohm, drops of 17 mV (vt3) and 15 mV (vs3) at tt
xrtp vc vt3 vss rppd w=4u l=0.5u
xrtn vs3 vss vss rppd w=4u l=0.8u

* self-shorted inv5 and inv6 on the q rail
* own n-well with bulk at vq. The nmos is sized with the pmos so that gm5 too has its minimum against
* the common mode near the trip point: with a 4 um nmos gm5 fell 6 mS/V as the common mode rose while
* gm4 grew, and a 0.1 V kick locked the core into a full-swing limit cycle (doc/failures.rst).
* 1 um keeps that balance at 0 C, where 0.5 um devices lost it; at ss -40 C it is still lost.
xm5n outp outp vss vss sg13_lv_nmos w=20u l=1u ng=4
xm5p outp outp vq vq sg13_lv_pmos w=64u l=1u ng=16
xm6n outn outn vss vss sg13_lv_nmos w=20u l=1u ng=4
xm6p outn outn vq vq sg13_lv_pmos w=64u l=1u ng=16

* output capacitors
* 0.73 pF of mim beside about 3 pF of device and wiring capacitance, which the wider inv3 and inv4 raised
xcop outp vss cap_cmim w=22u l=22u
xcon outn vss cap_cmim w=22u l=22u

.ends biquad
