* pistune q dac: 5-bit q rail setpoint between two inv5 replica levels

* gatap and gbtap are the comparator outputs, gatea and gateb the pass gates: joined in the macro,
* apart in the rail bench, which breaks each level loop there by Tian's method
.subckt q_dac qcode4 qcode3 qcode2 qcode1 qcode0 qset gatap gatea gbtap gateb vc vdd vss

* inv4 replica
* 2 of the 15 inv4 fingers on vc, self-shorted at the core's trip point
xr4n vo vo vss vss sg13_lv_nmos w=5.2u l=0.5u ng=2
xr4p vo vo vc vc sg13_lv_pmos w=19.2u l=0.5u ng=2

* high-q end level
* The inv5 replica runs with gate and drain at vo, as in the core, into inv4 nmos fingers
* that are held at vo too. Its source then settles at the vq that gives inv5 a fixed
* fraction of the inv4 current, here 1/11 per finger or about 0.08 for the core's devices.
xpa v5a gatea vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12
xr5a da vo v5a v5a sg13_lv_pmos w=44u l=1u ng=11
xda da da vss vss sg13_lv_nmos w=2.6u l=0.5u ng=1
* comparator drives the pass gate until da equals vo
xca1 ma da vss vss sg13_lv_nmos w=4u l=2u ng=2
xca2 gatap vo vss vss sg13_lv_nmos w=4u l=2u ng=2
xla1 ma ma vdd vdd sg13_lv_pmos w=4u l=2u
xla2 gatap ma vdd vdd sg13_lv_pmos w=4u l=2u
xka gatap vdd cap_cmim w=32u l=32u  $ 1.5 pf keeps the loop near 10 mhz, below the comparator mirror pole

* low-q end level
* 5/2 per finger, about 2.2 for the core's devices
xpb v5b gateb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12  $ 50 mv across at ss and 1.08 v
xr5b db vo v5b v5b sg13_lv_pmos w=8u l=1u ng=2
xdb db db vss vss sg13_lv_nmos w=13u l=0.5u ng=5
* comparator drives the pass gate until db equals vo
xcb1 mb db vss vss sg13_lv_nmos w=4u l=2u ng=2
xcb2 gbtap vo vss vss sg13_lv_nmos w=4u l=2u ng=2
xlb1 mb mb vdd vdd sg13_lv_pmos w=4u l=2u
xlb2 gbtap mb vdd vdd sg13_lv_pmos w=4u l=2u
xkb gbtap vdd cap_cmim w=32u l=32u

* tap string, code 0 at v5b
* 31 kohm in all. About 4 ua flows from the low-q level into the high-q level, whose pass still carries 10 ua.
xs0 v5b t1 vss rppd w=1u l=3.85u
xs1 t1 t2 vss rppd w=1u l=3.85u
xs2 t2 t3 vss rppd w=1u l=3.85u
xs3 t3 t4 vss rppd w=1u l=3.85u
xs4 t4 t5 vss rppd w=1u l=3.85u
xs5 t5 t6 vss rppd w=1u l=3.85u
xs6 t6 t7 vss rppd w=1u l=3.85u
xs7 t7 t8 vss rppd w=1u l=3.85u
xs8 t8 t9 vss rppd w=1u l=3.85u
xs9 t9 t10 vss rppd w=1u l=3.85u
xs10 t10 t11 vss rppd w=1u l=3.85u
xs11 t11 t12 vss rppd w=1u l=3.85u
xs12 t12 t13 vss rppd w=1u l=3.85u
xs13 t13 t14 vss rppd w=1u l=3.85u
xs14 t14 t15 vss rppd w=1u l=3.85u
xs15 t15 t16 vss rppd w=1u l=3.85u
xs16 t16 t17 vss rppd w=1u l=3.85u
xs17 t17 t18 vss rppd w=1u l=3.85u
xs18 t18 t19 vss rppd w=1u l=3.85u
xs19 t19 t20 vss rppd w=1u l=3.85u
xs20 t20 t21 vss rppd w=1u l=3.85u
xs21 t21 t22 vss rppd w=1u l=3.85u
xs22 t22 t23 vss rppd w=1u l=3.85u
xs23 t23 t24 vss rppd w=1u l=3.85u
xs24 t24 t25 vss rppd w=1u l=3.85u
xs25 t25 t26 vss rppd w=1u l=3.85u
xs26 t26 t27 vss rppd w=1u l=3.85u
xs27 t27 t28 vss rppd w=1u l=3.85u
xs28 t28 t29 vss rppd w=1u l=3.85u
xs29 t29 t30 vss rppd w=1u l=3.85u
xs30 t30 v5a vss rppd w=1u l=3.85u

