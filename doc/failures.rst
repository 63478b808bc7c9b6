Design failures
===============

Each failure met during design is kept here with its cause and its fix. Figures
come from ngspice runs of the schematic at the typical corner unless a corner is
named. Most were made with exploratory decks while a block was designed, not by
the sign-off benches; the open failures at the end quote the sign-off run named
in the README. The first sections hold the failures of the first cut, whose
core hung from vdd; the revision on the core rail follows them.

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

Model bench at its time-out
   In ``.ci/run`` on a clean clone of 116b334 the model bench stopped 29.9
   minutes after its start at tt, ss and ff, at the 30 minute time-out, so
   f0_step and f0_monotonic gave no value. It makes a trim and 128 AC runs
   of the whole macro, each about 13 s with the other benches on the cores,
   most of it the gmin stepping of the operating point; the tails of INV3
   and INV4 added to it. ``minutes = 45`` did not cure it: in CI of 76ae0d6
   the bench was stopped at ss after 45 minutes. Cause: every run solved
   the operating point of the whole macro from nothing, about 1600 Newton
   iterations of gmin stepping (15 s at ss alone), since direct Newton
   iteration never converges on it. Fix: the tester keeps the operating
   point of its last AC run (``.options keepopinfo``) and gives it to the
   next run as nodesets, which takes a nearby code's operating point in
   about five iterations; the model bench sweeps the f0 codes in order,
   each first with one sweep of +-30 % around the step above the last
   peak. A first try with +-10 % held no clear peak at the high codes,
   where Q at the trimmed Q code falls to about 5, so every code fell back
   to the coarse and fine sweeps. The bench then took 13 minutes at tt and 12.5 at ss beside seven
   other runs (signoff sim of the work tree after 76ae0d6), with the same
   trims and step figures as before, and in CI of c8d22c0 it finished at
   every corner, with f0_step and f0_monotonic met. The whole CI run fell
   from 98 to 68 minutes.

Trim of 21 to 30 sweeps
   A trim made 21 to 30 tester sweeps, a coarse and a fine one for most
   codes it tried, each a fresh ngspice run of about 3.3 s at tt, most of
   it spent reading the netlist. Its confirming step started from the
   operating point of another Q code and fell into gmin stepping. In CI of
   2b20e2d each trim took 2.4 to 3.9 minutes, and about 40 bench runs
   make one. Fix: each pass predicts the next code from the measured f0
   and the local slope of ln f0 against code, measures it with one sweep
   of +-30 % around the predicted f0, and keeps it when it lies within
   half a step; the Q search climbs from below by secant. Operating points
   are kept by code and the nearest seeds each run, and every bench starts
   from its trim's. The trim now makes 7 sweeps at tt and 11 at ss and ff
   and takes 44, 67 and 59 s, with the same codes as before (signoff sim
   of the work tree after 2b20e2d, schematic blocks around the extracted
   core).

Records longer than their figures
   The start-up runs went to 12 us for settling times near 2 us, the drift
   step ran 400 ns at 50 ps, and the two-tone runs of the dr bench held a
   1 us window, so the dr bench took about 15 minutes and each start-up
   run 6 to 8. Fix: the start-up record ends at 5 us when every node has
   held its band for 2 us, six time constants of the slowest loop (0.5 MHz
   of unity gain in the rail bench at tt), and otherwise runs again to
   10.5 us, where a node still outside its band prints the record's end and
   fails. The drift step runs 200 ns at 100 ps, where a Q of 30 still falls
   about 23 dB between its windows, and the two-tone window is one period
   of the 2 MHz spacing. At tt the dr bench gives the same figures as
   before (29.54 dB, 13.59 mV per tone) in 6.7 minutes, and the start-up
   runs take under 3 minutes with their trims (signoff sim of the work tree
   after 2b20e2d, extracted core, other blocks as schematics). The whole ``.ci/run`` on a
   clean clone fell from 37.8 minutes (2b20e2d) to 20.5 (9a8e053), and its
   benches from 229 to 118 CPU minutes, every row met as before.

Q codes batched from one operating point
   The model bench first swept 96 codes at one fresh ngspice run each, 7.9
   minutes at tt, most of it reading the netlist (signoff sim of the work
   tree after 644990c, extracted core, other blocks as schematics; the
   timings below are from the same runs and scratch decks made from them). Runs of eight f0 codes
   each, the code pins altered between analyses, took it to 5.0 minutes
   with the same step figures, but a run of eight Q codes took 52 s against
   about 26 s for eight single runs: each operating point starts from the
   nodesets of one code, and the Q rail moves the whole operating point
   from one Q code to the next. At ss, -40 C, even a single run from the
   neighbouring Q code mostly fell into gmin stepping, about 9 s a code.
   Fix: f0 codes in runs of eight, each swept over 60 to 600 MHz so that no
   f0 need be predicted, and Q codes one a run from the neighbour's
   operating point, the f0 codes and the two halves of the Q codes in three
   testers at once. The bench takes 4.7 minutes at tt.

Planted fault without a figure
   With the f0 code bits reversed, the trim missed its window at every
   corner, so the model bench gave no value and signoff did not count the
   fault as caught (no item went from pass to fail). Fix: the bench sweeps
   at the trim's last codes when the trim fails. Under the fault at ss it
   then prints steps of 53.4 and -54.4 % and a model error of 49.8 %, and
   misses f0_step, f0_monotonic and model_f0 (signoff sim of a patched copy
   of the work tree after 644990c).

