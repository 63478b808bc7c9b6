* pistune f0 dac: tapered rppd string on a replica of the feedback nmos, carrying a copy of the reference current

.subckt freq_dac_mux8 t0 t1 t2 t3 t4 t5 t6 t7 out s0 s0b s1 s1b s2 s2b vdd
* pmos pass devices, on with the gate low
* minimum size is enough because the tree carries no dc current
xa0 t0 s0 a0 vdd sg13_lv_pmos w=0.3u l=0.13u
xa1 t1 s0b a0 vdd sg13_lv_pmos w=0.3u l=0.13u
xa2 t2 s0 a1 vdd sg13_lv_pmos w=0.3u l=0.13u
xa3 t3 s0b a1 vdd sg13_lv_pmos w=0.3u l=0.13u
xa4 t4 s0 a2 vdd sg13_lv_pmos w=0.3u l=0.13u
xa5 t5 s0b a2 vdd sg13_lv_pmos w=0.3u l=0.13u
xa6 t6 s0 a3 vdd sg13_lv_pmos w=0.3u l=0.13u
xa7 t7 s0b a3 vdd sg13_lv_pmos w=0.3u l=0.13u
xb0 a0 s1 b0 vdd sg13_lv_pmos w=0.3u l=0.13u
xb1 a1 s1b b0 vdd sg13_lv_pmos w=0.3u l=0.13u
xb2 a2 s1 b1 vdd sg13_lv_pmos w=0.3u l=0.13u
xb3 a3 s1b b1 vdd sg13_lv_pmos w=0.3u l=0.13u
xc0 b0 s2 out vdd sg13_lv_pmos w=0.3u l=0.13u
xc1 b1 s2b out vdd sg13_lv_pmos w=0.3u l=0.13u
.ends freq_dac_mux8

.subckt freq_dac fcode5 fcode4 fcode3 fcode2 fcode1 fcode0 vcn vcp vc pbias nbias vdd vss

* bit inverters
xi0n b0b fcode0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi0p b0b fcode0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi1n b1b fcode1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi1p b1b fcode1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi2n b2b fcode2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2p b2b fcode2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi3n b3b fcode3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi3p b3b fcode3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi4n b4b fcode4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi4p b4b fcode4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi5n b5b fcode5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi5p b5b fcode5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* string current
* the wide diodes divide each 11 ua unit by eight, and the string source takes 0.17 of that
* The string source runs near weak inversion because it has only about 0.17 v across it at ss and 1.08 v.
xbp nlow pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8  $ core rail pbias unit
xbnd nlow nlow vss vss sg13_lv_nmos w=16u l=2u ng=8
xbn cascode nbias vss vss sg13_lv_nmos w=16u l=1u ng=4  $ core rail nbias unit
* the cascode holds the unit near 0.45 v from the core rail and keeps the string current independent of vdd
xbc plow vc cascode vss sg13_lv_nmos w=4u l=0.5u
xbpd plow plow vdd vdd sg13_lv_pmos w=64u l=2u ng=16
xsrc t63 plow vdd vdd sg13_lv_pmos w=11.2u l=2u ng=2  $ 1.92 ua
* the sink returns the string current, which would otherwise pull up the trip replica
xsnk trip nlow vss vss sg13_lv_nmos w=2.8u l=2u  $ 1.92 ua

* trip replica
* one finger each of inv1, self-shorted on the core rail
* It trips about 5 mv below the core outputs, and the string offset absorbs this.
xtn trip trip vss vss sg13_lv_nmos w=4u l=0.3u
xtp trip trip vc vc sg13_lv_pmos w=4u l=0.2u

* feedback nmos replica
* one finger of mnf with its source on the trip replica
xmr nref nref trip vss sg13_lv_nmos w=4u l=1u

