All figures in this section come from the review bench on commit ef33137,
the present sizing with MNF's bootstrapped gates
(``signoff sim signoff/pistune.toml review --corner CORNER --out
build/review_CORNER`` for tt, ss and ff, the runs that ``make review`` makes,
without the mismatch samples): the whole macro at 27 C, the core extracted
from its layout and the other blocks as schematics, each corner trimmed first
and swept at its own trimmed codes. The trim gives f0 code 24 and Q code 13 at
tt, 52 and 23 at ss 1.08 V, 8 and 8 at ff 1.32 V. Nothing here was run with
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
     - 142.57
     - 105.05
     - 179.44
     - 1.708
   * - 8
     - 159.64
     - 116.33
     - 201.76
     - 1.734
   * - 16
     - 178.21
     - 128.83
     - 225.74
     - 1.752
   * - 24
     - 198.42
     - 142.69
     - 251.53
     - 1.763
   * - 32
     - 220.09
     - 157.78
     - 278.87
     - 1.767
   * - 40
     - 242.88
     - 173.90
     - 307.32
     - 1.767
   * - 48
     - 266.97
     - 191.19
     - 337.01
     - 1.763
   * - 56
     - 292.46
     - 209.78
     - 367.99
     - 1.754
   * - 63
     - 315.89
     - 227.24
     - 395.98
     - 1.743

The range covers 200 MHz at every corner with the trimmed code 4 or more from
either end (52 at ss leaves 11, 8 at ff leaves 8). The spread meets 1.75 at
codes 0, 8 and 63 and misses it by up to 1 % (1.767) at codes 16 to 56,
against 1.759 before the second revision for dynamic range.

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
     - 1.445
     - 1.284
     - 1.510
     - 1.18 (ff/ss)
   * - 8
     - 1.401
     - 1.284
     - 1.439
     - 1.12 (ff/ss)
   * - 16
     - 1.365
     - 1.285
     - 1.383
     - 1.08 (ff/ss)
   * - 24
     - 1.336
     - 1.286
     - 1.337
     - 1.04 (ff/ss)
   * - 32
     - 1.264
     - 1.239
     - 1.252
     - 1.01 (ff/ss)
   * - 40
     - 1.209
     - 1.205
     - 1.185
     - 1.02 (ss/ff)
   * - 48
     - 1.164
     - 1.177
     - 1.128
     - 1.04 (ss/ff)
   * - 56
     - 1.124
     - 1.156
     - 1.075
     - 1.08 (ss/ff)
   * - 63
     - 1.086
     - 1.137
     - 1.026
     - 1.11 (ss/ff)

Every step lies between 1.026 and 1.510 %, and the ratio is at most 1.18, so
the ratio meets its budget at every listed code. The band of 1.0 to 1.4 % is
held everywhere but at the low codes of tt (1.445 and 1.401 % at codes 0 and
8) and ff (1.510 and 1.439 % at codes 0 and 8), where the feedback NMOS has
the least overdrive. At 27 C the step from ff's code 0 is over the
specification's 1.5 %; the row f0_step is judged by the model bench at each
corner's own temperature, where ff at 85 C gives 1.395 % at most.

Signed 1/Q over the Q code range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Signed 1/Q from the response at the trimmed f0 code:

.. list-table::
   :header-rows: 1

   * - Corner
     - Q code 0
     - Q code 16
     - Q code 31
   * - tt 1.2 V (f0 code 24)
     - 0.2593
     - 0.0654
     - -0.1173
   * - ss 1.08 V (f0 code 52)
     - 0.2627
     - 0.1491
     - 0.0539
   * - ff 1.32 V (f0 code 8)
     - 0.1957
     - -0.0127
     - -0.2207