Model sweep without a clear peak at ss
   The model's AC sweep of all f0 codes at once ran from 80 to 500 MHz,
   and at ss f0 code 0 with the trimmed Q code, where the fit gives f0 near
   103 MHz and 1/Q near -0.59 (right-half-plane poles with a Q of 1.7), the
   response at 80 MHz lay less than 3 dB under the peak, so the bench
   stopped with no clear peak (signoff sim of the work tree after 644990c,
   figures from the model's fit to the extracted core). Fix: 40 MHz to 1 GHz.

make trim on a fresh clone
   ``make trim`` failed at once on a fresh clone, since it did not build
   the layout that the configuration names, then asked for the 8 mismatch
   samples as well and showed nothing while it ran. Fix: the target builds
   the layout, makes one trim at the corner asked for (``--samples 0``),
   prints each pass line from the run's log as it is written, and checks
   FCODE and QCODE before it starts.

Drawn core judged on the schematic
   ``signoff/biquad.toml`` counted its f0 row as met on the schematic,
   since the trim bench listed all six blocks and five have no layout.
   Fix: the bench lists only ``biquad``, and the tester includes the
   schematic under ``netlist/`` of every block that signoff's netlist does
   not define.

dr bench read IM3 at a fixed level
   The dr bench took the -40 dBc level from one run at 2 mV of input by the
   slope-3 rule, where IM3 was -27.6 dBc, the gain 0.5 dB compressed and the
   slope 2.6 (R29). Fix: the first level is 1 mV, the next the slope-2
   prediction of -40 dBc, stepped by 1.4 until two levels bracket it (four
   at most), and the level is interpolated in dB between them; both levels
   are printed. In CI of 400a7ec they are 0.633 mV (-45.40 dBc) and 1 mV
   (-37.89 dBc).

IM3 split did not add up
   The first cut of ``im3_split`` summed the groups' third-order currents
   to well short of the core's own product (the exact figure was not kept).
   Two causes: ngspice's
   capacitor currents in a transient with a fixed step lag the node
   voltages by half a step, so the replayed currents of the capacitive
   groups held a linear part at the wrong phase; and the fit of the lines
   left out the even products near 2 and 400 MHz, which a least-squares
   fit over a finite window lets leak into the odd ones. Fix: the replay runs at half the step and keeps the midpoint
   samples, and the fit takes the even products too. The groups now leave
   2.4 % unexplained at 197 MHz, against 2.3 % for the whole core replayed
   at once (``make split`` on d3654e6, extracted core).

Model bench stopped at a Q code with 1/Q near zero
   With the present taper ff trims to f0 code 9, and the model bench's Q
   sweep at that code met Q code 19 with a band of about 0.3 MHz. The
   trim's sweeps, 0.29 % apart, could not settle the sign of a Q near 700,
   so the bench stopped and the model rows went unmeasured at ff (CI of
   ab5d8da). Fix: such a code is measured again with a sweep of +-5 % for
   the peak and one of +-0.5 % at 0.001 % spacing for the band, which gives
   1/Q = 0.00074 there, between its neighbours' 0.0145 and -0.0131 (model
   bench at ff on 5925cd3, extracted core).

Model f0 off by up to 22 % away from the corner of its set
   Each process's coefficient set was fitted by the model bench at its own
   locked corner and judged only there. With the sets of CI of 5925cd3, the
   model bench's rows at other supplies and temperatures gave 22.053 % at
   ss, 1.32 V and -40 C, 15.166 % at tt, 1.08 V and 85 C, 13.410 % at ff,
   1.08 V and 85 C, and 4.497 % at ss, 1.08 V and 27 C, against 3 %
   (``signoff sim signoff/pistune.toml model`` on 5980e8d, extracted core).
   Cause: the model had no temperature or supply term, while f0 at a fixed
   code moves 7 to 12 % for each 0.12 V of supply and, at the upper codes,
   about 9 % between -40 and 85 C. Fix: ln f0 takes terms in t, t², s, s²
   and t s, each a quadratic in the f0 code, fitted for each process to the
   extracted core at 1.08, 1.2 and 1.32 V and -40, 27 and 85 C (``make
   model-fit``); the cards ship in ``model/pistune_bq.lib``. The compiled
   model is now within 0.260 % at those 27 points.

Revision on the core rail
-------------------------

The entries below were met while the core was moved onto the core rail and
rescaled. Unless a run is named, they come from exploratory decks of the core
with ideal stand-ins for the blocks not yet built, at 27 C.

Feedback capacitance of INV1 took half of 1/Q
   With INV1 at 240 um per device, the core without INV3 to INV6 read
   1/Q = 1.25, against about 0.3 from (1 + Ct/Co)/u. Cause: the gate-drain
   capacitance of INV1 (about 0.2 pF with the feedback devices) bridges the
   Rm amplifier's output to its input, and its current times gm1 adds
   Cf gm1/(w0 Co Ct), about 0.5, to 1/Q. Fix: the differential signal's
   feedback capacitance is neutralized by cross-coupled capacitors.

MIM neutralization drifted over the corners
   A 12 um square cap_cmim from each output to the opposite input cancelled
   the feedback capacitance at tt, but moved 1/Q by -0.08 at ss and +0.04 at
   ff with INV5 and INV4 unchanged, since the MIM moves by 10 % at the
   corners and the gate overlap does not. Fix: half-size copies of INV1,
   held off with source and drain on the opposite output, whose overlap
   tracks INV1's.

Q rail headroom at ss with INV5 at 0.2 V of overdrive
   With INV5's PMOS at 32 um and 0.5 um, Q = 10 at ss needed vq near 1.15 V
   at a 1.08 V supply, because the output level (0.41 V) and the PMOS
   threshold both rise at ss. Fix: INV5's PMOS at 96 um and 1 um, which
   reaches the window at lower overdrive. The overdrive at the trimmed code
   is about 0.12 to 0.15 V, below the 0.2 V asked for, and stays open.

