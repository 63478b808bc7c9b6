Design review
=============

The plan was reviewed before design, by reading and hand calculation. Each
finding below names its failing case, its severity, the fix taken in the
design or the reason for none, and the test or run that covers it. The
identifiers R1 to R15 are those of the review of the plan. Cases C1 to C3 come
from a second reading of the plan and were checked against the first-cut
circuit. R16 to R27 come from the review of the first cut and of the revised
plan that put INV1 to INV4 on a core rail, R28 to R37 from the review
of the revision for dynamic range and of the CI time, and R38 to R47 from
the review of that revision's split and of the plan's second revision. R48
to R52 come from a review by reading and hand calculation of the core with
bootstrapped MNF gates, which took the place of the second revision's
complementary Rf, R60 from the f0 steps over the supply and temperature
ranges, and R61 from the model's f0 over the same ranges. Figures quoted
here come from the sign-off benches on the whole macro, with the core
extracted from its layout and the other blocks as schematics, unless a row
says otherwise; the runs are named in the README and in the review sweep
below. Each row quotes the run that covered it when it was closed; the
present figures of every row of the specification are those of the README
(CI of 13fe5cb).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - f0 taps as fractions of vdd give the feedback NMOS 2.6 to 3.9 times
       more overdrive at ff than at ss, so the steps cannot stay under 1.5 %
       at both.
     - serious
     - The f0 string hangs from a replica of the feedback NMOS at a replica
       of the core trip point and carries a copy of the core rail's reference
       current, so each tap sets an overdrive (R16).
     - Review sweep below; rows f0_step, f0_monotonic, f0. f0 met at every
       corner (CI of c8d22c0, extracted core); f0_step and f0_monotonic met
       there, with steps from 0.714 to 1.422 % over the three corners at
       their own temperatures.
   * - R2
     - The transconductance of the inverters may move 2.5 to 5 times over
       process and supply.
     - serious
     - INV1 to INV4 sit on the core rail, so their current follows the
       reference. gm times R of the INV1 replica is 4.0 at ss, 4.5 at tt and
       4.8 at ff (core rail bench, 27 C).
     - Core rail bench at 27 C on a tree before the tails (figures in the
       fix column); not rerun since, as the core rail is unchanged.
   * - R3
     - Magnitude alone cannot tell +B from -B, so a trim could stop on
       right-half-plane poles that read Q = 10.
     - serious
     - The tester returns the complex response and Q is signed from the phase
       slope at the peak. The search climbs from the low-Q side and a step
       transient confirms the final codes.
     - tests/test_trim.py (negative B must fail; 57 tests passed in CI of
       116b334); rows q, q_mismatch, q_0_70, met (sign-off run of 486fede and CI of 116b334, extracted core).
   * - R4
     - A 150 to 260 MHz sweep is narrower than the spread at one code.
     - serious
     - Coarse log sweep from 50 MHz to 1 GHz, then a fine sweep of
       f0 (1 +- 1/2).
     - tests/test_trim.py (peak below and above the fine window, truncated
       fine sweep; passed in CI of 116b334); rows f0 at ss and ff, met
       (sign-off run of 486fede and CI of 116b334, extracted core).
   * - R5
     - g_d' is negative at Q = 10, so budgeting drift on it as a loss puts
       the poles in the right half-plane.
     - serious
     - Drift is budgeted on 1/Q. The Q code sets the supply at which an INV5
       replica carries a chosen fraction of an INV4 replica's current.
     - drift bench at 0 and 70 C; rows q_0_70, ringdown_0_70. Q 7.58 to
       11.65, ringing falling at least 72.4 dB (sign-off run of 486fede and CI of 116b334, extracted core).
   * - R6
     - With 27 C codes the core may oscillate when cold, and a symmetric
       netlist stays balanced even when unstable.
     - serious
     - The start-up bench kicks the input with 1 mV differential during the
       supply ramp.
     - startup bench; rows rail_startup, core_startup. Rails settled in
       1.316 to 1.867 us and the core in 1.672 to 2.308 us at every corner
       and at 0 and 70 C (sign-off run of 486fede and CI of 116b334, extracted core).
   * - R7
     - vq ripple at the 2 MHz tone spacing modulates gm5 and sets IM3.
     - serious
     - Flipped-voltage-follower pass device inside the slow amplifier loop,
       16 pF on vq; z_vq_ohm is 28 ohm at tt. INV5's PMOS runs at 0.23 V
       of overdrive at the trimmed code at tt and 0.09 V at ss (R26).
     - rail bench prints z_vq_ohm; dr bench; row dr. z_vq_ohm 27.0 ohm at
       tt, 38.4 at ss and 23.9 at ff; dr missed at 29.54 dB (sign-off run of 486fede and CI of 116b334, extracted core).
   * - R8
     - A fixed fraction of vdd cannot reach the needed negative g_d' at ss.
     - serious
     - Replica-set Q ratio with both replicas on vc. ss trims to Q = 9.66 at
       Q code 28.
     - row q: met at every corner, ss at Q code 27 of 31 (sign-off run of 486fede and CI of 116b334, extracted core).
   * - R9
     - The rail amplifier's NMOS pair has no input range at the top setpoint
       at ss 1.08 V.
     - minor
     - Matched rppd dividers bring both inputs to 2/3 of the setpoint. The
       divider tap and the amplifier input are the pins fbtap and fb.
     - rail bench at ss: lowest margin 57.8 deg over every loop (sign-off run of 486fede and CI of 116b334, extracted core).
   * - R10
     - A current-sink bleeder adds no conductance and leaves about 1 degree
       of margin at the lightest load.
     - minor
     - The 44 kohm feedback divider is the bleeder.
     - rail bench at both Q code ends; row rail_phase_margin, met at 55.9
       to 57.8 deg (sign-off run of 486fede and CI of 116b334, extracted core).
   * - R11
     - With a fixed gate bias the follower source leaves its current source
       too little headroom at ss, -40 C, 1.08 V.
     - minor
     - The follower gate bias comes from a replica follower whose source sits
       an rppd drop below vdd.
     - tones bench at ss: selectivity 23.35 dB, met (sign-off run of 486fede and CI of 116b334, extracted core). The dr bench
       runs at tt only, as the specification asks, so the follower's
       headroom at ss, -40 C is not covered by a distortion run.
   * - R12
     - One Q step moves f0 by a third of an f0 step, so the trim can
       alternate.
     - minor
     - Hysteresis of a quarter step on each code.
     - tests/test_trim.py (coupled case converges, fails without
       hysteresis); passed in CI of 116b334.
   * - R13
     - The DC latch margin was stated with vq up.
     - minor
     - gm1 + gm5n is about 21 mS against 1.5 gm4 with INV5's PMOS off, a
       figure of the earlier sizing. At the present sizing gm1 + gm5n is
       21.8 mS against 1.5 gm4 = 6.2 mS at tt (review sweep of 76ae0d6, extracted core).
     - startup bench with the kick: the core settles at every corner at 0
       and 70 C and at ss -40 C (sign-off run of 486fede, extracted core);
       before the tails of INV3 and INV4 it locked at ss -40 C
   * - R14
     - The benches cost about 86 CPU minutes before faults.
     - minor
     - signoff spreads the runs over all cores.
     - CI time: 68 minutes in all on 8 cores, 3266 s of it the spec stage
       of pistune and 466 s its planted fault (CI of c8d22c0), after each
       tester run was started from the last operating point; far above
       the 15 minutes planned, since about 40 bench runs each make their
       own trim (open).
   * - R15
     - vq as a fixed fraction of vdd does not hold gm5/gm4.
     - minor
     - Replica-set ratio, as R5. Q against vdd after trim is not yet
       recorded.
     - Not yet run
   * - C1
     - A code stuck at the end of its range with Q = 6.2 is reported as
       converged.
     - serious
     - The trim succeeds only with f0 within 197 to 203 MHz and Q within
       8 to 12, and raises an error naming the codes otherwise.
     - tests/test_trim.py (Q out of reach at the highest code must fail);
       passed in CI of 116b334.
   * - C2
     - Start-up settling measured against the end of the transient passes
       when a DAC or the rail settles in a wrong state.
     - serious
     - vq, V_CN, V_CP and the core outputs are measured against the trimmed
       DC operating point at the run's temperature, and a node that never
       arrives is an error.
     - startup bench: every run arrived within 1 % of its operating point
       (sign-off run of 486fede and CI of 116b334, extracted core).
   * - C3
     - The rail bench opens only the outer loop, so the fast follower loop
       inside the rail is not shown.
     - serious
     - Both rails have two break pairs, and the rail bench reports the lowest
       margin over both loops of each rail and the output buffer's shunt
       loop at both Q code ends. The Q DAC's two level cells hold
       comparator loops, which the rail bench breaks at their pass gates
       too.
     - rail bench; row rail_phase_margin. Q DAC loops (rail bench runs
       of the tree after 7ef6179, before the cross pair got its tails): high-Q level 90.1 to 94.6 deg at
       tt, 71.4 to 77.1 at ss, 122.0 to 127.4 at ff; low-Q level 115.0 at
       tt and 82.0 at ff, and at ss no crossover (loop gain at most
       0.0034: the level's pass device is in triode, so the low-Q end sits
       at the highest vq the supply allows).
   * - R16
     - f0 at one code spreads 2.43 to 2.91 times between ss 1.08 V and ff
       1.32 V, and the ff steps reach 1.55 %.
     - serious
     - INV1 to INV4 sit on the core rail, whose replica of INV1 conducts a
       current from a constant-gm reference on rppd. The f0 DAC's string
       carries a copy of the same current and hangs from a replica of MNF
       at a replica trip point, so each tap sets an overdrive.
     - Review sweep at tt, ss and ff; rows f0, f0_step, f0_monotonic.
       Trim succeeds at tt, ss and ff at f0 codes 23, 51 and 6 (sign-off run of 486fede).
       Review sweep of 76ae0d6 (present sizing, extracted core): spread 1.661 to 1.756
       against 1.75, missed by up to 0.3 % at codes 24 and 32; steps 0.74
       to 1.49 % at 27 C against the 1.0 to 1.4 % budget and a step ratio
       up to 1.40 against 1.18 at the ends of the range (open). Model bench
       at each corner's own temperature: largest step 1.422, 1.348 and
       1.379 % at tt, ss and ff, smallest 0.852, 1.147 and 0.714 %, so
       f0_step and f0_monotonic are met (CI of c8d22c0, extracted core).
   * - R17
     - The in-band noise is 4.3 mV rms because u is about 30 and Co about
       0.12 pF.
     - serious
     - Co is now about 3.5 pF per side (0.73 pF of MIM and the gates and
       drains of INV3 to INV6), which puts u near 5.
     - dr bench noise_uv and its split; row dr. 453.1 uV rms at tt (budget 500 uV; sign-off run of 486fede); split 30.5 % INV1, 0.0 % neutralization, 10.9 % INV3 to INV6 with the tails, 51.2 % Rf, 6.3 % the two 50 ohm sources.
   * - R18
     - IM3 near -20 dBc at 19 mV per tone, because the cancelling
       conductance is 48 times the residual loss and INV5 runs near
       threshold.
     - serious
     - INV3 and INV4 at 0.5 um, INV5 and INV6 at 1 um, each with its
       conductance minimum against the output common mode near the trip
       point, and the gate-drain capacitance of INV1 neutralized so that the
       cancellation only has to cover real losses.
     - dr bench tone_mv and im3_dbc; Q0 recorded below; row dr.
       Open: IM3 reaches -40 dBc at 13.59 mV rms per tone, so dr is 29.54 dB (sign-off run of 486fede; row dr pending; three attempts in the failures).
   * - R19
     - At tt the Q codes above 16 give right-half-plane poles, and at ss the
       window never reaches Q = 10.
     - serious
     - The Q DAC sets the ratio of INV5's current to INV4's through replicas
       on vc. The trim climbs from code 0, and the core must be stable up
       to two codes past the trimmed code.
     - Review sweep (1/Q at Q codes 0, 16, 31); rows q, q_mismatch.
       Trim from code 0 converges at every corner and on the 8 mismatch dies (Q 9.61 to 10.23, Q codes 15 to 18; sign-off run of 486fede).
   * - R20
     - At tt with the trimmed Q code, f0 code 0 gives a 75.8 dB peak, so the
       model's f0 sweep crosses near-oscillating codes.
     - minor
     - Coupling budget 0.6 at the trimmed Q code.
     - Review sweep (peak and 1/Q at f0 codes 0 and 63, coupling).
       Missed in the review sweep of 76ae0d6 (extracted core): coupling 0.629 at tt, 0.898 at ss, 0.455 at ff,
       and with the trimmed Q code f0 code 0 has 1/Q of -0.0959 at tt and
       -0.4684 at ss (right-half-plane poles), since u is 5.0 instead of 7.
       Open.
   * - R21
     - At tt, -40 C, with the 27 C codes Q reads 143.5 and the ringing does
       not decay.
     - serious
     - The constant-gm reference holds the ratio of conductances over
       temperature.
     - Recorded rows q_m40_85 and ringdown_m40_85. Q 14.92 at tt -40 C and 8.58 at 85 C with the 27 C codes, 7.00 to 14.92 over the corners, ringing falling at least 72.4 dB (sign-off run of 486fede). With the tails of INV3 and INV4 a 1 V kick at ss -40 C decays (doc/failures.rst, Limit cycle at ss, -40 C).
   * - R22
     - The output buffer's shunt feedback loop is not shown stable.
     - minor
     - Its shunt gates are pins of their own, tied to the level-shift nodes
       at the top level; the rail bench breaks the plus-side loop with
       Tian's method.
     - rail bench; row rail_phase_margin. Lowest margin over every loop 57.3 deg at tt, 57.8 at ss and 55.9 at ff (sign-off run of 486fede).
   * - R23
     - A core in strong inversion at the revised design point needs vc near
       1.2 V at ss, against 1.03 V.
     - serious
     - INV1 and INV2 run in moderate inversion (gm/I near 31 per volt for
       the inverter) at 0.67 mA each, sized from the rail's headroom at ss.
     - Core rail headroom at ss; rows f0 and q at ss. Operating point of the whole macro at ss 1.08 V 27 C with its trimmed codes 51 and 27 (commit 486fede, extracted core): vc at 0.916 V, so the pass device keeps 164 mV of headroom with the whole core current, against the 50 mV budget; f0 and q met at ss (sign-off run of 486fede, extracted core).
       Design point at tt in the review sweep of 76ae0d6: u 5.00, Co
       3.37 pF, Ct 2.28 pF, gm1 21.0 mS, gf 0.593 mS, Q0 0.944, coupling
       0.629.
   * - R24
     - The Q window contradicts itself across the R·C corners.
     - serious
     - The window runs from above 0.19 at code 0 to below 0.07 at code 31,
       with stability required only where the trim goes.
     - Review sweep at tt, ss, ff; rows q, q_mismatch. The window was widened after the first run at ss missed it (see the failures); ss trims at Q code 27 of 31, tt at 17, ff at 11, and ss transistors with bcs passives at 2 (sign-off run of 486fede and a scratch deck at that crossing).
       Review sweep of 76ae0d6 (extracted core): 1/Q from 0.3225 to -0.0948 at tt, 0.2964
       to 0.0743 at ss and 0.2697 to -0.2095 at ff; the high-Q end misses
       0.07 at ss by 0.004 (open, four codes above the trimmed code).
   * - R25
     - A vc impedance of 25 ohm gives rail IM3 near -39 dBc.
     - serious
     - Flipped-voltage-follower pass stage and 30 pF on vc; budget 8 ohm
       from 1 to 10 MHz.
     - rail bench z_vc_ohm; dr bench. z_vc_ohm 6.4 ohm at tt, 8.4 at ss and 6.5 at ff; 13.9 ohm at 400 MHz at tt (sign-off run of 486fede). At ss the 8 ohm budget is missed by 5 % (8.2 ohm before the tails; open, listed in review_sweep).
   * - R26
     - INV5's PMOS near threshold, against the linearity rule.
     - serious
     - INV5's PMOS is 64 um wide at 1 um beside a 20 um NMOS, which carries
       part of the conductance and lets vq sit higher.
     - Operating point of the whole macro at the trimmed codes, 27 C
       (commit 486fede, extracted core; threshold from the device model).
       At tt, codes 23 and 17, vq is 0.953 V and the outputs 0.366 V, so
       INV5's PMOS has 0.587 V of source-gate voltage against a threshold
       of 0.354 V: 0.23 V of overdrive. At ss 1.08 V, codes 51 and 27, vq
       is 0.885 V and the outputs 0.396 V: 0.49 V against 0.398 V, 0.09 V
       of overdrive, under the 0.2 V budget (open, listed in
       review_sweep), as before the tails (0.10 V).
   * - R27
     - The plan claimed an R·C spread of 1.4.
     - minor
     - Spread budget 1.75 against the 1.49 of R·C.
     - Review sweep spread: 1.661 to 1.756 over the f0 codes on 76ae0d6
       (extracted core)
       (open at codes 24 and 32).
   * - R28
     - Dynamic range 29.54 dB at tt (noise 453 uV, -40 dBc IM3 at 13.6 mV rms
       per tone). vc sits at 0.852 V, so INV3 to INV6 run near threshold,
       and the cubic terms of the cross pair with its tails (+2.81 mA/V³)
       and of the self-shorted pair (+0.27) add instead of cancelling.
     - serious
     - IM3 split by device role at the trimmed point first, gross
       cancellation kept small, the total cubic term shaped toward zero with
       large kicks still decaying, vc raised as far as ss allows.
     - IM3 split by role (``make split``, commit d3654e6, extracted core at
       tt, codes 23 and 17, 12.99 mV rms per tone, -39.85 dBc): Rf -39.95
       dBc and 90 % of the total, INV1 and INV2 -57.6 dBc, INV3 and INV4
       with their tails -46.9 dBc at right angles to the rest (-1.4 %), INV5
       and INV6 -61.6 dBc, rails -67.6, output buffer -85.9; 2.4 %
       unexplained. Rf's IM3 is mostly MNF's second-order term mixing the
       outputs' even-order common mode, and MNF runs at 0.145 V of
       overdrive. Overdrive table and the output node's conductance against
       offset at tt and ss (``make point``, datasheet); three attempts on
       MNF's overdrive and the core's width (doc/failures.rst), best 32.91 dB
       on the schematic, none kept. Closed by R38 to R41: dr 43.10 dB on the
       extracted core (CI run of the README).
   * - R29
     - The dr bench extrapolates the -40 dBc level from 2 mV of input, where
       IM3 is -27.6 dBc, the gain 0.5 dB compressed and the slope 2.6.
     - minor
     - Two input levels that bracket -40 dBc, interpolated in dB, both
       printed.
     - dr bench: the first level is 1 mV, the next the slope-2 prediction
       of -40 dBc times or over 1.4, and while neither end lies within
       1.5 dB of -40 dBc the level interpolated between them replaces one,
       at most five levels; both bracketing levels' IM3 are printed. Met: in CI of 400a7ec (extracted
       core, tt) 0.633 mV of input gives -45.40 dBc and 1 mV -37.89 dBc,
       and -40 dBc lies between them at 12.89 mV rms per tone.
   * - R30
     - ``signoff/biquad.toml`` left its f0 row open, since its trim bench
       listed all six blocks and five have no layout.
     - minor
     - The trim bench of the drawn core lists only ``biquad``. The tester
       takes every block that signoff's netlist lacks from its schematic
       under ``netlist/``.
     - ``signoff run signoff/biquad.toml``, row f0: met on the extracted core
       at tt, ss and ff, SIGNOFF PASS (CI of 9a8e053).
   * - R31
     - CI took 40.2 minutes on an idle 8-core machine (247 CPU minutes) and
       67.5 minutes in the run of 79148ab, against an aim of 30. The dr
       bench took about 15 minutes, each start-up run 6 to 8, each drift
       run 4 to 6 and each trim 2.5 to 4, one of them in the confirming
       step.
     - minor
     - The trim predicts each code from the local slope and confirms it
       (7 to 11 sweeps against 21 to 30), operating points pass from the
       trim to the bench's later runs, and the confirming step, drift,
       start-up and two-tone records are cut to what their figures need.
     - Wall time and CPU minutes by bench in the README: 20.5 minutes and
       118 CPU minutes against 37.8 and 229 on 2b20e2d (clean clones, idle
       8-core machine), every row as before. With the fitted model and its
       planted fault added, 27.7 minutes (CI of dfc019d), under the aim but
       with little margin; the model bench at ss and its fault run set it.
       CI of 400a7ec, with the revised output buffer: 19.2 minutes and
       122.7 CPU minutes on an idle machine.
   * - R32
     - With the trimmed Q code, f0 code 0 has right-half-plane poles at tt
       (1/Q -0.096) and ss (-0.468), and the Q-f0 coupling is 0.898 at ss
       against 0.6.
     - serious
     - Coupling budget 0.6 kept, the revised core's u and losses chosen with
       it, no right-half-plane pole from f0 code 0 to 63 at the trimmed Q
       code at any corner.
     - Review sweep at tt, ss and ff on the final sizing (d3654e6, extracted
       core): coupling 0.632 / 0.882 / 0.477, 1/Q at f0 code 0 -0.0951 at tt
       and -0.4577 at ss. Open, in the review_sweep row of
       ``signoff/pending``: no attempt moved u (5.68 for the core 1.5 times
       wider against 5.58, review bench on the schematic), so the coupling
       stayed.
   * - R33
     - Raising vc alone reaches its ceiling near 0.95 V at about 33 dB of
       dynamic range; 50 mV per tone would need vc above the 1.08 V supply
       at ss.
     - serious
     - IM3 split by role first, the total cubic term shaped toward zero, vc
       raised only as far as ss allows.
     - dr bench on each attempt, recorded in ``doc/failures.rst``. The split
       moved the lever from vc to Rf: three attempts, 30.70, 30.81 and
       32.91 dB on the schematic. Closed with vc unchanged by the
       bootstrapped MNF (R39, R40).
   * - R34
     - The INV1 replica's feed device xrf has 0.164 V across it at ss, and
       64 mV at vc 1.016 V, where it loses about 25 % of its current and vc
       follows vdd while the pass device still shows headroom.
     - serious
     - Every device hung from vdd keeps 50 mV beyond saturation at ss
       1.08 V, 27 C, printed by the rail bench.
     - The rail bench prints ``headroom_mv``, the least vds beyond vdsat at
       27 C, f0 code 63 and Q codes 0 and 31 (schematic blocks; ``signoff
       sim signoff/pistune.toml rail --corner ss`` on d3654e6, and the
       crossing runs below): -446.6 mV at ss (the Q DAC's
       level pass device at Q code 0), with the core rail's pass device at
       -18 to -23 mV, the f0 string's source at -14 mV and the replica feed
       at +22 mV. Open: vc was not raised; the review_sweep row lists it.
   * - R35
     - At ss the high-Q end of the Q window (1/Q 0.0743) is only 0.026 past
       the trimmed 0.100, so a 3 % loss of gm uses it.
     - serious
     - The high-Q end reaches 1/Q of at most 0.05 at ss, with steps of at
       most 0.015 near the trimmed codes.
     - Review sweep at ss (d3654e6, extracted core): high-Q end 0.0649,
       steps near the trimmed codes about 0.007 at ss and 0.014 at tt; rows
       q and q_mismatch met (CI of 400a7ec). Open for the 0.05: in ``make
       records`` on d3654e6 two of 8 mismatch samples at ss trim to the top
       Q code with Q 9.00 and 9.49.
   * - R36
     - One channel length for INV3 to INV6 fails either way: 0.5 um gave a
       limit cycle before the tails, 1 um adds about 3 pF a side and a
       coupling near 0.95.
     - serious
     - Rule dropped. The tails, the self-shorted pair's length and ratio and
       the Q DAC's vq range shape the total cubic term.
     - Rows ringdown_0_70 and ringdown_m40_85 (CI of 400a7ec, extracted
       core): the ringing after a step falls 51.5 to 57.4 dB at 0 and 70 C
       and at least 37.7 dB at -40 and 85 C; review sweep coupling as in
       R32. No length or ratio was changed, since the split gives INV3 to
       INV6 less than 3 % of the IM3; the tails stay. Closed with the core
       unchanged.
   * - R37
     - The output buffer had no linearity budget; at 50 mV rms per tone it
       gives about -45 dBc, leaving the core -47 dBc.
     - serious
     - Buffer IM3 at most -52 dBc at 50 mV rms per tone, on the buffer alone.
     - ``buffer_tones`` on d3654e6 (the buffer's schematic alone, 50 mV rms
       per tone): -61.70 /
       -60.11 / -61.79 dBc at tt / ss / ff, after the followers were taken
       to 200 uA (doc/failures.rst); share of the filter's IM3 in the split
       -85.9 dBc. Met.
   * - R38
     - The split's shares are projections onto the total. INV3 and INV4 with
       their tails lie at right angles to Rf at 0.45 of its magnitude, so
       linearizing Rf alone buys about 4 dB (32.6 dB with an ideal Rf).
     - serious
     - The split prints each group's magnitude and phase beside its share.
       Rf and the cross pair are changed together: MNF's gates follow its
       terminals, and the tails are cut to 0.45 of their resistance so that
       their compression balances what the bootstrapped Rf leaves.
     - ``make split`` on ef33137 (extracted core, tt, 3.916 mV in, 55.12 mV
       rms per tone, -42.12 dBc at 197 MHz): Rf -30.31 dBc at 50.0 degrees
       against the total, INV1 and INV2 -38.71 dBc at -112.0, INV3 and INV4
       with their tails -36.33 dBc at -112.5, the rails -46.06 at 109.2,
       INV5 and INV6 -50.74 at -89.2, the buffer -60.43 at -7.0; 3.5 % of
       the core's product unexplained by the groups, 2.5 % by the whole
       core replayed. The dynamic range rests on that balance. Met (dr).
   * - R39
     - Holding the outputs' common mode gains at most 2.1 dB, and the mixing
       acts through the inputs' common mode too.
     - serious
     - No common-mode loop. Each MNF gate takes V_CN through 300 kohm and
       follows about 0.8 of its own output and 0.1 of the other through MIM
       coupling, so its overdrive holds against the terminals' mean from
       about 0.3 MHz up.
     - ``rf_fit`` at tt (bench outside CI, ``make point``): the swing of g1
       that a 20 mV common-mode tone causes, and the even term per half,
       with and without the gate network (figures in R41).
   * - R40
     - The tails' compression partly cancels Rf's expansion, so removing them
       with today's Rf loses 3.3 dB, while with a linear Rf the tail-less
       pair gives 42.6 dB.
     - serious
     - Taken differently: the tails stay at 0.45 of their resistance (8.9 um
       wide) against the bootstrapped Rf, on vc, with no rail of their own;
       their compression still holds large kicks.
     - dr bench: 43.10 dB at tt on the extracted core (CI run of the
       README). ``make kick`` (bench ``kick``, 2 ns differential input
       kicks of 0.1, 0.5 and 1 V with the 27 C codes, extracted core): at ss
       -40 C, ss 0 C and ff -40 C every kick has died below 0.1 uV 700 ns
       after it, from peaks of 0.32 to 0.75 V at the core. Met.
   * - R41
     - A single triode NMOS at a fixed gate is modulated by its terminals'
       common mode (-10.4 % of g1 per 20 mV at 0.37 V), and a complementary
       pair needs the outputs near 0.45 V or more.
     - serious
     - Not the complementary pair: at ss every rail tops out near 0.93 V and
       the outputs sit at 0.40 V, where MPF cannot conduct with its gate at
       vss. MNF's gate follows its terminals in place of it (R39).
     - ``rf_fit`` at tt, the trimmed codes and the real f0 DAC, outputs at
       cm +- v/2 and inputs at cm (ef33137, extracted core): at DC, where
       the network does not act, g2/g1 -3.96 /V per half and g1 -15.6 % per
       +20 mV; at 2 and 400 MHz g2/g1 1.57 /V against 3.97 with the gates on
       V_CN, and g1 swings 2.62 and 1.99 % per 20 mV of common mode against
       11.45 and 12.50 %. Open against the plan's 0.3 /V and 1 %, in the
       review_sweep row.
   * - R42
     - With the 1.2 V codes held at tt, Q moves from 34.9 at 1.08 V to 8.2 at
       1.32 V and f0 from 181 to 213 MHz.
     - serious
     - Cause found (doc/failures.rst, Q against vdd): the constant-gm
       reference's current rises 13 % over the supply range through its PMOS
       mirror, which lifts vc, V_CN and vq, and the Q DAC's levels sag at
       1.08 V. Not fixed; the rails are unchanged.
     - ``make records`` (Q against vdd in ``doc/records.rst``), and a scratch
       netlist with every PMOS on pbias fed from an ideal 1.2 V (f0 192.5 to
       202.8 MHz, Q 41.6 to 9.10). Not made worse. Open.
   * - R43
     - Raising the outputs' common mode lifts every tap of the f0 string and
       takes its source out of saturation at ss.
     - serious
     - Not applicable: the common mode is not raised (0.368 V at tt and
       0.397 V at ss, ``make point``).
     - f0_step and f0_monotonic met at every corner (CI run); the f0 codes
       trim at 24 / 52 / 8.
   * - R44
     - A cross-pair rail near 1.0 V cannot be regulated at ss.
     - serious
     - Not applicable: INV3 and INV4 stay on vc with their tails.
     - Rows q and q_mismatch met at ss on the extracted core (CI run).
   * - R45
     - With a raised common mode INV5's PMOS loses its overdrive at ss.
     - serious
     - The common mode is not raised. INV5 and INV6 are 0.875 of the
       replica's finger width, which brings the ss trim to Q code 23.
     - ``make point``: INV5's PMOS has 0.278 V of overdrive at tt and 0.116 V
       at ss (the 0.2 V budget of R26 stays missed at ss, in the
       review_sweep row).
   * - R46
     - V_CN and V_CP are not AC grounds for a complementary pair's gates.
     - serious
     - Not applicable in that form: MNF's gate is meant to follow its
       terminals here, and 300 kohm separates it from V_CN and the DAC.
     - ``rf_fit`` with the real f0 DAC, at 2 and 400 MHz (R41).
   * - R47
     - Scaling Co for noise at the plan's rate takes the macro over 6 mW, or
       over 7.5 mW for the complementary realization.
     - serious
     - No scaling was needed: the dr bench splits the noise by part.
     - dr bench on the extracted core at tt (CI run): 428.2 uV rms, Rf
       51.6 %, INV1 30.1 %, cancelling network 11.5 %, sources 6.3 %; power
       4.52 mW. Met.
   * - R48
     - On the extracted core of the first drawing (attempt 2) the ss trim
       failed at f0 code 59 and Q code 31 with Q = 5.74. Each output sees
       about 0.6 pF more through the gate network, and MNF's gate to source
       capacitance feeds about 0.06 pF of the output into the input.
     - serious
     - Co's MIM cut from 22 to 11 um square (attempt 3); MIM to cancel the
       feedback was tried and not taken, since it widened the spread of Q
       codes between ss and ff (doc/failures.rst).
     - Rows f0 and q at every corner on the extracted core (CI run): f0
       codes 24 / 52 / 8 and Q codes 13 / 23 / 8. The coupling stays at
       0.912 at ss (review sweep), open with R32.
   * - R49
     - On the schematic of attempt 2 the eight mismatch dies at tt spread
       over f0 codes 17 to 34 and Q codes 8 to 20, against 19 to 26 and 15
       to 18 before, which would take dies at ss and ff past the ends.
     - serious
     - The dies are new draws, since the added devices deal the
       fixed-seed stream anew; 16 dies of another seed show no wider
       spread. The mismatch trims were run at ss and ff too.
     - Rows f0_mismatch and q_mismatch at tt (CI run): f0 codes 15 to 31
       and Q codes 9 to 20 on the extracted core. With ``--seed 7`` and 16
       dies at tt, f0 codes 20 to 32 and Q codes 11 to 19 against 17 to 31
       and 14 to 21 for the sizing of 30e99cc. ``make records``: at ss one
       of 8 dies runs out of Q codes (Q = 6.33 at f0 code 59 and Q code
       31), and at ff one trims to f0 code 0 (doc/records.rst). Open, in
       the review_sweep row with R35.
   * - R50
     - Start-up is slower through the gates' 0.57 us time constant, and the
       start-up bench did not watch the gate nets.
     - minor
     - gfp and gfn are among the start-up bench's nodes; its first record is
       10 us long.
     - Row core_startup met (CI run), 5.40 to 7.40 us against 10 us; the
       plan's 5 us is missed, in the review_sweep row.
   * - R51
     - Rf alone misses the plan's budgets, and the bootstrap weakens at a
       narrower tone spacing (at 200 kHz the gate follows at 0.58 and 54
       degrees), so the dynamic range rests on Rf's residual against the
       tails.
     - minor
     - Budgets kept and reported as missed (R41). The datasheet gives the
       tone spacing of its dynamic range, 2 MHz.
     - Datasheet; dr bench.
   * - R52
     - The Q DAC's comment gave the ratio of its replicas as 0.10 for the
       whole devices, about 0.08 with the narrower INV5; the largest f0 step
       (1.445 %) misses the plan's 1.4 %.
     - minor
     - Comment mended; the step stays in the review_sweep row.
     - f0_step met at every corner (CI run, 1.445 % at tt).
   * - R60
     - Cold at high supply the first f0 steps reached 1.72 %.
     - serious
     - String tapered for equal worst-case steps over supply and
       temperature.
     - Rows f0_step_cold_high and f0_step_27, met at 1.470 % at most (CI of
       5925cd3); make steps.
   * - R61
     - The model's f0 missed the transistors by up to 22 % away from its
       fitting corner.
     - serious
     - ln f0 terms in temperature and supply, fitted at 27 points.
     - Rows model_f0_cold_high, _hot_low and _27, 0.196 % at most (CI of
       13fe5cb).
   * - R62
     - The dr bench fitted the tones before MNF's gates settled; steady, the
       dynamic range is 39.94 dB.
     - minor
     - Records start at the gates' steady voltage; three circuit attempts
       left out.
     - Rows dr_steady, dr_settled; 39.89 dB, in signoff/pending.

