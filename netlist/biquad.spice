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
xmnfp outp gfp xp vss sg13_lv_nmos w=12u l=1u ng=3
xmnfn outn gfn xn vss sg13_lv_nmos w=12u l=1u ng=3

* bootstrapped mnf gates
* A triode nmos at a fixed gate is modulated by the mean of its own terminals, which carries the signal
* and the even-order common mode near 2 and 400 MHz. Each gate takes vcn at dc through 300 kohm and
* follows about 0.8 of its own output and 0.1 of the other through the mim pair, which holds much of
* its overdrive against that mean; the small capacitor sets the gate's differential gain. 300 kohm with
* 1.9 pF puts the corner near 0.3 MHz, below the 2 MHz tone spacing. The gates draw no dc current,
* and at the operating point mnf has no vds, so they move no small-signal conductance.
xrgp vcn gfp vss rppd w=0.5u l=577u
xrgn vcn gfn vss rppd w=0.5u l=577u
xcgp outp gfp cap_cmim w=32u l=32u
xcgn outn gfn cap_cmim w=32u l=32u
xcxp outn gfp cap_cmim w=10u l=10u
xcxn outp gfn cap_cmim w=10u l=10u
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
* tails at 0.45 of their first resistance, about 23 and 32 ohm at tt: their compression now balances
* what the bootstrapped mnf leaves expansive, near 44 dB of dynamic range on the core alone
xrtp vc vt3 vss rppd w=8.9u l=0.5u
xrtn vs3 vss vss rppd w=8.9u l=0.8u

* self-shorted inv5 and inv6 on the q rail
* own n-well with bulk at vq. The nmos is sized with the pmos so that gm5 too has its minimum against
* the common mode near the trip point: with a 4 um nmos gm5 fell 6 mS/V as the common mode rose while
* gm4 grew, and a 0.1 V kick locked the core into a full-swing limit cycle (doc/failures.rst).
* 1 um keeps that balance at 0 C, where 0.5 um devices lost it; at ss -40 C it is still lost.
* 0.875 of the replica's finger width brings the q code that ss trims to back inside the window
xm5n outp outp vss vss sg13_lv_nmos w=17.5u l=1u ng=4
xm5p outp outp vq vq sg13_lv_pmos w=56u l=1u ng=16
xm6n outn outn vss vss sg13_lv_nmos w=17.5u l=1u ng=4
xm6p outn outn vq vq sg13_lv_pmos w=56u l=1u ng=16

* output capacitors
* 0.19 pF of mim beside about 3 pF of device and wiring capacitance and about 0.6 pF that the mnf
* gate coupling adds; a larger co left the extracted core short of q codes at ss
xcop outp vss cap_cmim w=11u l=11u
xcon outn vss cap_cmim w=11u l=11u

.ends biquad