Reference current low at ss
   The constant-gm reference gives 16.3 uA into the INV1 replica at ss 27 C
   and 28.6 uA at ff, against 22.2 uA at tt, so gm times R of the replica is
   4.0 at ss, 4.5 at tt and 4.8 at ff. About 7 % of it is supply
   sensitivity: at tt the current is 20.3 and 23.8 uA at 1.08 and 1.32 V.
   Longer NMOS in the reference made it worse (17 % down at 1.08 V). Not
   fixed; the Q window and the f0 code range were widened instead (below).

Q window too high at ss with the real core rail
   With the core rail in place of an ideal one, the extracted core at ss
   read 1/Q from 0.46 at Q code 0 to 0.11 at code 31, so ss trimmed to
   Q = 8.8 at the last code. Cause: the low reference current at ss lowers u,
   and 1/Q = A x - B/x puts ss above tt by about 0.1 at every code. Fix:
   INV3 and INV4 25 % wider than the first sizing, the high-Q end of the Q
   DAC at 1/11 of an INV4 finger current per INV5 finger, and the low-Q end
   at 2 per finger.

f0 code near the top at ss
   With the real core rail, ss trimmed at f0 code 61 and ff at 15. Fix: the
   string current from one eighth to 0.15 of the reference unit, which moves
   every corner about six codes down.

Output buffer shunt loop at 39 degrees
   The new rail bench broke the buffer's shunt feedback with Tian's method
   and found 39 degrees at 0.8 GHz. Fix: 1.2 pF of MIM on each follower
   drain as the dominant pole, which gives 56 to 59 degrees near 240 MHz
   over the corners in a bench of the buffer alone.

Core locked into a limit cycle after power-up
   The startup bench at tt never settled in the sign-off run of 3f83b17: the
   outputs swung 1.2 V differential at 160 MHz until the run timed out. The
   core alone on ideal rails did the same after a 0.1 V input kick at the
   trimmed codes, while a 20 mV kick decayed. The damping of a forced swing
   at a fixed common mode stayed positive, but under a large swing the mean
   of the outputs rose by 85 mV, and 35 mV above the trip point the
   small-signal damping was already negative. Cause: INV5's 4 um NMOS left
   its conductance to the PMOS, which fell by 6 mS/V as the common mode rose,
   while that of INV4, NMOS-heavy, grew by as much. Fix: INV3 and INV4 at a
   p/n of 3.7 (39 and 144 um) and INV5 and INV6 with a 20 um NMOS beside a
   64 um PMOS, each with its conductance minimum against the common mode near
   the trip point. The net conductance now moves by less than 0.1 mS over
   0.1 V of common mode, against 0.43 mS over 35 mV before, and kicks of up
   to 0.8 V decay at Q near 20 at tt, ss and ff from -40 to 85 C. INV5 and
   INV6 at 0.5 um, tried first, locked again at 0 C and at ss -40 C.

Extracted core missed Q at ss after the rebalance
   With INV3 and INV4 first at 34.5 and 129 um, the schematic trimmed at
   every corner, but the extracted core at ss ended at Q code 31 with
   Q = 7.94 and f0 code 58 (``signoff run signoff/biquad.toml``), since the
   larger devices and their wiring add output capacitance, which lowers u
   and f0. Fix: INV3 and INV4 11 % wider and the f0 string current from
   0.15 to 0.17 of the reference unit. The extracted core then trims at f0
   codes 27, 55 and 9 and Q codes 13, 26 and 5 at tt, ss and ff.

Layout off the 5 nm grid
   INV3 and INV4 at 38.3 and 143 um gave fingers of 2.553 and 9.533 um, and
   the rows centred on them left metal and vias off the drawing grid (DRC
   Offgrid errors). Fix: 39 and 144 um, fingers of 2.6 and 9.6 um.

Rail bench read loop probes as variables
   ``vp_$loop#branch`` was parsed as the variable ``loop#branch``. Fix:
   ``i(vp_$loop)``. The impedance figures of vq were also read from a plot
   that a later sweep had replaced; they are now printed right after their
   own sweep.

Loop gain at ss, -40 C
   The rail bench at ss printed no phase margin, because the inner loop of
   the Q rail at Q code 0 never reaches unity gain (at most 0.85): vq is
   near vdd there and the pass device is in triode. Fix: the bench reports
   such a loop as having no crossover, stable by the small-gain theorem, and
   takes the lowest margin over the loops that cross; its measures still
   fail for any other loop that finds no crossing.

Lowest f0 step at tt
   The step between f0 codes 0 and 1 was 1.504 %, over the 1.5 % limit.
   Fix: the lowest 24 string segments up to 12 % shorter.

Start-up transients slower than the time-out
   The 20 us start-up transients timed out at tt and at 0 C, because the
   core was oscillating (above) and held the time step near 0.2 ns. Fix:
   the limit cycle at tt, and the transient stops at 12 us, past the 10 us
   limit.

