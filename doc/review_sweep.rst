All figures in this section come from the review bench on commit d3654e6,
the present sizing with the revised output buffer
(``signoff sim signoff/pistune.toml review --corner CORNER --samples 0 --out
build/review/CORNER`` for tt, ss and ff, the runs that ``make review`` makes,
without the mismatch samples): the whole macro at 27 C, the core extracted
from its layout and the other blocks as schematics, each corner trimmed first
and swept at its own trimmed codes. The trim gives f0 code 23 and Q code 17 at
tt, 50 and 26 at ss 1.08 V, 6 and 12 at ff 1.32 V. Nothing here was run with
mismatch.

f0 over the code range
~~~~~~~~~~~~~~~~~~~~~~

Peak frequency of the differential output at every eighth f0 code, at the
trimmed Q code. The spread is ff over ss at the same code; its budget is 1.75,
of which R·C alone gives 1.49.

.. list-table::
   :header-rows: 1

   * - f0 code
     - tt 1.2 V (MHz)
     - ss 1.08 V (MHz)
     - ff 1.32 V (MHz)
     - Spread ff/ss
   * - 0
     - 145.42
     - 107.21
     - 182.84
     - 1.705
   * - 8
     - 162.56
     - 118.63
     - 205.22
     - 1.730
   * - 16
     - 181.18
     - 131.27
     - 229.24
     - 1.746
   * - 24
     - 201.43
     - 145.27
     - 255.05
     - 1.756
   * - 32
     - 223.12
     - 160.52
     - 282.40
     - 1.759
   * - 40
     - 245.95
     - 176.80
     - 310.86
     - 1.758
   * - 48
     - 270.05
     - 194.24
     - 340.57
     - 1.753
   * - 56
     - 295.55
     - 213.02
     - 371.54
     - 1.744
   * - 63
     - 319.00
     - 230.64
     - 399.52
     - 1.732

The range covers 200 MHz at every corner with the trimmed code 4 or more from
either end (50 at ss leaves 13, 6 at ff leaves 6). The spread meets 1.75 at
the ends of the range and at codes 8, 16 and 56, and misses it by up to 0.5 %
(1.759) at codes 24 to 48, against 2.43 to 2.91 in the first cut.

Step from each listed code to the next (from 62 to 63 at code 63), and the
ratio of the larger to the smaller of the ff and ss steps. The budget is 1.0
to 1.4 % at every code and corner and a ratio of at most 1.18.

.. list-table::
   :header-rows: 1

   * - f0 code
     - tt (%)
     - ss (%)
     - ff (%)
     - Step ratio
   * - 0
     - 1.423
     - 1.275
     - 1.487
     - 1.17 (ff/ss)
   * - 8
     - 1.380
     - 1.274
     - 1.418
     - 1.11 (ff/ss)
   * - 16
     - 1.346
     - 1.275
     - 1.363
     - 1.07 (ff/ss)
   * - 24
     - 1.318
     - 1.276
     - 1.319
     - 1.03 (ff/ss)
   * - 32
     - 1.249
     - 1.230
     - 1.236
     - 1.00 (ff/ss)
   * - 40
     - 1.195
     - 1.186
     - 1.171
     - 1.01 (ss/ff)
   * - 48
     - 1.152
     - 1.169
     - 1.117
     - 1.05 (ss/ff)
   * - 56
     - 1.112
     - 1.149
     - 1.064
     - 1.08 (ss/ff)
   * - 63
     - 1.076
     - 1.130
     - 1.016
     - 1.11 (ss/ff)

Every step lies between 1.016 and 1.487 %, and the ratio is at most 1.17, so
the ratio meets its budget at every listed code. The band of 1.0 to 1.4 % is
held everywhere but at the low codes of tt (1.423 % at code 0) and ff (1.487
and 1.418 % at codes 0 and 8), where the feedback NMOS has the least overdrive
and its threshold takes a larger share of each step than in R·C. The row
f0_step is judged by the model bench at each corner's own temperature against
1.5 %.

Signed 1/Q over the Q code range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Signed 1/Q from the response at the trimmed f0 code:

.. list-table::
   :header-rows: 1

   * - Corner
     - Q code 0
     - Q code 16
     - Q code 31
   * - tt 1.2 V (f0 code 23)
     - 0.3317
     - 0.1114
     - -0.0939
   * - ss 1.08 V (f0 code 50)
     - 0.3017
     - 0.1730
     - 0.0649
   * - ff 1.32 V (f0 code 6)
     - 0.2717
     - 0.0288
     - -0.2090

