* pistune behavioural model: one card a process corner for model/pistune_bq.va, chosen with
* .lib model/pistune_bq.lib tt (or ss, ff), the compiled model loaded with pre_osdi.
* Each set was fitted by the model bench at its own corner alone, in CI of 5925cd3: tt at 1.2 V
* and 27 C, ss at 1.08 V and -40 C, ff at 1.32 V and 85 C. It has no temperature or supply terms.

.lib tt
.model pistune_die pistune_bq
+ f0_a0=19.1688414
+ f0_a1=0.401891804
+ f0_a2=0.00384298558
+ f0_a3=-0.00541182203
+ f0_t0=0
+ f0_t1=0
+ f0_t2=0
+ f0_tt0=0
+ f0_tt1=0
+ f0_tt2=0
+ f0_s0=0
+ f0_s1=0
+ f0_s2=0
+ f0_ss0=0
+ f0_ss1=0
+ f0_ss2=0
+ f0_ts0=0
+ f0_ts1=0
+ f0_ts2=0
+ q_b0=0.115112192
+ q_b1=-0.18879244
+ q_b2=-0.00117234439
+ q_d1=0.276436642
+ q_d2=0.00712326746
+ gain=22.5654523
.endl tt

.lib ss
.model pistune_die pistune_bq
+ f0_a0=18.8134167
+ f0_a1=0.415734155
+ f0_a2=0.0202658515
+ f0_a3=-0.00631109756
+ f0_t0=0
+ f0_t1=0
+ f0_t2=0
+ f0_tt0=0
+ f0_tt1=0
+ f0_tt2=0
+ f0_s0=0
+ f0_s1=0
+ f0_s2=0
+ f0_ss0=0
+ f0_ss1=0
+ f0_ss2=0
+ f0_ts0=0
+ f0_ts1=0
+ f0_ts2=0
+ q_b0=-0.19832746
+ q_b1=-0.10452529
+ q_b2=0.00587243117
+ q_d1=0.451839506
+ q_d2=-0.011246333
+ gain=31.1356187
.endl ss

.lib ff
.model pistune_die pistune_bq
+ f0_a0=19.3631048
+ f0_a1=0.376591233
+ f0_a2=-0.00436782845
+ f0_a3=-0.00648425047
+ f0_t0=0
+ f0_t1=0
+ f0_t2=0
+ f0_tt0=0
+ f0_tt1=0
+ f0_tt2=0
+ f0_s0=0
+ f0_s1=0
+ f0_s2=0
+ f0_ss0=0
+ f0_ss1=0
+ f0_ss2=0
+ f0_ts0=0
+ f0_ts1=0
+ f0_ts2=0
+ q_b0=0.176108624
+ q_b1=-0.205044801
+ q_b2=-0.00691629823
+ q_d1=0.184480924
+ q_d2=0.00692610816
+ gain=15.3600261
.endl ff