Limit cycle at ss, -40 C
   With the 27 C codes at ss 1.08 V and -40 C the start-up transient never
   settled, and the whole macro locked into a 1.16 to 1.18 V peak-to-peak
   oscillation at 161 MHz after a 1 V differential input kick of 2 ns,
   while a 0.1 V kick decayed (tree of 7ef6179, extracted core). The
   inverters there run in weak inversion, where the current of INV3 and
   INV4 grows faster than linearly with the swing: the cross pair's
   negative conductance rose with amplitude, and once the swing was large
   it outgrew the losses. The balance of the conductance minima against the
   common mode, which fixed the same lock at 27 C, does not reach -40 C.
   Fix: the sources of INV3 and INV4 meet on tails, 50 ohm of rppd to vc
   and 70 ohm to vss. The tails carry no differential signal, so gm4 keeps
   its small-signal value, but under a large swing they hold the pair's
   total current, and the negative conductance falls with amplitude. The
   tails take overdrive from the pair, so INV3 and INV4 are 1.08 times
   wider (42.15 and 155.55 um), and Co's MIM is 22 um square (0.73 pF),
   which keeps the trimmed f0 codes near the middle of the DAC. On the
   extracted core a 1 V kick at ss -40 C with the 27 C codes 51 and 27
   now decays from 0.102 V peak-to-peak 50 ns after the kick to 5 uV
   250 ns after it (the whole macro, a scratch deck of 300 ns driven by
   the tester). Kicks of 0.3 and 2 V decayed as fast with the first
   drawing at 1.2 times the width, and 1 V kicks with the pair rescaled
   to 1.12 and 1.05 times.
   Three sizings met on the way, in exploratory runs of the extracted core
   with the cross pair rescaled in its netlist and in a first drawing: 1.3
   times the width with 95 and 154 ohm tails ran out of Q codes at ss (code
   31 gave Q = 6.57); 1.4 times the width with the smaller Co
   over-cancelled at ff (Q = 18.7 at Q code 0); and 1.2 times the width,
   drawn, trimmed at tt, ss and ff but left ss transistors with bcs
   passives at Q = 18.4 at Q code 0, so that the trim failed at that
   crossing. The Q DAC's window is barely wider than the spread of the
   needed 1/Q between ss with wcs passives and ss with bcs passives, so
   the width is set between the two.

Tail bars off the 5 nm grid
   The first drawing of the tails put the cross pair's three metal2 bars at
   a sixth, a half and five sixths of a 3.64 um finger, so their via pads
   left the drawing grid (DRC Offgrid on metal1, metal2, via1 and via2).
   Fix: the bar positions are snapped to the grid in ``layout/biquad.py``.

Co units cut off from vss
   When Co's MIM shrank from 26 to 22 um its blocks stayed centred in the
   slots of Cd's size, and the strap that joins their bottom plates to the
   dummy ring stopped 2 um short: LVS found one bottom plate a side on a
   net of its own. Fix: the strap runs to the top edge of the slot, not of
   the block.

Core rail
~~~~~~~~~

Inner loop at 51 degrees
   With the Q rail's 0.5 pF level-shift bypass, the pass-gate loop had 51
   degrees at tt. Fix: 0.15 pF.

Mirror units out of saturation at ff
   An 8 um PMOS unit needed 0.24 V at ff 85 C. Fix: units of 32 um (PMOS) and
   16 um (NMOS) at 1 um, at most 0.165 V.

Follower in triode at ff
   With a 15 kohm level shift the follower had 0.14 V across it against a
   0.20 V saturation voltage at ff 85 C, and vc rose to 12.5 ohm at 10 MHz.
   Fix: 21 kohm.

Start-up shown by a ramp alone
   A supply ramp started the reference even without its start-up circuit,
   because the ramp couples into it. Fix: the start-up circuit is shown by
   holding the reference at zero and releasing it; without the injector the
   reference stays at zero at tt and at ss -40 C.

f0 DAC
~~~~~~

String current followed vdd
   The string current moved 3 % with vdd through the channel-length
   modulation of the nbias unit. Fix: an NMOS cascode gated from vc, 1.1 %.

No tap tree for V_CP
   A PMOS whose source sits at the trip point (0.32 to 0.41 V) with a
   threshold near 0.5 V cannot conduct with its gate at or above vss, so no
   string current can flow below it. V_CP is the MPF replica's own gate, and
   MPF carries about 0.1 % of gf.

Step search too coarse
   A 200 points per decade grid (1.16 % spacing) cannot resolve steps of
   1.1 %. The DAC was sized with a coarse sweep and a fine one of 161 points
   over 2 % with a parabola through the peak, as the tester does.

Steps over 1.5 % cold at high supply
   The string was tapered for steps of 1.1 to 1.3 % at tt and 27 C. With
   the Q code of the 27 C trim, the first steps reached 1.721 % at ff,
   1.32 V and -40 C, 1.667 % at tt and 1.609 % at ss at the same supply and
   temperature, and 1.553 % at ff, 1.32 V and 27 C, so 11 of the 27 process,
   supply and temperature points missed 1.5 % (schematic core, ``make
   steps`` on e30b78b). Cause: f0 spans more of the code range when cold.
   MNF's conductance at code 0 holds over temperature, because the
   replica's overdrive and the string offset both rise as the mobility
   falls, but at code 63 it falls from 1.63 to 1.30 mS between -40 and
   85 C (tt, 1.2 V), because the string current times rppd rises only 1.5
   times while the mobility falls about 1.9 times. The reference's rise
   with vdd widens the span a little more. A taper set at one point scales
   its steps with that span. Fix: segment lengths set from f0 against tap
   resistance in 54 sweeps (schematic and extracted core, 27 points each),
   so that the worst step over all points is the same at every code, with
   the offset and the string's total unchanged. The schematic core now
   gives 1.203 to 1.470 % as its largest steps over the 27 points (``make
   steps``, schematic half, on 58f9ddd). A
   replica at half the width, with the offset cut to keep the conductance
   at code 0, widened the span (2.475 against 2.420 at ff, 1.32 V and
   -40 C) and was not kept.

Q DAC and Q rail
~~~~~~~~~~~~~~~~

Replica mirror without headroom at ss
   The first cut's PMOS mirror into the replica sources had about 50 mV at
   ss. Fix: each end of the window has a level cell whose comparator drives a
   PMOS pass device until the replica's drain sits at the trip point.

Level loops oscillated
   With 0.15 pF at the pass gates the level cells had -60 to +17 degrees.
   Fix: 1.5 pF, which keeps each loop below the comparator's mirror pole.

Follower range over the corners
   A resistive level shift could not serve both ss (pass device near
   dropout) and ff (follower headroom). Fix: the follower drain is held near
   0.25 V by an NMOS cascode and folded up to the pass gate.

Divider current through the tap tree
   The rail's 0.4 uA divider current through 1 um switches and a 124 kohm
   string moved the middle codes by 13 mV. Fix: 4 um switches and 31 kohm.