The low-Q end is above the budget's 0.19 at every corner (0.2717 at ff). The
high-Q end reaches below 0.07 at every corner, 0.0649 at ss, where Q code 31
gives Q = 15.4, but not the 0.05 of R35: ss trims at Q code 26 and keeps five
codes above it, with 1/Q about 0.035 short of its end, so a die at ss whose
mismatch raises 1/Q by more than that runs out of codes before Q = 10. The
mean step near the trimmed codes, (0.1730 - 0.0649)/15 = 0.0072 at ss and
(0.1114 + 0.0939)/15 = 0.0137 at tt, meets the 0.015 of R35.

Ends of the f0 range
~~~~~~~~~~~~~~~~~~~~

Peak and signed 1/Q at f0 codes 0 and 63 with the trimmed Q code, and the
coupling d(1/Q)/d(ln f0) measured between f0 codes 4 below and 4 above the
trimmed code (budget 0.6):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 peak (MHz)
     - Code 0, 1/Q
     - Code 63 peak (MHz)
     - Code 63, 1/Q
     - Coupling
   * - tt 1.2 V
     - 145.42
     - -0.0951
     - 319.00
     - 0.4204
     - 0.632
   * - ss 1.08 V
     - 107.21
     - -0.4577
     - 230.64
     - 0.2315
     - 0.882
   * - ff 1.32 V
     - 182.84
     - 0.0504
     - 399.52
     - 0.4813
     - 0.477

The coupling misses its budget at tt and ss, and with the trimmed Q code the
lowest f0 codes have right-half-plane poles at tt and ss (R32): a user who
moves f0 far down without moving Q gets an oscillator. The trim never goes
there, since its f0 search runs at the low-Q end, but the model's f0 sweep at
the trimmed Q code crosses those codes. The plan's formula,
d(1/Q)/d(ln f0) = 2(1 + Ct/Co)/u - 1/Q, gives 0.57 at tt from the design
point below (0.63 measured) and 0.75 at ss (0.88 measured): the coupling is
high because u came out at 5.0 instead of the plan's 7, with Co at 3.4 pF
instead of 2.5 pF, the device and wiring capacitance of INV3 to INV6 on the
outputs adding to the 0.73 pF of MIM. Widening the whole core by 1.5 (attempt
3 of the revision for dynamic range, doc/failures.rst) left u at 5.68 against
5.58 on the schematic, since Co grew with it.

Design point
~~~~~~~~~~~~

From the operating point of the whole macro at the trimmed codes, each figure
summed over one half of the core. Co and Ct come from the shift of f0 when
100 fF is added at the outputs or at the inputs of INV1 and INV2. Q at the
trimmed codes is that of the trim: 10.26 at tt, 10.12 at ss and 10.96 at ff
(CI of 400a7ec, the same codes).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.2 V
     - ss 1.08 V
     - ff 1.32 V
   * - gm1, INV1 (mS)
     - 21.023
     - 16.706
     - 25.518
   * - gds1, INV1 (mS)
     - 0.964
     - 0.718
     - 1.217
   * - gm4, INV3 or INV4 (mS)
     - 4.164
     - 3.615
     - 4.728
   * - gds4 (mS)
     - 0.116
     - 0.093
     - 0.140
   * - gm5, INV5 NMOS (mS)
     - 0.778
     - 0.684
     - 0.865
   * - gm5, INV5 PMOS (mS)
     - 1.197
     - 0.498
     - 1.698
   * - gf, MNF, MPF and the floor resistor (mS)
     - 0.593
     - 0.804
     - 0.463
   * - go at the output node (mS)
     - -1.066
     - -1.592
     - -0.754
   * - Co (pF)
     - 3.359
     - 3.365
     - 3.334
   * - Ct (pF)
     - 2.269
     - 2.325
     - 2.217
   * - u = gm1/(ω0·Co)
     - 5.01
     - 3.97
     - 6.11
   * - Q0, without INV3 and INV4
     - 0.941
     - 1.067
     - 0.841
   * - Q/Q0 at the trimmed Q
     - 10.9
     - 9.5
     - 13.0

go is the conductance at the output node alone, gds1 + gds4 + gds5 + gm5 - gm4;
it is negative because the rest of the damping comes through Rf and Ct, in the
term 2(1 + Ct/Co)/u above. The cancellation ratio Q/Q0 misses its budget of 10
at tt (10.9) and ff (13.0): INV3 and INV4 cancel about 90 % of the damping, so
a 10 % rise of their conductance removes the rest. At ff the trim lands at a
Q of 10.96, the upper half of a Q code's step there. Under a large swing the
tails of INV3 and INV4 hold their current, so a kick no longer locks the
core (doc/failures.rst, Limit cycle at ss, -40 C). The IM3 split of the
datasheet gives INV3 to INV6 less than 3 % of the IM3 at tt and Rf 90 %.
INV5's PMOS carries 0.498 mS
at ss, against 1.197 at tt, since vq there is close to its threshold (0.097 V
of overdrive, ``make point``).
