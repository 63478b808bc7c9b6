* pistune core rail: replica-set flipped-voltage-follower regulator for inv1 to inv4

.subckt core_rail vc fbtap fb gtap gate pbias nbias vdd vss

* constant-gm reference
* n devices at 0.3 um and at the replica's current density, so gm tracks 1/r of the rppd
* pbias unit: pmos w=32u l=1u ng=8 from vdd, 11 ua at tt, saturated at 0.2 v over the corners
xra nr pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xrb pbias pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xr1 nr nr vss vss sg13_lv_nmos w=4u l=0.3u
xr2 pbias nr ns vss sg13_lv_nmos w=16u l=0.3u ng=4
xrr ns vss vss rppd w=0.5u l=12.6u  $ 6.6 kohm

* start-up
* the weak pull-up holds start high while nr is low, so xsi draws current from pbias into nr
* once the reference runs, xsd pulls start low and xsi is off
xsu start vss vdd vdd sg13_lv_pmos w=0.3u l=10u
xsd start nr vss vss sg13_lv_nmos w=1u l=1u
xsi pbias start nr vss sg13_lv_nmos w=1u l=1u

* nmos bias
* nbias unit: nmos w=16u l=1u ng=4 to vss, 11 ua at tt, saturated at 0.2 v over the corners
xnm nbias pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xnd nbias nbias vss vss sg13_lv_nmos w=16u l=1u ng=4

* inv1 replica
* one thirtieth of inv1, fed two pbias units (22 ua at tt)
xrf vrep pbias vdd vdd sg13_lv_pmos w=64u l=1u ng=16
xrn r r vss vss sg13_lv_nmos w=8u l=0.3u ng=2
xrp r r vrep vrep sg13_lv_pmos w=8u l=0.2u ng=2

* setpoint divider
* both ota inputs sit at 2/3 of the rail, which keeps the nmos pair saturated at ss and 1.08 v
* 2 mohm takes 0.4 ua, 2 % of the replica feed
xdr1 vrep vd vss rppd w=0.5u l=1282u
xdr2 vd rm vss rppd w=0.5u l=1282u
xdr3 rm vss vss rppd w=0.5u l=1282u

* feedback divider
xdv1 vc fbtap vss rppd w=0.5u l=200u
xdv2 fbtap vm vss rppd w=0.5u l=200u
xdv3 vm vss vss rppd w=0.5u l=200u

* ota first stage
* feedback input on the diode side, so the two stages and the follower invert once
xota1 o1 vd tail vss sg13_lv_nmos w=4u l=1u
xota2 dm fb tail vss sg13_lv_nmos w=4u l=1u
xotl1 o1 dm vdd vdd sg13_lv_pmos w=2u l=1u
xotl2 dm dm vdd vdd sg13_lv_pmos w=2u l=1u
xott tail nbias vss vss sg13_lv_nmos w=16u l=1u ng=4

* ota second stage
xos2 vg o1 vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xos2n vg nbias vss vss sg13_lv_nmos w=32u l=1u ng=8
* miller capacitor and nulling resistor, outer loop near 3 mhz
xcc o1 cz cap_cmim w=40u l=40u
xrz cz vg vss rppd w=0.5u l=10u
xcg vg vss cap_cmim w=44u l=44u

* flipped voltage follower
* own n-well with bulk at vc
xf1 fx vg vc vc sg13_lv_pmos w=64u l=0.3u ng=16
xfs fx nbias vss vss sg13_lv_nmos w=96u l=1u ng=24  $ 66 ua
* 240 um leaves the pass device 0.14 v from dropout at ss, 1.08 v and the whole load
xfp vc gate vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48
* one unit through 21 kohm drops the follower drain 0.2 to 0.32 v below the pass gate.
* At ff the pass gate sits above vc, and without the shift the follower would be in triode.
xls gtap pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xlr gtap fx vss rppd w=0.5u l=40u
* 0.15 pf bypass is near the inner loop's phase margin optimum
xlc gtap fx cap_cmim w=10u l=10u
xrx fx vss vss rppd w=0.5u l=60u

* rail capacitor
* 30 pf keeps vc below 15 ohm at 400 mhz
xcv1 vc vss cap_cmim w=71u l=71u
xcv2 vc vss cap_cmim w=71u l=71u
xcv3 vc vss cap_cmim w=71u l=71u
xcv4 vc vss cap_cmim w=71u l=71u

* wire estimates
cwvc vc vss 20f
cwvg vg vss 5f
cwfx fx vss 5f
cwgt gtap vss 5f
cwvd vd vss 5f
cwvr vrep vss 5f
cwo1 o1 vss 5f
cwpb pbias vss 5f
cwnb nbias vss 5f
cwnr nr vss 3f
cwst start vss 3f

.ends core_rail