Revision for dynamic range
--------------------------

The entries below come from the revision for dynamic range. The split and the operating point are
the benches ``im3_split`` and ``core_point`` outside CI (``make split``,
``make point``) on commit d3654e6, the extracted core at tt and 27 C with
every block at its trimmed codes (f0 code 23, Q code 17). The three attempts
were dr runs of the schematic core with the new output buffer, each with its
own trim at tt (``signoff sim signoff/pistune.toml dr --corner tt
--schematic``) and the trims at ss and ff for the code margins, on scratch
trees of 9d5140f that were not kept. On that tree the unchanged schematic core
trims about 4 f0 codes lower than the extracted one at tt. The overdrive, vq,
u and Q0 beside each come from the benches ``core_point`` and ``review`` at
tt on the same trees (``--schematic``), and Q from their trims.

The IM3 came from Rf, not from the cancelling network
   The plan put the IM3 in INV3 to INV6, near threshold at vc = 0.852 V. The
   split replays each group of devices alone with the pins of the two-tone
   run (0.886 mV in, 12.99 mV rms per tone, -39.85 dBc at 197 MHz) and maps
   its third-order current to the output: Rf (MNF, MPF and RF0) gives
   -39.95 dBc and 90 % of the total, INV1 and INV2 -57.6 dBc (7.7 %), INV3
   and INV4 with their tails -46.9 dBc at right angles to the rest (-1.4 %),
   INV5 and INV6 -61.6 dBc (1.4 %), the rails -67.6 dBc, the output buffer
   -85.9 dBc, the neutralization -84.6 dBc and the MIM -91.2 dBc; 2.4 % is
   left unexplained. Replayed with the pins' common mode removed, Rf falls
   to -51.3 dBc (scratch replay of the split of 9d5140f): most of its IM3
   is MNF's second-order term mixing the even-order common mode of the
   outputs (0.26 mV at 2 MHz, 0.06 mV at 400 MHz), which no loop holds at
   those frequencies. MNF itself runs at 0.145 V of overdrive, where a DC
   fit of the device gives g3/g1 = 3.7 /V^2 and g2/g1 = -4.3 /V, against
   0.58 /V^2 and -2.6 /V at 0.25 V; its length moves the threshold but not
   the linearity at equal overdrive. The output node's conductance rises
   3.6 % at 20 mV of differential offset at tt and 3.3 % at ss, with the
   susceptance nearly still (``core_point``). The lever is MNF's overdrive,
   which the f0 DAC's top at ss bounds, and the outputs' common mode.

Attempt 1: MNF narrowed to 8 um in two fingers
   A narrower MNF needs more overdrive for the same Rf. The schematic gives
   30.70 dB at tt (462.4 uV rms of noise, 15.86 mV rms per tone) against
   28.71 dB for the schematic core unchanged (463.8 uV, 12.64 mV, codes 19
   and 12; ``signoff sim signoff/pistune.toml dr --corner tt --schematic``
   on d3654e6) and 29.44 dB for the extracted core. MNF's overdrive rises
   from 0.128 to 0.177 V on the schematic at tt, with vq at 1.011 V in both
   and Q/Q0 at 11.5 against 11.6 (Q 9.73 over Q0 0.846, against 9.97 over
   0.861). The split of this point (15.85 mV per tone) still gives Rf
   75 % (-40.2 dBc), with INV3 and INV4 now 13.5 % (-43.0 dBc). The trims land at f0 codes 32, 60 and 15 and Q codes 12,
   14 and 8 at tt, ss and ff: code 60 at ss breaks the rule of four codes
   from either end. Not kept.

Attempt 2: MNF at 9 um in two fingers
   30.81 dB at tt (451.9 uV, 15.69 mV per tone; -40.06 dBc at 1 mV of input
   and -34.76 dBc at 1.405 mV), codes 28, 54 and 11 (Q codes 12, 13, 8).
   MNF at 0.163 V of overdrive, vq 1.011 V, Q/Q0 11.0 (9.38 over 0.853).
   The extracted core trims about 4 codes higher, near 58 at ss, which
   leaves one code for mismatch, and the rail bench shows that the f0
   string's source at the top code already lacks 14 mV of saturation at ss
   (below). For 1.4 dB the margin was not worth it. Not kept.

Attempt 3: attempt 1 with the whole core 1.5 times wider
   INV1 to INV6, the neutralization, MPF, Co, Cd and the core rail's pass
   device at 1.5 times, RF0 at two thirds, to lower the noise: 32.91 dB at
   tt (377.2 uV, 16.68 mV per tone) at 5.709 mW, with codes 32, 60 and 15
   (Q codes 12, 15, 9); MNF at 0.178 V, vq 1.011 V, Q/Q0 11.1 (9.26 over
   0.833), u 5.68 against 5.58 and a coupling of 0.588 against 0.565, both
   on the schematic. The code at ss breaks the margin as in attempt 1,
   and the core would have to be redrawn; at 7 dB short it does not close
   the row. Not kept.

