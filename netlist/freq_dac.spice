* pistune f0 dac: 6-bit rppd string dac referenced to replicas of the feedback devices

.subckt fdac_string8 t0 t1 t2 t3 t4 t5 t6 t7 t8 vss lfirst=2.5u
* each segment 0.8 % longer than the one below, so the f0 steps stay near equal in percent
xr0 t0 t1 vss rppd w=1u l={lfirst}
xr1 t1 t2 vss rppd w=1u l={lfirst*1.008}
xr2 t2 t3 vss rppd w=1u l={lfirst*pow(1.008,2)}
xr3 t3 t4 vss rppd w=1u l={lfirst*pow(1.008,3)}
xr4 t4 t5 vss rppd w=1u l={lfirst*pow(1.008,4)}
xr5 t5 t6 vss rppd w=1u l={lfirst*pow(1.008,5)}
xr6 t6 t7 vss rppd w=1u l={lfirst*pow(1.008,6)}
xr7 t7 t8 vss rppd w=1u l={lfirst*pow(1.008,7)}
.ends fdac_string8

.subckt fdac_pmux8 t0 t1 t2 t3 t4 t5 t6 t7 out s0 s0b s1 s1b s2 s2b vdd
* pmos pass devices for taps between 0.7 V and vdd, on with the gate low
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
.ends fdac_pmux8

.subckt fdac_nmux8 t0 t1 t2 t3 t4 t5 t6 t7 out s0 s0b s1 s1b s2 s2b vss
* nmos pass devices for taps below 0.2 V, on with the gate high
xa0 t0 s0b a0 vss sg13_lv_nmos w=0.3u l=0.13u
xa1 t1 s0 a0 vss sg13_lv_nmos w=0.3u l=0.13u
xa2 t2 s0b a1 vss sg13_lv_nmos w=0.3u l=0.13u
xa3 t3 s0 a1 vss sg13_lv_nmos w=0.3u l=0.13u
xa4 t4 s0b a2 vss sg13_lv_nmos w=0.3u l=0.13u
xa5 t5 s0 a2 vss sg13_lv_nmos w=0.3u l=0.13u
xa6 t6 s0b a3 vss sg13_lv_nmos w=0.3u l=0.13u
xa7 t7 s0 a3 vss sg13_lv_nmos w=0.3u l=0.13u
xb0 a0 s1b b0 vss sg13_lv_nmos w=0.3u l=0.13u
xb1 a1 s1 b0 vss sg13_lv_nmos w=0.3u l=0.13u
xb2 a2 s1b b1 vss sg13_lv_nmos w=0.3u l=0.13u
xb3 a3 s1 b1 vss sg13_lv_nmos w=0.3u l=0.13u
xc0 b0 s2b out vss sg13_lv_nmos w=0.3u l=0.13u
xc1 b1 s2 out vss sg13_lv_nmos w=0.3u l=0.13u
.ends fdac_nmux8

.subckt freq_dac fcode5 fcode4 fcode3 fcode2 fcode1 fcode0 vcn vcp vdd vss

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

* replica trip point
* inv1 at one eighth, self-shorted, so trip tracks the core input and output level
xrtn trip trip vss vss sg13_lv_nmos w=2u l=0.3u
xrtp trip trip vdd vdd sg13_lv_pmos w=2u l=0.2u

* replicas of the feedback devices
* mnr at four times mnf's width runs near threshold at the string current, so code 0 leaves mnf just on
xmnr nref nref trip vss sg13_lv_nmos w=12u l=1u ng=2
xmpr trip pref pref vdd sg13_lv_pmos w=4u l=2u

* upper string from the nmos replica level toward vdd
xsu0 nref u1 u2 u3 u4 u5 u6 u7 u8 vss fdac_string8 lfirst=2.530u
xsu1 u8 u9 u10 u11 u12 u13 u14 u15 u16 vss fdac_string8 lfirst=2.697u
xsu2 u16 u17 u18 u19 u20 u21 u22 u23 u24 vss fdac_string8 lfirst=2.874u
xsu3 u24 u25 u26 u27 u28 u29 u30 u31 u32 vss fdac_string8 lfirst=3.063u
xsu4 u32 u33 u34 u35 u36 u37 u38 u39 u40 vss fdac_string8 lfirst=3.265u
xsu5 u40 u41 u42 u43 u44 u45 u46 u47 u48 vss fdac_string8 lfirst=3.480u
xsu6 u48 u49 u50 u51 u52 u53 u54 u55 u56 vss fdac_string8 lfirst=3.709u
xsu7 u56 u57 u58 u59 u60 u61 u62 u63 u64 vss fdac_string8 lfirst=3.953u
* top resistor leaves the string about a third of vdd less the replica level
xrtopu u64 vdd vss rppd w=0.5u l=200u

