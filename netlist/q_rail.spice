* pistune q rail: flipped-voltage-follower regulator that holds vq at qset

.subckt q_rail vref qset fbtap fb gtap gate vq ibuf vdd vss

* bias from vref
* the gate takes no current from vref
* about 10 ua at tt, 7.7 ua at ss and 12 ua at ff
xbn nb vref nbs vss sg13_lv_nmos w=4u l=1u
xbr nbs vss vss rppd w=0.5u l=96u  $ 48 kohm
xbp nb nb vdd vdd sg13_lv_pmos w=4u l=1u
xbp2 nn nb vdd vdd sg13_lv_pmos w=4u l=1u
xbnd nn nn vss vss sg13_lv_nmos w=2u l=1u

* output buffer bias
xbo ibuf nn vss vss sg13_lv_nmos w=3.6u l=1u ng=2  $ 20 ua, trimmed for channel-length modulation at 0.7 v

* setpoint divider
* 2/3 of qset at the ota input
* 2 mohm keeps the load on the q dac tap near 0.4 ua
xdq1 qset qd vss rppd w=0.5u l=1282u
xdq2 qd qm vss rppd w=0.5u l=1282u
xdq3 qm vss vss rppd w=0.5u l=1282u

* feedback divider and bleeder
* same 1:2 ratio at 44 kohm, so 20 ua always flows in vq
xdv1 vq fbtap vss rppd w=0.5u l=28u
xdv2 fbtap vm vss rppd w=0.5u l=28u
xdv3 vm vss vss rppd w=0.5u l=28u

* ota first stage
* feedback input on the diode side, so the two stages and the follower invert once
xota1 o1 qd tail vss sg13_lv_nmos w=4u l=1u
xota2 dm fb tail vss sg13_lv_nmos w=4u l=1u
xotl1 o1 dm vdd vdd sg13_lv_pmos w=2u l=1u
xotl2 dm dm vdd vdd sg13_lv_pmos w=2u l=1u
xott tail nn vss vss sg13_lv_nmos w=2u l=1u

* ota second stage
xos2 vg o1 vdd vdd sg13_lv_pmos w=8u l=1u ng=4  $ 20 ua
xos2n vg nn vss vss sg13_lv_nmos w=4u l=1u ng=2
* miller capacitor and nulling resistor, outer loop near 2.7 mhz
xcc o1 cz cap_cmim w=40u l=40u
xrz cz vg vss rppd w=0.5u l=20u
* 2.9 pf holds vg still against the follower gate capacitance, or the inner loop loses half its gain
xcg vg vss cap_cmim w=44u l=44u

* flipped voltage follower
* own n-well with bulk at vq, wide and 0.5 um for gain at about 90 ua
xf1 fx vg vq vq sg13_lv_pmos w=48u l=0.5u ng=12
xfs fx nn vss vss sg13_lv_nmos w=16u l=1u ng=8  $ 80 ua
xfp vq gate vdd vdd sg13_lv_pmos w=20u l=0.13u ng=5  $ pass device
* 10 ua through 27 kohm drops the follower drain 0.25 v below the pass gate.
* Without it the follower leaves saturation at ff, where the pass gate sits only 0.45 v below vdd.
xls gtap nb vdd vdd sg13_lv_pmos w=4u l=1u
xlr gtap fx vss rppd w=0.5u l=52u
xlc gtap fx cap_cmim w=18u l=18u
* 31 kohm sets the follower drain impedance and with it the inner loop phase margin
xrx fx vss vss rppd w=0.5u l=60u

* rail capacitor
* 16 pf gives 30 ohm at 400 mhz
xcq1 vq vss cap_cmim w=51.6u l=51.6u
xcq2 vq vss cap_cmim w=51.6u l=51.6u
xcq3 vq vss cap_cmim w=51.6u l=51.6u
xcq4 vq vss cap_cmim w=51.6u l=51.6u

* wire estimates
cwvq vq vss 20f
cwvg vg vss 5f
cwfx fx vss 5f
cwgt gtap vss 5f
cwqd qd vss 5f

.ends q_rail
