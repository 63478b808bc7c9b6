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
* about the follower current density (20 ua in 5.6u, 85 ua in 28u)
xmreplica gate_bias gate_bias replica_source replica_source sg13_lv_pmos w=5.6u l=0.13u

* current sources
* 24x the reference, 480 ua; weak inversion keeps them saturated with 0.24 v across at the peak
xmsourcep outp ibias vdd vdd sg13_lv_pmos w=192u l=0.5u ng=48
xmsourcen outn ibias vdd vdd sg13_lv_pmos w=192u l=0.5u ng=48

* coupling and gate bias
* 2 pf against 50 kohm gives a 1.6 mhz corner and 100 ns settling
xccp inp gatep cap_cmim w=36.5u l=36.5u
xccn inn gaten cap_cmim w=36.5u l=36.5u
* short resistor to keep its parasitic capacitance off the gate
xrbp gate_bias gatep vss rppd w=0.5u l=96u
xrbn gate_bias gaten vss rppd w=0.5u l=96u

* followers
* own n-well, bulk at source; 28u at 85 ua gives about 1.3 ms
* the width is capped by the input capacitance budget, since cgd is about 0.5 ff/um
xmfp drainp gatep outp outp sg13_lv_pmos w=28u l=0.13u ng=4
xmfn drainn gaten outn outn sg13_lv_pmos w=28u l=0.13u ng=4
* 110 ua nominal: follower current plus the 10 ua shift current
* low current density, because the drain sits at only 0.24 v at ff and any sink nonlinearity lands on the follower current
xmdp drainp nbias_drain vss vss sg13_lv_nmos w=44u l=0.5u ng=22
xmdn drainn nbias_drain vss vss sg13_lv_nmos w=44u l=0.5u ng=22

* shunt feedback
* the shunt nmos takes the whole load current around 380 ua, so the follower current stays constant
* The shunt gates are pins of their own, tied to the level-shift nodes at the top level, so the rail bench can break each loop.
xmsp outp shuntp vss vss sg13_lv_nmos w=80u l=0.3u ng=16
xmsn outn shuntn vss vss sg13_lv_nmos w=80u l=0.3u ng=16

* shunt loop compensation
* 1.2 pf on each follower drain makes it the dominant pole: about 58 deg at 240 mhz, against 39 deg at 0.8 ghz without
xcmp drainp vss cap_cmim w=28u l=28u
xcmn drainn vss cap_cmim w=28u l=28u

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