* bit complements
xb0n qb0 qcode0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb0p qb0 qcode0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb1n qb1 qcode1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1p qb1 qcode1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2n qb2 qcode2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb2p qb2 qcode2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb3n qb3 qcode3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb3p qb3 qcode3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb4n qb4 qcode4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb4p qb4 qcode4 vdd vdd sg13_lv_pmos w=1u l=0.13u

* pmos tap tree, lsb at the string
* no dc current flows but the rail divider's 0.4 ua, so 4 um switches drop under 1 mv
xw0_0 n0_0 qcode0 v5b vdd sg13_lv_pmos w=4u l=0.13u
xw0_1 n0_0 qb0 t1 vdd sg13_lv_pmos w=4u l=0.13u
xw0_2 n0_1 qcode0 t2 vdd sg13_lv_pmos w=4u l=0.13u
xw0_3 n0_1 qb0 t3 vdd sg13_lv_pmos w=4u l=0.13u
xw0_4 n0_2 qcode0 t4 vdd sg13_lv_pmos w=4u l=0.13u
xw0_5 n0_2 qb0 t5 vdd sg13_lv_pmos w=4u l=0.13u
xw0_6 n0_3 qcode0 t6 vdd sg13_lv_pmos w=4u l=0.13u
xw0_7 n0_3 qb0 t7 vdd sg13_lv_pmos w=4u l=0.13u
xw0_8 n0_4 qcode0 t8 vdd sg13_lv_pmos w=4u l=0.13u
xw0_9 n0_4 qb0 t9 vdd sg13_lv_pmos w=4u l=0.13u
xw0_10 n0_5 qcode0 t10 vdd sg13_lv_pmos w=4u l=0.13u
xw0_11 n0_5 qb0 t11 vdd sg13_lv_pmos w=4u l=0.13u
xw0_12 n0_6 qcode0 t12 vdd sg13_lv_pmos w=4u l=0.13u
xw0_13 n0_6 qb0 t13 vdd sg13_lv_pmos w=4u l=0.13u
xw0_14 n0_7 qcode0 t14 vdd sg13_lv_pmos w=4u l=0.13u
xw0_15 n0_7 qb0 t15 vdd sg13_lv_pmos w=4u l=0.13u
xw0_16 n0_8 qcode0 t16 vdd sg13_lv_pmos w=4u l=0.13u
xw0_17 n0_8 qb0 t17 vdd sg13_lv_pmos w=4u l=0.13u
xw0_18 n0_9 qcode0 t18 vdd sg13_lv_pmos w=4u l=0.13u
xw0_19 n0_9 qb0 t19 vdd sg13_lv_pmos w=4u l=0.13u
xw0_20 n0_10 qcode0 t20 vdd sg13_lv_pmos w=4u l=0.13u
xw0_21 n0_10 qb0 t21 vdd sg13_lv_pmos w=4u l=0.13u
xw0_22 n0_11 qcode0 t22 vdd sg13_lv_pmos w=4u l=0.13u
xw0_23 n0_11 qb0 t23 vdd sg13_lv_pmos w=4u l=0.13u
xw0_24 n0_12 qcode0 t24 vdd sg13_lv_pmos w=4u l=0.13u
xw0_25 n0_12 qb0 t25 vdd sg13_lv_pmos w=4u l=0.13u
xw0_26 n0_13 qcode0 t26 vdd sg13_lv_pmos w=4u l=0.13u
xw0_27 n0_13 qb0 t27 vdd sg13_lv_pmos w=4u l=0.13u
xw0_28 n0_14 qcode0 t28 vdd sg13_lv_pmos w=4u l=0.13u
xw0_29 n0_14 qb0 t29 vdd sg13_lv_pmos w=4u l=0.13u
xw0_30 n0_15 qcode0 t30 vdd sg13_lv_pmos w=4u l=0.13u
xw0_31 n0_15 qb0 v5a vdd sg13_lv_pmos w=4u l=0.13u
xw1_0 n1_0 qcode1 n0_0 vdd sg13_lv_pmos w=4u l=0.13u
xw1_1 n1_0 qb1 n0_1 vdd sg13_lv_pmos w=4u l=0.13u
xw1_2 n1_1 qcode1 n0_2 vdd sg13_lv_pmos w=4u l=0.13u
xw1_3 n1_1 qb1 n0_3 vdd sg13_lv_pmos w=4u l=0.13u
xw1_4 n1_2 qcode1 n0_4 vdd sg13_lv_pmos w=4u l=0.13u
xw1_5 n1_2 qb1 n0_5 vdd sg13_lv_pmos w=4u l=0.13u
xw1_6 n1_3 qcode1 n0_6 vdd sg13_lv_pmos w=4u l=0.13u
xw1_7 n1_3 qb1 n0_7 vdd sg13_lv_pmos w=4u l=0.13u
xw1_8 n1_4 qcode1 n0_8 vdd sg13_lv_pmos w=4u l=0.13u
xw1_9 n1_4 qb1 n0_9 vdd sg13_lv_pmos w=4u l=0.13u
xw1_10 n1_5 qcode1 n0_10 vdd sg13_lv_pmos w=4u l=0.13u
xw1_11 n1_5 qb1 n0_11 vdd sg13_lv_pmos w=4u l=0.13u
xw1_12 n1_6 qcode1 n0_12 vdd sg13_lv_pmos w=4u l=0.13u
xw1_13 n1_6 qb1 n0_13 vdd sg13_lv_pmos w=4u l=0.13u
xw1_14 n1_7 qcode1 n0_14 vdd sg13_lv_pmos w=4u l=0.13u
xw1_15 n1_7 qb1 n0_15 vdd sg13_lv_pmos w=4u l=0.13u
xw2_0 n2_0 qcode2 n1_0 vdd sg13_lv_pmos w=4u l=0.13u
xw2_1 n2_0 qb2 n1_1 vdd sg13_lv_pmos w=4u l=0.13u
xw2_2 n2_1 qcode2 n1_2 vdd sg13_lv_pmos w=4u l=0.13u
xw2_3 n2_1 qb2 n1_3 vdd sg13_lv_pmos w=4u l=0.13u
xw2_4 n2_2 qcode2 n1_4 vdd sg13_lv_pmos w=4u l=0.13u
xw2_5 n2_2 qb2 n1_5 vdd sg13_lv_pmos w=4u l=0.13u
xw2_6 n2_3 qcode2 n1_6 vdd sg13_lv_pmos w=4u l=0.13u
xw2_7 n2_3 qb2 n1_7 vdd sg13_lv_pmos w=4u l=0.13u
xw3_0 n3_0 qcode3 n2_0 vdd sg13_lv_pmos w=4u l=0.13u
xw3_1 n3_0 qb3 n2_1 vdd sg13_lv_pmos w=4u l=0.13u
xw3_2 n3_1 qcode3 n2_2 vdd sg13_lv_pmos w=4u l=0.13u
xw3_3 n3_1 qb3 n2_3 vdd sg13_lv_pmos w=4u l=0.13u
xw4_0 qset qcode4 n3_0 vdd sg13_lv_pmos w=4u l=0.13u
xw4_1 qset qb4 n3_1 vdd sg13_lv_pmos w=4u l=0.13u

* setpoint filter
xcq qset vss cap_cmim w=14u l=14u

* wire estimates
cwq qset vss 20f
cwa v5a vss 5f
cwb v5b vss 5f
cwo vo vss 5f
cwda da vss 3f
cwdb db vss 3f

.ends q_dac