Schematic and extraction
------------------------

At the codes that the extracted core trims to at tt (f0 code 24, Q code 13,
commit ef33137), the schematic core gives f0 = 212.19 MHz and Q = 16.0
against 198.42 MHz and 9.75 extracted (``pistune.trim.characterize`` on both
netlists, tt, 27 C), so the wiring adds about 14 % to the node capacitance
and lowers u, as before the second revision (211.50 MHz and 17.7 against
198.69 and 10.43 on 486fede). The extracted gate nets gfp and gfn carry
32 fF each, 11 fF of it to vss, about 2 % of their coupling capacitance. The
dr bench at tt gives 40.08 dB on the schematic core with its own trim (458.0
uV rms of noise, 46.22 mV rms per tone; ``signoff sim signoff/pistune.toml dr
--corner tt --schematic`` on ef33137), against 43.10 dB on the extracted core
(428.2 uV, 61.19 mV per tone, CI of 8811b66). The noise falls by 6.5 %, as
kT/C predicts for 14 % more node capacitance, and the tone at -40 dBc rises
by 2.4 dB: the balance of Rf against INV1 and the cross pair, which sets the
IM3, lies nearer its best on the extracted core, so the schematic's margin
is small.

Crossings
---------

The rail and startup benches were run once outside CI at the crossings of the
specification's ranges (``runs/crossings.toml``, the benches of ``make
crossings`` run as ``signoff sim runs/crossings.toml rail startup --corner
NAME,...``) on commit ef33137, the present sizing with MNF's bootstrapped
gates, with the core extracted from its layout. Each startup run trims at
27 C first and then ramps the supply at the crossing's own temperature with
those codes; the codes are given beside the core's settling. The margins are
the lowest over the loops of both rails, the buffer and the Q DAC's level
loops, at Q codes 0 and 31, from the rail bench; the loops are co and ci,
the core rail's outer and inner, qo and qi, the Q rail's, bo, the buffer's
shunt loop, and da and db, the Q DAC's. The rail bench also prints the least
headroom of the devices hung from vdd at 27 C (R34), which is the same at
every crossing that shares a process and supply.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lowest loop margin
     - Rails settled
     - Core settled
   * - ss, wcs passives, 1.08 V, -40 C
     - 58.5 deg (bo)
     - 4.448 us
     - 6.442 us (codes 52, 23)
   * - ff, bcs passives, 1.08 V, 85 C
     - 55.8 deg (qo)
     - 1.215 us
     - 5.917 us (codes 17, 9)
   * - ss transistors, bcs passives, 1.08 V, 27 C
     - 57.8 deg (qi)
     - 2.866 us
     - 4.948 us (codes 39, 0)
   * - ff transistors, wcs passives, 1.32 V, 27 C
     - 46.4 deg (qi)
     - 1.332 us
     - 7.504 us (codes 20, 16)
   * - sf, 1.2 V, 27 C
     - 59.2 deg (bo)
     - 2.555 us
     - 5.413 us (codes 28, 14)
   * - fs, 1.2 V, 27 C
     - 59.6 deg (bo)
     - 2.494 us
     - 8.479 us (codes 22, 13)

