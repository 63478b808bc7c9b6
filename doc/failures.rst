Design failures
===============

Each failure met during design is kept here with its cause and its fix. Figures
come from ngspice runs of the schematic at the typical corner unless a corner is
named. Most were made with exploratory decks while a block was designed, not by
the sign-off benches; the open failures at the end quote the sign-off run named
in the README and the first-cut sweeps of the design review.

Biquad core
-----------

Right-half-plane poles read as a plain resonance
   With INV3 and INV4 at 5 um the core showed a clean peak whose phase rose
   through it, so the signed Q was -0.3. Cause: gm4 (about 1.3 mS) exceeded
   gd1 + gm5n + gd4 + gd5 by far more than the 1/u term, so the differential
   half circuit had negative damping. Fix: INV3 and INV4 at 2.6 um, which leaves
   1/Q near -0.29 with INV5's PMOS off and lets the Q rail bring it up.

INV5 needed vq above 0.9 V
   With INV5's PMOS bulk at vdd, body effect raised its threshold by about
   0.1 V, so Q = 10 needed vq near vdd and the rail had no headroom at 1.08 V.
   Fix: INV5 and INV6 PMOS in their own n-well with the bulk at vq.

f0 floor above 200 MHz at ff
   With a 40 kohm floor resistor and a 2/2 um feedback NMOS, ff at 1.32 V gave
   191 MHz with the NMOS off, so the code range could not reach down to 200 MHz.
   Fix: floor resistor 100 kohm and feedback NMOS 3/1 um. ff at code 0 still
   gives about 206 MHz (open, see below).

f0 DAC
------

Steps of 2.8 % at the low codes
   A string of 64 equal segments from the NMOS replica level to vdd gave f0
   steps from 2.8 % at the low codes to 0.8 % at the top. Cause: f0 rises
   faster than linearly with the feedback overdrive near threshold, and the
   string spanned the whole gap to vdd. Fix: a 200 um rppd top resistor that
   leaves the string about a third of the gap, and segments that grow by
   0.8 % each.

Q DAC and Q rail
----------------

Q code window missed one mismatch sample
   With the end currents at 0.2 and 0.73 of the INV4 replica current, Q = 10
   sat at q code 12 at typical, and mismatch sample 2 reached only Q = 6.45 at
   q code 31. Cause: replica, mirror and amplifier offsets move 1/Q by up to
   +0.2 against the typical die, because the Q knob is steep (about 6.6 per
   volt of vq). Fix: end currents at 0.13 and 0.6 of the replica current, so
   the window runs from 1/Q = 0.17 to -0.15 at typical with Q = 10 near code 5.
   All eight samples now trim. The high codes give right-half-plane poles at
   typical, which the trim never visits because it climbs from the low-Q side.

Q DAC codes not monotonic near code 31
   The 0.4 uA load of the rail's setpoint divider through a high-ohmic string
   exceeded the tap span. Fix: string of 20 kohm in all.

Rail divider ratio of 1/3
   The bottom units of the feedback divider were wired in parallel, leaving
   the amplifier tail with 0.04 V. Fix: series units.

Inner loop lost half its gain
   The pass gate followed vq through the follower's gate capacitance. Fix:
   2.9 pF from the follower gate to vss.

Follower in triode at ff
   The pass gate sat only 0.45 V below vdd, so the follower drain fell below
   its source, the outer loop railed and vq was 60 mV high. Fix: a 0.25 V
   level shift (27 kohm carrying 10 uA, bypassed by 0.5 pF) between the
   follower drain and the pass gate.

vq impedance of 180 to 250 ohm
   Short-channel follower output conductance limited the inner loop gain.
   Fix: a long, wide follower at 90 uA, and a 31 kohm drain resistor that also
   brings the inner loop phase margin from 49 to 59 degrees.

Loop gain data misaligned
   The loop gain vectors were computed in the impedance sweep's plot. Fix:
   compute them in the plots of the two probe runs.

Output buffer
-------------

Plain PMOS follower failed three budgets at once
   A follower wide enough for the gain (60 um) loaded the core with 43 fF, and
   IM3 stayed near -57 dBc at every width because the load swung the follower
   current by about 33 %. Fix: an NMOS shunt device fed from the follower
   drain carries the load current, and the follower shrinks to 28 um.

Follower in triode at the negative peak at ss
   The follower drain sat at the shunt gate voltage. Fix: a 40 mV level shift
   (10 uA in 4 kohm, bypassed by 1 pF).

Feed-forward capacitor against peaking
   A capacitor from the output to the follower drain lowered the peaking but
   brought IM3 to -46 dBc, because its current reaches the follower. It was
   removed.

Benches
-------

Step transient of 70 s
   The trim's confirming step ran 420 ns at 20 ps steps. Fix: 170 ns at 50 ps
   steps, which still resolves 40 points in a 200 MHz period.

Open failures
-------------

f0 spread over corners
   At one code, f0 at ss 1.08 V against ff 1.32 V (27 C) differs by 2.4 to
   2.9, against a budget of 1.75. ss reaches only 195.6 MHz at code 63, and
   ff gives 236.9 MHz at code 0 (first-cut sweep). Cause: INV1's gm at its
   trip point changes from 2.36 mS at ss to 6.88 mS at ff, and the
   capacitors move with it. Not fixed in the first cut.

Q = 10 unreachable at ss
   At ss 1.08 V, 27 C, 1/Q stays at 0.34 or above over the whole Q code
   range (first-cut sweep), because gm4 falls with the other conductances
   while w0 Co does not. Not fixed in the first cut.

Feedback PMOS carries little of gf
   At typical, with the codes trimmed, MPF conducts 1.4 uS against 32 uS in
   MNF and 10 uS in the floor resistor. Its bulk sits at vdd while its source
   is near 0.5 V, so body effect raises its threshold to about the trip point,
   and V_CP cannot go below vss. Not changed in the first cut.

Dynamic range of 13 dB
   The dr bench gives 4.3 mV rms of in-band output noise and IM3 near -20 dBc
   at 19 mV rms per tone. Cause: a passband gain of about 48 dB, set by
   u times Q, amplifies the core's own noise, and the cancelled conductances
   depend on the signal level. Not fixed in the first cut.