No headroom above vc or the f0 string at ss
   The plan asked to raise vc as far as ss allows, with 50 mV beyond
   saturation on every device hung from vdd at ss 1.08 V, 27 C (R34). The
   rail bench now prints that margin at f0 code 63 and both ends of the Q
   code: at ss (``signoff sim signoff/pistune.toml rail --corner ss`` on
   d3654e6's tree) the core rail's pass device lacks 18 to 23 mV, the f0
   string's source 14 mV, while the replica feed keeps 22 mV. At Q code 0,
   the low-Q end, where vq is asked to come near vdd, the Q rail's pass
   device lacks 364 mV (it keeps 67 mV at Q code 31) and the Q DAC's level
   pass device 447 mV. vc cannot rise at ss without a rail of less drop,
   and neither can the overdrive of MNF. Not fixed.

Output buffer at -43 dBc alone
   At 50 mV rms per tone the output buffer alone gave -43.1 dBc at tt,
   against the plan's -52 (R37). Cause: its followers ran at 85 uA while the
   load took 113 uA peak, so their current swung by more than half. Fix:
   200 uA in each follower, a sink of 100 um, a source of 232 um and a 0.6 pF
   compensation capacitor in place of 1.2 pF, which keeps more of the shunt
   loop's gain at 200 MHz: -61.70 / -60.11 / -61.79 dBc at tt / ss / ff, gain
   -0.34 / -0.48 / -0.29 dB, the loop at 59.4 / 58.6 / 60.3 degrees, for
   0.24 mW (``buffer_tones``, and the rail bench, at each corner). The
   price is a flatter response: on its own the buffer now goes from
   -0.33 dB at 200 MHz to +0.69 dB at 400 MHz, where the old one fell to
   -3.2 dB (an AC run of each buffer's schematic alone into the mixer load
   at tt, a scratch deck that was not kept), so the
   selectivity of the whole macro at tt fell from 24.06 to 22.82 dB, still
   above its 20 dB row (CI of 400a7ec).

Second revision for dynamic range
---------------------------------

The core alone was first judged on an exploration bench, the schematic core
with its rails, V_CN, V_CP and vq from bench sources, V_CN and vq searched
for 200 MHz and Q = 10, .noise over the -3 dB band and two tones at 199 and
201 MHz (a designer's tool outside the project, at tt and 27 C unless a
corner is named). It gives 28.78 dB for the core of 30e99cc and 41.92 dB
with Rf an ideal resistor and INV3 and INV4 at 0.45 of their width without
tails on a 1.0 V rail of their own. Its figures stand behind no row. The
attempts were then built into the macro and run by the dr bench with its
own trim and by the trims at ss and ff.

A complementary Rf needs a common mode the slow corner cannot give
   A triode NMOS and PMOS with equal K cancel each other's dependence on
   the mean of their terminals, but the PMOS conducts with its gate at vss
   only when that mean is near 0.45 V or more. The outputs sit at 0.37 V
   at tt and 0.40 V at ss, at the trip point of INV1 on vc, and at ss
   1.08 V every rail tops out near 0.93 V, so neither vc nor the trip
   point can rise by 0.1 V there. The pair was not built. MPF still
   carries about 0.1 % of gf.

A triode NMOS whose gate follows its own terminals
   The even-order term of MNF is K (Va^2 - Vb^2)/2, the gate's overdrive
   against the mean of its terminals, and the mean moves with the signal
   and with the even-order common mode near 2 and 400 MHz. On the
   exploration bench an ideal source that held each half's gate at V_CN
   plus the mean of its own terminals gave 31.96 dB with the cross pair and
   tails of 30e99cc, and 34.86 dB with the tail-less cross pair on 1.0 V.
   The body effect asks for about 1.5 times the mean (39.0 dB, against 34.2
   and 28.5 at 1.2 and 2.0 times). A passive network cannot give more than
   the mean, but the differential half of it can be had from the outputs
   alone: a gate at 0.8 of its own output and 0.1 of the other gave a
   plateau near 34.5 dB from 0.8 to 0.9 with today's tails. The network is
   a MIM from each output to its own MNF gate (32 um square), a smaller one
   from the other output (10 um square) and 300 kohm of rppd from V_CN, so
   the gate is at V_CN at DC and follows from about 0.3 MHz up; 100 kohm
   left 32.1 dB, since the 2 MHz common mode then leaks to V_CN.
   With the bootstrapped MNF the tails' compression overshoots: the tails
   at 0.45 of their resistance (8.9 um wide) gave 44.6 dB, and 0.35 to 0.55
   of it stayed above 42 dB.

Attempt 1: bootstrapped MNF, tails at 0.45
   The dr bench on the schematic at tt gave 42.24 dB (417.1 uV rms, 54.0 mV
   rms per tone, codes 26 and 19), against 28.71 dB for the schematic core
   of d3654e6. The trims at ss and ff landed at f0 codes 54 and 9, but the
   ss trim ran out of Q codes (Q code 31, Q = 8.44). The gate network puts
   about 0.6 pF more on each output and a one-way feedback of about
   0.06 pF through MNF's gate to source capacitance into the input, so
   the loss to cancel rose, while the weaker tails made the cross pair only
   slightly stronger. Not kept.

Attempt 2: attempt 1 with INV5 and INV6 at 0.875 of their width
   A narrower self-shorted pair needs a higher vq for the same conductance,
   which moves every trim toward the low-Q end. The trims at ss and ff on
   the schematic gave Q codes 15 and below 0 at 0.7 of the width, 24 and 5
   at 0.85, 29 and 8 at 0.9, and 26 and 6 at 0.875, which was kept. The
   schematic met all 16 rows at tt, ss and ff with mismatch (``signoff run``
   of a configuration without the core's layout): dr 41.74 dB (421.4 uV,
   51.5 mV per tone), codes 26 / 53 / 9 and Q codes 14 / 26 / 6. The
   extracted core then failed its trim at ss at f0 code 59 and Q code 31
   (Q = 5.74), and trimmed at Q code 12 at ff. On the exploration bench the
   extracted core at ss needs vq of 0.70 V for Q = 10 against 0.90 V on the
   schematic: INV5 sits near threshold at ss, so the wiring's usual loss
   costs more vq than before (for the core of 30e99cc, 0.90 V extracted
   against 0.98 V on the schematic), and the Q DAC's high-Q end at ss is
   0.86 V. Not kept.

Attempt 3: attempt 2 with Co's MIM at 11 um square
   The extra capacitance of the gate network is taken back out of Co's MIM
   (0.19 pF in place of 0.73 pF on each side), which raises u and lowers
   the loss that the cancellation must meet. In trims of the extracted
   netlist with the MIM units scaled in it, the ss trim landed at Q code 31
   with Co at 16 um, and at f0 code 52 and Q code 24 at 11 um. Widening the
   cross pair by 5 and 10 % instead left the ss trim at Q code 31 (Q 6.14
   and 7.06), since its own capacitance pushed the f0 code to 61 and 62.
   MIM capacitors of 0.06 pF from each output to the other side's input,
   to cancel the feedback through MNF's gate, raised vq at tt by 0.12 V on
   the exploration bench but widened the spread of the Q codes between ss
   and ff (31 and 1 on the extracted netlist), so they were not taken.
   The dr bench gives 40.08 dB on the schematic at tt (458.0 uV, 46.22 mV
   per tone, codes 20 and 7 of its own trim) and 43.10 dB on the
   extracted core, where the trims land at f0 codes 24, 52 and 8 and Q codes
   13, 23 and 8 at tt, ss and ff (CI of 8811b66). Drawn and kept; its
   figures are those of the README.

The dr bench's bracket was too wide to interpolate
   Near the cancellation the IM3 no longer rises at a slope of 2: the first
   level (1 mV) gave -69.15 dBc and the slope-2 prediction then jumped to
   7.5 mV at -36.30 dBc, and the level at -40 dBc was interpolated in dB
   across 33 dB of IM3 (45.43 dB on the extracted core of attempt 2). Fix:
   while neither end of the bracket lies within 1.5 dB of -40 dBc, the
   level interpolated between the two replaces one end, up to five levels
   in all. On the extracted core of attempt 3 the third level (4.086 mV,
   -41.35 dBc) ends the search at 43.10 dB (CI of 8811b66), and a run that
   went on to a fifth level at -40.02 dBc gave 43.17 dB.

Start-up slower with the gate network
   MNF's gates reach V_CN through 300 kohm and about 1.9 pF, a time
   constant near 0.57 us, and the rising outputs lift them by about 0.3 V
   during the ramp. The core now settles 4.7 to 6.3 us after the ramp
   (schematic of attempt 2), against 1.7 to 2.5 us before: inside the
   10 us limit, outside the plan's 5 us budget. The start-up bench now
   also waits for gfp and gfn, and its first record is 10 us long, so that
   a start-up of up to 8 us needs no second record.

Q against vdd
   With the 1.2 V codes held at tt, Q reads 36.0, 13.98, 10.18, 8.88 and
   8.13 and f0 182.4 to 214.5 MHz from 1.08 to 1.32 V (``q_vdd`` on the
   schematic of attempt 2; 34.9 to 8.2 and 181 to 213 MHz before). The
   constant-gm reference's current rises 13 % over that range (0.0697 to
   0.0790 V across its 6.6 kohm), since its PMOS mirror of 1 um sees vdd
   on one drain, and every current mirrored from pbias follows it: vc rises
   20 mV, V_CN 42 mV and vq 70 mV. With every PMOS on pbias moved to an
   ideal 1.2 V (a scratch netlist), the reference and vc hold within
   1 mV, f0 moves only 192.5 to 202.8 MHz, but Q still reads 41.6 at
   1.08 V and 9.10 at 1.32 V: the Q DAC's levels, which hang from vdd
   through their pass devices, sag 48 mV at 1.08 V, and the f0 string's
   own source adds 14 mV to V_CN. The cause is therefore the supply
   rejection of the reference mirror for f0, and the Q DAC's headroom at
   low supply for Q. Not fixed: every row trims at its own supply.