The least headroom at 27 C is -446.6 mV at ss 1.08 V with wcs passives,
-479.5 mV with bcs passives, -393.0 mV at ff 1.08 V, -165.9 mV at sf and
-189.5 mV at fs, each in the Q DAC's level pass device or the Q rail's pass
device, and +80.0 mV at ff 1.32 V, as before the second revision.

The core now settles 4.9 to 8.5 us after the ramp at the crossings, against
1.6 to 2.5 us before, because MNF's gates reach V_CN through 300 kohm; fs
comes nearest the 10 us of the row. With ss transistors and bcs passives
the trim reaches the low-Q end, Q code 0, with Q = 11.79, inside the rows but
with no code left (Q code 3 before). With fast transistors and slow passives
the inner loop of the Q rail keeps 46.4 degrees at Q code 0, which meets the
45 degree row but not the 55 degree budget of the plan. The first run of the
two startups at slow and cold and at ff transistors with wcs passives ran
beside the review sweep, the records and a CI run and hit the bench's
30 minute time-out; the figures above are from a second run of the two
alone. Kicks of up to 1 V at slow and cold are in the datasheet (``make
kick``).

Review sweep
------------

The sweep runs outside CI (``make review``). Its budgets are the plan's, not
rows of the specification; those it misses stand in the project's own row
review_sweep of ``signoff/pending``.

.. include:: review_sweep.rst