The low-Q end is above the budget's 0.19 at every corner (0.1957 at ff). The
high-Q end reaches below 0.07 at every corner, 0.0539 at ss, where Q code 31
gives Q = 18.6, close to but not within the 0.05 of R35; ss trims at Q code
23 and keeps eight codes above it. The mean step near the trimmed codes,
(0.1491 - 0.0539)/15 = 0.0063 at ss and (0.0654 + 0.1173)/15 = 0.0122 at
tt, meets the 0.015 of R35.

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
     - 142.57
     - -0.1200
     - 315.89
     - 0.4238
     - 0.662
   * - ss 1.08 V
     - 105.05
     - -0.5325
     - 227.24
     - 0.2183
     - 0.912
   * - ff 1.32 V
     - 179.44
     - 0.0310
     - 395.98
     - 0.4857
     - 0.540

The coupling misses its budget at tt and ss, by a little more than before the
second revision (0.632 and 0.882), and with the trimmed Q code the lowest f0
codes have right-half-plane poles at tt and ss (R32): a user who moves f0 far
down without moving Q gets an oscillator. The trim never goes there, since
its f0 search runs at the low-Q end, but the model's f0 sweep at the trimmed
Q code crosses those codes. The plan's formula,
d(1/Q)/d(ln f0) = 2(1 + Ct/Co)/u - 1/Q, gives 0.56 at tt from the design
point below (0.66 measured) and 0.75 at ss (0.91 measured): u is 5.05, not
the plan's 7. MNF's gate network adds about 0.6 pF to each output, which Co's
MIM gave back (0.19 pF in place of 0.73 pF), so Co stays at 3.4 pF.

Design point
~~~~~~~~~~~~

From the operating point of the whole macro at the trimmed codes, each figure
summed over one half of the core. Co and Ct come from the shift of f0 when
100 fF is added at the outputs or at the inputs of INV1 and INV2. Q at the
trimmed codes is that of the trim: 9.74 at tt, 9.74 at ss and 10.59 at ff
(CI of 8811b66, the same codes).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.2 V
     - ss 1.08 V
     - ff 1.32 V
   * - gm1, INV1 (mS)
     - 21.192
     - 16.779
     - 25.726
   * - gds1, INV1 (mS)
     - 0.976
     - 0.723
     - 1.231
   * - gm4, INV3 or INV4 (mS)
     - 4.547
     - 3.930
     - 5.183
   * - gds4 (mS)
     - 0.128
     - 0.102
     - 0.155
   * - gm5, INV5 NMOS (mS)
     - 0.677
     - 0.588
     - 0.755
   * - gm5, INV5 PMOS (mS)
     - 1.258
     - 0.515
     - 1.714
   * - gf, MNF, MPF and the floor resistor (mS)
     - 0.599
     - 0.837
     - 0.481
   * - go at the output node (mS)
     - -1.470
     - -1.975
     - -1.279
   * - Co (pF)
     - 3.363
     - 3.376
     - 3.336
   * - Ct (pF)
     - 2.279
     - 2.336
     - 2.228
   * - u = gm1/(ω0·Co)
     - 5.05
     - 3.95
     - 6.08
   * - Q0, without INV3 and INV4
     - 0.865
     - 0.996
     - 0.779
   * - Q/Q0 at the trimmed Q
     - 11.3
     - 9.8
     - 13.6

go is the conductance at the output node alone, gds1 + gds4 + gds5 + gm5 - gm4;
it is negative because the rest of the damping comes through Rf and Ct, in the
term 2(1 + Ct/Co)/u above. go is more negative than before the second
revision (-1.470 against -1.066 mS at tt): by the hand estimate of R48 the
gate network's feedback into the input adds about 0.1 to 1/Q, which the
cross pair, with tails of less resistance and more gm (4.547 against
4.164 mS), must cancel. The
cancellation ratio Q/Q0 misses its budget of 10 at tt (11.3) and ff (13.6).
INV5's PMOS carries 0.515 mS at ss, against 1.258 at tt, since vq there is
close to its threshold (0.116 V of overdrive, ``make point``). The IM3 split
of the datasheet shows the balance of Rf against INV1 and the cross pair
that sets the dynamic range.