* tapered string
* Each tap adds a resistor times the reference current to the replica's overdrive. The lengths grow
* 1.5 to 2.3 % a segment, set for equal worst-case f0 steps over -40 to 85 C and 1.08 to 1.32 V: the
* low codes are steepest cold at high supply and the top codes at ss cold. Each rppd also carries
* about 70 ohm of heads, a quarter micron of body. The offset keeps 0.17 v across the string source
* at ss and 1.08 v.
xroff nref t0 vss rppd w=1u l=96.36u
xr0 t0 t1 vss rppd w=1u l=3.62u
xr1 t1 t2 vss rppd w=1u l=3.69u
xr2 t2 t3 vss rppd w=1u l=3.75u
xr3 t3 t4 vss rppd w=1u l=3.82u
xr4 t4 t5 vss rppd w=1u l=3.89u
xr5 t5 t6 vss rppd w=1u l=3.96u
xr6 t6 t7 vss rppd w=1u l=4.03u
xr7 t7 t8 vss rppd w=1u l=4.10u
xr8 t8 t9 vss rppd w=1u l=4.17u
xr9 t9 t10 vss rppd w=1u l=4.25u
xr10 t10 t11 vss rppd w=1u l=4.33u
xr11 t11 t12 vss rppd w=1u l=4.41u
xr12 t12 t13 vss rppd w=1u l=4.50u
xr13 t13 t14 vss rppd w=1u l=4.58u
xr14 t14 t15 vss rppd w=1u l=4.67u
xr15 t15 t16 vss rppd w=1u l=4.76u
xr16 t16 t17 vss rppd w=1u l=4.85u
xr17 t17 t18 vss rppd w=1u l=4.95u
xr18 t18 t19 vss rppd w=1u l=5.05u
xr19 t19 t20 vss rppd w=1u l=5.15u
xr20 t20 t21 vss rppd w=1u l=5.26u
xr21 t21 t22 vss rppd w=1u l=5.36u
xr22 t22 t23 vss rppd w=1u l=5.47u
xr23 t23 t24 vss rppd w=1u l=5.58u
xr24 t24 t25 vss rppd w=1u l=5.69u
xr25 t25 t26 vss rppd w=1u l=5.81u
xr26 t26 t27 vss rppd w=1u l=5.93u
xr27 t27 t28 vss rppd w=1u l=6.05u
xr28 t28 t29 vss rppd w=1u l=6.18u
xr29 t29 t30 vss rppd w=1u l=6.30u
xr30 t30 t31 vss rppd w=1u l=6.44u
xr31 t31 t32 vss rppd w=1u l=6.57u
xr32 t32 t33 vss rppd w=1u l=6.70u
xr33 t33 t34 vss rppd w=1u l=6.84u
xr34 t34 t35 vss rppd w=1u l=6.98u
xr35 t35 t36 vss rppd w=1u l=7.12u
xr36 t36 t37 vss rppd w=1u l=7.27u
xr37 t37 t38 vss rppd w=1u l=7.42u
xr38 t38 t39 vss rppd w=1u l=7.58u
xr39 t39 t40 vss rppd w=1u l=7.74u
xr40 t40 t41 vss rppd w=1u l=7.90u
xr41 t41 t42 vss rppd w=1u l=8.07u
xr42 t42 t43 vss rppd w=1u l=8.25u
xr43 t43 t44 vss rppd w=1u l=8.43u
xr44 t44 t45 vss rppd w=1u l=8.61u
xr45 t45 t46 vss rppd w=1u l=8.80u
xr46 t46 t47 vss rppd w=1u l=8.99u
xr47 t47 t48 vss rppd w=1u l=9.19u
xr48 t48 t49 vss rppd w=1u l=9.40u
xr49 t49 t50 vss rppd w=1u l=9.61u
xr50 t50 t51 vss rppd w=1u l=9.83u
xr51 t51 t52 vss rppd w=1u l=10.05u
xr52 t52 t53 vss rppd w=1u l=10.28u
xr53 t53 t54 vss rppd w=1u l=10.52u
xr54 t54 t55 vss rppd w=1u l=10.77u
xr55 t55 t56 vss rppd w=1u l=11.02u
xr56 t56 t57 vss rppd w=1u l=11.28u
xr57 t57 t58 vss rppd w=1u l=11.54u
xr58 t58 t59 vss rppd w=1u l=11.81u
xr59 t59 t60 vss rppd w=1u l=12.09u
xr60 t60 t61 vss rppd w=1u l=12.38u
xr61 t61 t62 vss rppd w=1u l=12.66u
xr62 t62 t63 vss rppd w=1u l=12.95u

* vcn tap tree
xmux0 t0 t1 t2 t3 t4 t5 t6 t7 group0 fcode0 b0b fcode1 b1b fcode2 b2b vdd freq_dac_mux8
xmux1 t8 t9 t10 t11 t12 t13 t14 t15 group1 fcode0 b0b fcode1 b1b fcode2 b2b vdd freq_dac_mux8
xmux2 t16 t17 t18 t19 t20 t21 t22 t23 group2 fcode0 b0b fcode1 b1b fcode2 b2b vdd freq_dac_mux8
xmux3 t24 t25 t26 t27 t28 t29 t30 t31 group3 fcode0 b0b fcode1 b1b fcode2 b2b vdd freq_dac_mux8
xmux4 t32 t33 t34 t35 t36 t37 t38 t39 group4 fcode0 b0b fcode1 b1b fcode2 b2b vdd freq_dac_mux8
xmux5 t40 t41 t42 t43 t44 t45 t46 t47 group5 fcode0 b0b fcode1 b1b fcode2 b2b vdd freq_dac_mux8
xmux6 t48 t49 t50 t51 t52 t53 t54 t55 group6 fcode0 b0b fcode1 b1b fcode2 b2b vdd freq_dac_mux8
xmux7 t56 t57 t58 t59 t60 t61 t62 t63 group7 fcode0 b0b fcode1 b1b fcode2 b2b vdd freq_dac_mux8
xmuxg group0 group1 group2 group3 group4 group5 group6 group7 vcn fcode3 b3b fcode4 b4b fcode5 b5b vdd freq_dac_mux8

* vcp from a replica of mpf
* The replica gate settles within a millivolt of vss because its source sits at the trip point.
* There mpf carries about 0.1 % of the feedback conductance at any vcp, and vcp has no tap tree.
xpr vcp vcp trip vc sg13_lv_pmos w=2u l=2u
xprl vcp vss vss rppd w=0.5u l=96u

* hold capacitors
xcvcn vcn vss cap_cmim w=20u l=20u
xcvcp vcp vss cap_cmim w=12u l=12u

* wire estimates
cwvcn vcn vss 20f
cwvcp vcp vss 10f
cwtrip trip vss 5f
cwnref nref vss 5f
cwtop t63 vss 5f
cwcas cascode vss 2f

.ends freq_dac
