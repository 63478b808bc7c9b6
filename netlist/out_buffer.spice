* pistune output buffer: ac-coupled pmos source followers with shunt feedback

.subckt out_buffer inp inn outp outn ibias shiftp shuntp shiftn shuntn vdd vss

* bias mirror
* 20 ua reference; l=0.5u matches the current sources
xmbias ibias ibias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xmleg1 nbias_replica ibias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xmleg2 nbias_drain ibias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
* long channel, because the replica sink sees only about 0.15 v at ss and 1.08 v
xmnd1 nbias_replica nbias_replica vss vss sg13_lv_nmos w=20u l=1u ng=4
xmns1 gate_bias nbias_replica vss vss sg13_lv_nmos w=20u l=1u ng=4
xmnd2 nbias_drain nbias_drain vss vss sg13_lv_nmos w=8u l=0.5u ng=2

* replica follower
* 20 ua through 19 kohm puts the outputs about 0.4 v below vdd and lets them track it
xrreplica vdd replica_source vss rppd w=1u l=75u
* about the follower current density (20 ua in 2.5u, 200 ua in 28u)
xmreplica gate_bias gate_bias replica_source replica_source sg13_lv_pmos w=2.5u l=0.13u

* current sources
* 29x the reference, 570 ua; weak inversion keeps them saturated with 0.24 v across at the peak
xmsourcep outp ibias vdd vdd sg13_lv_pmos w=232u l=0.5u ng=58
xmsourcen outn ibias vdd vdd sg13_lv_pmos w=232u l=0.5u ng=58

* coupling and gate bias
* 2 pf against 50 kohm gives a 1.6 mhz corner and 100 ns settling
xccp inp gatep cap_cmim w=36.5u l=36.5u
xccn inn gaten cap_cmim w=36.5u l=36.5u
* short resistor to keep its parasitic capacitance off the gate
xrbp gate_bias gatep vss rppd w=0.5u l=96u
xrbn gate_bias gaten vss rppd w=0.5u l=96u

* followers
* own n-well, bulk at source; 28u at 200 ua gives about 2.3 ms
* the width is capped by the input capacitance budget, since cgd is about 0.5 ff/um
xmfp drainp gatep outp outp sg13_lv_pmos w=28u l=0.13u ng=4
xmfn drainn gaten outn outn sg13_lv_pmos w=28u l=0.13u ng=4
* 210 ua nominal: follower current plus the 10 ua shift current
* The load takes 113 ua peak per side, so 200 ua in the follower holds its current swing near 15 %.
* low current density, because the drain sits at only 0.24 v at ff and any sink nonlinearity lands on the follower current
xmdp drainp nbias_drain vss vss sg13_lv_nmos w=100u l=0.5u ng=50
xmdn drainn nbias_drain vss vss sg13_lv_nmos w=100u l=0.5u ng=50

* shunt feedback
* the shunt nmos takes the load current around 360 ua, so the follower current stays nearly constant
* The shunt gates are pins of their own, tied to the level-shift nodes at the top level, so the rail bench can break each loop.
xmsp outp shuntp vss vss sg13_lv_nmos w=80u l=0.3u ng=16
xmsn outn shuntn vss vss sg13_lv_nmos w=80u l=0.3u ng=16

* shunt loop compensation
* 0.6 pf on each follower drain makes it the dominant pole: about 59 deg at 430 mhz, against 48 deg at 0.9 ghz without
* A larger capacitor lowers the loop gain at 200 mhz (about 2.3 here), which sets the follower's current swing.
xcmp drainp vss cap_cmim w=20u l=20u
xcmn drainn vss cap_cmim w=20u l=20u

* level shift
* 10 ua through 4 kohm lifts the shunt gate 40 mv above the follower drain.
* This keeps the follower saturated at the negative peak at ss and 1.08 v, and the capacitor shorts the shift at signal frequency.
xmshiftp shiftp ibias vdd vdd sg13_lv_pmos w=4u l=0.5u
xmshiftn shiftn ibias vdd vdd sg13_lv_pmos w=4u l=0.5u
xrshiftp shiftp drainp vss rppd w=1u l=15u
xrshiftn shiftn drainn vss rppd w=1u l=15u
xcshiftp shiftp drainp cap_cmim w=25.8u l=25.8u
xcshiftn shiftn drainn cap_cmim w=25.8u l=25.8u

* wire estimates
cwop outp vss 10f
cwon outn vss 10f
cwgp gatep vss 3f
cwgn gaten vss 3f
cwdp drainp vss 3f
cwdn drainn vss 3f

.ends out_buffer