* lower string from the pmos replica level toward vss
xsl0 pref l1 l2 l3 l4 l5 l6 l7 l8 vss fdac_string8 lfirst=2.530u
xsl1 l8 l9 l10 l11 l12 l13 l14 l15 l16 vss fdac_string8 lfirst=2.697u
xsl2 l16 l17 l18 l19 l20 l21 l22 l23 l24 vss fdac_string8 lfirst=2.874u
xsl3 l24 l25 l26 l27 l28 l29 l30 l31 l32 vss fdac_string8 lfirst=3.063u
xsl4 l32 l33 l34 l35 l36 l37 l38 l39 l40 vss fdac_string8 lfirst=3.265u
xsl5 l40 l41 l42 l43 l44 l45 l46 l47 l48 vss fdac_string8 lfirst=3.480u
xsl6 l48 l49 l50 l51 l52 l53 l54 l55 l56 vss fdac_string8 lfirst=3.709u
xsl7 l56 l57 l58 l59 l60 l61 l62 l63 l64 vss fdac_string8 lfirst=3.953u
xrbotl l64 vss vss rppd w=0.5u l=200u

* vcn tap tree
xpu0 nref u1 u2 u3 u4 u5 u6 u7 cn0 fcode0 b0b fcode1 b1b fcode2 b2b vdd fdac_pmux8
xpu1 u8 u9 u10 u11 u12 u13 u14 u15 cn1 fcode0 b0b fcode1 b1b fcode2 b2b vdd fdac_pmux8
xpu2 u16 u17 u18 u19 u20 u21 u22 u23 cn2 fcode0 b0b fcode1 b1b fcode2 b2b vdd fdac_pmux8
xpu3 u24 u25 u26 u27 u28 u29 u30 u31 cn3 fcode0 b0b fcode1 b1b fcode2 b2b vdd fdac_pmux8
xpu4 u32 u33 u34 u35 u36 u37 u38 u39 cn4 fcode0 b0b fcode1 b1b fcode2 b2b vdd fdac_pmux8
xpu5 u40 u41 u42 u43 u44 u45 u46 u47 cn5 fcode0 b0b fcode1 b1b fcode2 b2b vdd fdac_pmux8
xpu6 u48 u49 u50 u51 u52 u53 u54 u55 cn6 fcode0 b0b fcode1 b1b fcode2 b2b vdd fdac_pmux8
xpu7 u56 u57 u58 u59 u60 u61 u62 u63 cn7 fcode0 b0b fcode1 b1b fcode2 b2b vdd fdac_pmux8
xpuc cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 vcn fcode3 b3b fcode4 b4b fcode5 b5b vdd fdac_pmux8

* vcp tap tree
xnl0 pref l1 l2 l3 l4 l5 l6 l7 cp0 fcode0 b0b fcode1 b1b fcode2 b2b vss fdac_nmux8
xnl1 l8 l9 l10 l11 l12 l13 l14 l15 cp1 fcode0 b0b fcode1 b1b fcode2 b2b vss fdac_nmux8
xnl2 l16 l17 l18 l19 l20 l21 l22 l23 cp2 fcode0 b0b fcode1 b1b fcode2 b2b vss fdac_nmux8
xnl3 l24 l25 l26 l27 l28 l29 l30 l31 cp3 fcode0 b0b fcode1 b1b fcode2 b2b vss fdac_nmux8
xnl4 l32 l33 l34 l35 l36 l37 l38 l39 cp4 fcode0 b0b fcode1 b1b fcode2 b2b vss fdac_nmux8
xnl5 l40 l41 l42 l43 l44 l45 l46 l47 cp5 fcode0 b0b fcode1 b1b fcode2 b2b vss fdac_nmux8
xnl6 l48 l49 l50 l51 l52 l53 l54 l55 cp6 fcode0 b0b fcode1 b1b fcode2 b2b vss fdac_nmux8
xnl7 l56 l57 l58 l59 l60 l61 l62 l63 cp7 fcode0 b0b fcode1 b1b fcode2 b2b vss fdac_nmux8
xnlc cp0 cp1 cp2 cp3 cp4 cp5 cp6 cp7 vcp fcode3 b3b fcode4 b4b fcode5 b5b vss fdac_nmux8

* hold capacitors against coupling from the core
xcvcn vcn vdd cap_cmim w=12u l=12u
xcvcp vcp vss cap_cmim w=12u l=12u

* wire estimates
cwvcn vcn vss 20f
cwvcp vcp vss 20f

.ends freq_dac
