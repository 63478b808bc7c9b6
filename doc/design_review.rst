Design review
=============

The plan was reviewed before design, by reading and hand calculation. Each
finding below names its failing case, its severity, the fix taken in the
design or the reason for none, and the test or run that covers it. The
identifiers R1 to R15 are those of the review of the plan. Cases C1 to C3 come
from a second reading of the plan and were checked against the first-cut
circuit. R16 to R27 come from the review of the first cut and of the revised
plan that put INV1 to INV4 on a core rail. Figures quoted here come from the
sign-off benches on the whole macro, with the core extracted from its layout
and the other blocks as schematics, unless a row says otherwise; the runs are
named in the README and in the review sweep below.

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
       of the core trip point, so code 0 leaves it at threshold. The spread
       at one code is still 2.4 to 2.9 (budget 1.75), so this stays open.
     - First-cut sweep below; rows f0_step, f0_monotonic, f0
   * - R2
     - The transconductance of the inverters may move 2.5 to 5 times over
       process and supply.
     - serious
     - Measured 2.92 times for INV1 between ss 1.08 V and ff 1.32 V. The
       inverter NMOS at 0.3 um compresses it from about 10 times at 0.13 um.
       Open, as R1.
     - First-cut measurement below
   * - R3
     - Magnitude alone cannot tell +B from -B, so a trim could stop on
       right-half-plane poles that read Q = 10.
     - serious
     - The tester returns the complex response and Q is signed from the phase
       slope at the peak. The search climbs from the low-Q side and a step
       transient confirms the final codes.
     - tests/test_trim.py (negative B must fail); rows q, q_mismatch, q_0_70
   * - R4
     - A 150 to 260 MHz sweep is narrower than the spread at one code.
     - serious
     - Coarse log sweep from 50 MHz to 1 GHz, then a fine sweep of
       f0 (1 +- 1/2).
     - tests/test_trim.py (peak below and above the fine window, truncated
       fine sweep); rows f0 at ss and ff
   * - R5
     - g_d' is negative at Q = 10, so budgeting drift on it as a loss puts
       the poles in the right half-plane.
     - serious
     - Drift is budgeted on 1/Q. The Q code sets the supply at which an INV5
       replica carries a chosen fraction of an INV4 replica's current.
     - drift bench at 0 and 70 C; rows q_0_70, ringdown_0_70
   * - R6
     - With 27 C codes the core may oscillate when cold, and a symmetric
       netlist stays balanced even when unstable.
     - serious
     - The start-up bench kicks the input with 1 mV differential during the
       supply ramp.
     - startup bench; rows rail_startup, core_startup
   * - R7
     - vq ripple at the 2 MHz tone spacing modulates gm5 and sets IM3.
     - serious
     - Flipped-voltage-follower pass device inside the slow amplifier loop,
       16 pF on vq. INV5's PMOS still runs near threshold, against the 0.1 V
       overdrive of the plan.
     - rail bench prints z_vq_ohm; dr bench; row dr
   * - R8
     - A fixed fraction of vdd cannot reach the needed negative g_d' at ss.
     - serious
     - Replica-set Q ratio. At ss 1/Q stays at 0.34 or above over the whole
       Q code range, so Q = 10 is not reachable there. Open.
     - First-cut measurement below; row q
   * - R9
     - The rail amplifier's NMOS pair has no input range at the top setpoint
       at ss 1.08 V.
     - minor
     - Matched rppd dividers bring both inputs to 2/3 of the setpoint. The
       divider tap and the amplifier input are the pins fbtap and fb.
     - rail bench at ss
   * - R10
     - A current-sink bleeder adds no conductance and leaves about 1 degree
       of margin at the lightest load.
     - minor
     - The 44 kohm feedback divider is the bleeder.
     - rail bench at both Q code ends; row rail_phase_margin
   * - R11
     - With a fixed gate bias the follower source leaves its current source
       too little headroom at ss, -40 C, 1.08 V.
     - minor
     - The follower gate bias comes from a replica follower whose source sits
       an rppd drop below vdd.
     - dr and tones benches at ss
   * - R12
     - One Q step moves f0 by a third of an f0 step, so the trim can
       alternate.
     - minor
     - Hysteresis of a quarter step on each code.
     - tests/test_trim.py (coupled case converges, fails without hysteresis)
   * - R13
     - The DC latch margin was stated with vq up.
     - minor
     - gm1 + gm5n is 4.8 mS against 1.5 gm4 = 1.05 mS with INV5's PMOS off.
     - startup bench with the kick
   * - R14
     - The benches cost about 86 CPU minutes before faults.
     - minor
     - signoff spreads the runs over all cores.
     - CI time in the README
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
     - tests/test_trim.py (Q out of reach at the highest code must fail)
   * - C2
     - Start-up settling measured against the end of the transient passes
       when a DAC or the rail settles in a wrong state.
     - serious
     - vq, V_CN, V_CP and the core outputs are measured against the trimmed
       DC operating point at the run's temperature, and a node that never
       arrives is an error.
     - startup bench
   * - C3
     - The rail bench opens only the outer loop, so the fast follower loop
       inside the rail is not shown.
     - serious
     - q_rail has a second break pair (gtap and gate) at the pass gate, and
       the rail bench reports the lower margin of the two loops at both Q
       code ends. The DACs contain no feedback loop. The output buffer's
       shunt feedback is not yet broken in a bench.
     - rail bench; output buffer loop open

First-cut measurements
----------------------

The figures below come from the schematic of the whole macro, each block as
transistors, driven by the project's tester at 27 C. They were made by
``signoff sim signoff/pistune.toml review --corner CORNER`` for tt, ss and ff
(1.2, 1.08 and 1.32 V) at q code 16, outside CI.

.. include:: first_cut.rst
