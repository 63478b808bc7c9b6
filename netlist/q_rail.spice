* pistune q rail: folded flipped-voltage-follower regulator that holds vq at qset

.subckt q_rail vref qset fbtap fb gtap gate vq ibuf vdd vss

* bias from vref
* (vref - vgs) across 43 kohm into an nmos unit: about 10 ua at tt, 8 ua at ss and 12 ua at ff
xbr vref nn vss rppd w=0.5u l=82.7u
xbn nn nn vss vss sg13_lv_nmos w=2u l=2u
xbm nb nn vss vss sg13_lv_nmos w=2u l=2u
xbp nb nb vdd vdd sg13_lv_pmos w=4u l=2u

* output buffer bias
xbo ibuf nn vss vss sg13_lv_nmos w=4u l=2u ng=2  $ 20 ua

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
xota1 o1 qd tail vss sg13_lv_nmos w=8u l=1u ng=2
xota2 dm fb tail vss sg13_lv_nmos w=8u l=1u ng=2
xotl1 o1 dm vdd vdd sg13_lv_pmos w=4u l=2u
xotl2 dm dm vdd vdd sg13_lv_pmos w=4u l=2u
xott tail nn vss vss sg13_lv_nmos w=2u l=2u

* ota second stage
* four units at 20 ua match the load density, so o1 rests at the diode voltage
xos2 vg o1 vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xos2n vg nn vss vss sg13_lv_nmos w=4u l=2u ng=2
* miller capacitor and nulling resistor, outer loop near 3.5 mhz
xcc o1 cz cap_cmim w=40u l=40u
xrz cz vg vss rppd w=0.5u l=20u
xcg vg vss cap_cmim w=30u l=30u

* flipped voltage follower
* own n-well with bulk at vq; 90 ua is the 100 ua sink less the 10 ua fold current
xf1 fx vg vq vq sg13_lv_pmos w=48u l=0.5u ng=12
xfs fx nn vss vss sg13_lv_nmos w=20u l=2u ng=10

* fold
* The follower drain is held near 0.25 v and folded up to the pass gate. The pass gate can then
* swing from 0.4 v at ss to near vdd at ff without taking the follower out of saturation.
xfo gtap fbias fx vss sg13_lv_nmos w=8u l=0.5u ng=2
xfp gtap nb vdd vdd sg13_lv_pmos w=4u l=2u
xfbp fbias nb vdd vdd sg13_lv_pmos w=4u l=2u
xfbd fbias fbias fr vss sg13_lv_nmos w=8u l=0.5u ng=2  $ copy of the fold device
xfbr fr vss vss rppd w=0.5u l=48u  $ 25 kohm, 0.25 v

* pass device
* sized for 0.4 ma with 50 mv across at ss and 1.08 v
xpass vq gate vdd vdd sg13_lv_pmos w=192u l=0.13u ng=48
* 3 kohm and 2.4 pf at the pass gate set the inner loop phase margin
xrgate gate gr vss rppd w=0.5u l=5.77u
xcgate gr vdd cap_cmim w=40u l=40u

* rail capacitor
* 16 pf gives 25 ohm at 400 mhz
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
cwnn nn vss 5f
cwnb nb vss 5f

.ends q_rail