Dynamic range of 30 dB, closed
   Attempt 1 of the revision on the core rail gave 27.1 dB at tt (sign-off
   run of 3f83b17): 445 uV rms of noise, -40 dBc IM3 at 10.1 mV rms per
   tone. Attempt 2, the rebalance of INV3 to INV6 against the common mode,
   gave 28.6 dB on the schematic (455.6 uV, 12.3 mV per tone). Attempt 3,
   INV3 and INV4 11 % wider for the extracted core, gave 30.16 dB (422 uV,
   13.6 mV per tone). The tails that fixed the limit cycle at ss, -40 C,
   gave 29.54 dB (sign-off run of 486fede). The plan then put the cause in
   the cancelling inverters near threshold at vc = 0.85 V. The split of
   the revision showed otherwise (Revision for dynamic range, above): Rf gives
   90 % of the IM3, mostly as MNF's second-order term mixing the outputs'
   even-order common mode, and INV3 to INV6 under 3 %. Its three attempts
   on MNF's overdrive and the core's width reached 30.70, 30.81 and
   32.91 dB on the schematic, none kept. With the new output buffer the
   extracted core gives 29.44 dB: 434.6 uV rms, 12.89 mV per tone,
   -45.40 dBc at 0.633 mV and -37.89 dBc at 1 mV of input. The rest of 10 dB needs the outputs' common mode held near 2
   and 400 MHz, so that MNF's even term has nothing to mix with, and a
   wider overdrive for MNF, which needs a rail with less drop for the f0
   string at ss. Closed by the second revision (above): 43 dB on the
   extracted core at tt, with neither a common-mode loop nor a wider
   overdrive, since the bootstrapped gate takes the common mode out of
   MNF's overdrive.

Dynamic range in steady two-tone operation
------------------------------------------

The dr bench read 42.97 dB at tt (CI of 13fe5cb) from tones fitted 0.1 to
0.6 us after they start. In steady two-tone operation the same die gives
39.94 dB, under the 40 dB of the specification (issue 32: tones for 8.5 us,
fitted over the last 2 us). The figures below are from scratch runs of the
macro at tt with the core extracted from its layout, on cdc0773 and on
trees of it that were not kept, at the tt trim's codes 27 and 14 unless
others are named.

The dr bench fitted the tones before MNF's gates had settled
   When the tones start, each output's mean falls about 1.1 mV within tens
   of nanoseconds, and each MNF gate follows it through its MIM pair (0.84
   of its own output and 0.06 of the other). The gates then return to V_CN
   through 300 kohm, and V_CN dips about 0.5 mV through the f0 DAC's tap
   tree while they do, so the slowest mode has a time constant near 1.1 us.
   The tone gain drifts about 1.5 % with it, and the drift leaks into the
   IM3 lines 2 MHz away. With 2.9 mV in, IM3 over successive 2 MHz periods
   from the tones' start read -45.91, -43.33, -42.01, -41.23, -40.73,
   -40.42, -40.22 and -40.09 dBc (3.6 to 4.1 us), toward -39.90. Fix: each
   record starts with MNF's gates preset (``.ic``) to the voltage from
   which the outputs' fall takes them to V_CN, where they sit in steady
   operation, from two probes of 0.6 us at the first level, and the tones
   are fitted over the record's last microsecond, 2 to 3 us after they
   start, the common period of the two tones, over which every product of
   them is orthogonal to the others. With the preset the same die gave
   -39.87 to -39.85 dBc over 0.5 to 2.5 us. The bench, with one probe and records to 2 us, read
   39.89 dB on the present design (445.4 uV, 44.00 mV rms per tone at
   codes 27 and 14). Rows dr_steady and dr_settled (IM3's change over the
   last 0.5 us, at most 0.1 dB) are the project's own.

A preset from each output's own fall was off by 15 %
   The outputs fall unequally in their first 0.5 us (1.34 and 0.92 mV),
   since the gates' own early offsets move MNF's rectified current, and
   settle equal (1.08 mV each, 3.8 mV in, on the core of attempt 3). Gates preset from each output's own fall started 0.19 and
   0.10 mV from V_CN, and IM3 over windows 0.25 us apart swung 0.5 dB for a
   microsecond. Fix: the preset takes the mean fall of the two outputs.

Records of 2 us were not yet steady on the core of attempt 3
   There the gates still started 0.06 mV below V_CN after the preset, and
   IM3 settled with a time constant near 1.1 us:
   at 2.8 mV in, windows ending at 2, 3 and 4 us read -41.30, -41.18 and
   -41.14 dBc, against -41.13 at 6 us without a preset. Fix: records of
   3 us, IM3 fitted from 2 to 3 us; its change from 1.5 to 2.5 us was
   0.04 dB. In CI of 97f8474, beside the other benches, the first record
   took 25 minutes and signoff stopped the bench at 30 minutes. Fix: the
   bench may run 90 minutes and one ngspice run an hour.

Three attempts, each left out
   On the exploration bench with steady records (the core alone, schematic,
   tt, Q = 10), the dynamic range read 36.41 dB for the present core; the own
   gate MIM at 22, 24, 26, 28, 30 and 40 um square gave 36.66, 38.00, 38.89,
   38.45, 37.38 and 33.97 dB, the cross MIM at 0, 12, 14 and 18 um 28.91,
   40.68, 40.27 and 37.78 dB, and the tails at 0.25 to 0.70 of their first
   resistance 34.79 to 36.21 dB. In steady operation, where the gates are
   back at V_CN while the outputs' mean has fallen, a gate that follows its
   own output less does better. Each attempt was then run on the extracted
   core, its MIM sizes changed in the extracted netlist for the first two.

   1. Cross MIM at 12 um square: 410.8 uV of noise at tt (codes 29 and 15,
      Q 9.77), but the ss trim needed Q code 31 (f0 code 56, Q 10.15), the
      end of the Q DAC, which would widen the miss of q_code_range_ss.
   2. Own MIM at 28 um with the cross MIM at 11 um: the slow mismatch die of
      q_code_range_ss (the sixth draw at ss) reached only Q 6.16 at codes 60
      and 31, against 6.60 at 59 and 31 for the present core.
   3. Own MIM at 26 um, drawn (97f8474): the gate follows 0.77 of its own
      output and 0.08 of the other, the trims land at codes 26 and 12 at tt
      (Q 10.30), 52 and 19 at ss and 8 and 6 at ff, the slow die reaches
      Q 7.83, and the dr bench with records to 2 us read 40.42 dB. But in
      CI of 97f8474 the stretch row q_m40_85 read Q 32.38 at ff and -40 C
      with the 27 C codes, against at most 30 and 24.29 before, and the
      issue asks that every row hold where it held.

   The core stays as on cdc0773, and the rows dr and dr_steady stand in
   ``signoff/pending`` at 39.89 dB.

Open failures
-------------

The figures below come from ``.ci/run`` on a clean clone of the commit
named in each entry, with the core extracted from its layout and the other
blocks as schematics.

Q rail inner loop at fast transistors and slow passives
   At ff with wcs passives, 1.32 V and 27 C, the Q rail's inner loop keeps
   45.7 degrees at Q code 0 (crossing run of d3654e6), inside the 45 degree row but under the 55
   degree budget, since the low-Q end of the wider Q window asks vq for
   about 1.14 V. Not fixed.

Q of 33.5 at ff and -40 C with the 27 C codes
   The stretch row for Q at -40 and 85 C read 33.51 at ff, 1.32 V and
   -40 C (CI of 8811b66, extracted core), against 7.72 to 19.03 before the
   second revision; the ringing there still fell 22.0 dB. The cause was not
   analysed. With the present taper ff trims to codes 9 and 7 in place of 8
   and 8, and the row reads 24.25 there (CI of 5925cd3), so it is met by the
   move of the trimmed codes and not by a fix of its cause.

Feedback PMOS carries little of gf
   MPF carries about 0.1 % of gf, since its source sits at the trip point and
   V_CP cannot go below vss. Not changed.
