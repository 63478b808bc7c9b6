All figures in this section come from the review bench on commit 58f9ddd,
the present sizing with MNF's bootstrapped gates and the f0 string's
worst-case taper (``signoff sim signoff/pistune.toml review --corner
tt,ss,ff``, the runs that ``make review`` makes, without the mismatch
samples): the whole macro at 27 C, the core extracted
from its layout and the other blocks as schematics, each corner trimmed first
and swept at its own trimmed codes. The trim gives f0 code 27 and Q code 14 at
tt, 53 and 23 at ss 1.08 V, 9 and 7 at ff 1.32 V. Nothing here was run with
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
     - 142.68
     - 105.05
     - 179.24
     - 1.706
   * - 8
     - 157.26
     - 114.69
     - 198.47
     - 1.730
   * - 16
     - 173.59
     - 125.72
     - 219.85
     - 1.749
   * - 24
     - 192.07
     - 138.33
     - 243.63
     - 1.761
   * - 32
     - 212.67
     - 152.67
     - 269.95
     - 1.768
   * - 40
     - 235.56
     - 168.85
     - 298.86
     - 1.770
   * - 48
     - 260.87
     - 187.03
     - 330.45
     - 1.767
   * - 56
     - 288.79
     - 207.42
     - 364.75
     - 1.759
   * - 63
     - 315.33
     - 227.24
     - 396.72
     - 1.746

The range covers 200 MHz at every corner with the trimmed code 4 or more from
either end (53 at ss leaves 10, 9 at ff leaves 9). The spread meets 1.75 at
codes 0, 8, 16 and 63 and misses it by up to 1.1 % (1.770) at codes 24 to
56. The ends of the range are those of the earlier taper.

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
     - 1.210
     - 1.078
     - 1.276
     - 1.18 (ff/ss)
   * - 8
     - 1.236
     - 1.132
     - 1.284
     - 1.13 (ff/ss)
   * - 16
     - 1.293
     - 1.181
     - 1.289
     - 1.09 (ff/ss)
   * - 24
     - 1.276
     - 1.225
     - 1.291
     - 1.05 (ff/ss)
   * - 32
     - 1.286
     - 1.258
     - 1.286
     - 1.02 (ff/ss)
   * - 40
     - 1.285
     - 1.278
     - 1.271
     - 1.01 (ss/ff)
   * - 48
     - 1.282
     - 1.296
     - 1.253
     - 1.03 (ss/ff)
   * - 56
     - 1.273
     - 1.310
     - 1.225
     - 1.07 (ss/ff)
   * - 63
     - 1.252
     - 1.312
     - 1.186
     - 1.11 (ss/ff)

Every step lies between 1.078 and 1.312 %, and the ratio is at most 1.18, so
both budgets are met at every listed code. The string is tapered for the
worst step over -40 to 85 C and 1.08 to 1.32 V, so at 27 C the steps sit
below the 1.43 to 1.47 % that the coldest points reach (``make steps``, and
the f0 DAC's entries in Design failures).

Signed 1/Q over the Q code range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Signed 1/Q from the response at the trimmed f0 code:

.. list-table::
   :header-rows: 1

   * - Corner
     - Q code 0
     - Q code 16
     - Q code 31
   * - tt 1.2 V (f0 code 27)
     - 0.2623
     - 0.0696
     - -0.1120
   * - ss 1.08 V (f0 code 53)
     - 0.2597
     - 0.1456
     - 0.0500
   * - ff 1.32 V (f0 code 9)
     - 0.1944
     - -0.0149
     - -0.2234

The low-Q end is above the budget's 0.19 at every corner (0.1944 at ff). The
high-Q end reaches below 0.07 at every corner, 0.0500 at ss, where Q code 31
gives Q = 20.0, at the 0.05 of R35 to four decimals; ss trims at Q code 23
and keeps eight codes above it. The mean step near the trimmed codes,
(0.1456 - 0.0500)/15 = 0.0064 at ss and (0.0696 + 0.1120)/15 = 0.0121 at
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
     - 142.68
     - -0.1375
     - 315.33
     - 0.4167
     - 0.678
   * - ss 1.08 V
     - 105.05
     - -0.5325
     - 227.24
     - 0.2183
     - 0.912
   * - ff 1.32 V
     - 179.24
     - 0.0456
     - 396.72
     - 0.4913
     - 0.524

The coupling misses its budget at tt and ss, by a little more than before the
second revision (0.632 and 0.882), and with the trimmed Q code the lowest f0
codes have right-half-plane poles at tt and ss (R32): a user who moves f0 far
down without moving Q gets an oscillator. The trim never goes there, since
its f0 search runs at the low-Q end, but the model's f0 sweep at the trimmed
Q code crosses those codes. The plan's formula,
d(1/Q)/d(ln f0) = 2(1 + Ct/Co)/u - 1/Q, gives 0.57 at tt from the design
point below (0.68 measured) and 0.75 at ss (0.91 measured): u is 5.02, not
the plan's 7. MNF's gate network adds about 0.6 pF to each output, which Co's
MIM gave back (0.19 pF in place of 0.73 pF), so Co stays at 3.4 pF.

Design point
~~~~~~~~~~~~

From the operating point of the whole macro at the trimmed codes, each figure
summed over one half of the core. Co and Ct come from the shift of f0 when
100 fF is added at the outputs or at the inputs of INV1 and INV2. Q at the
trimmed codes is that of the trim: 10.60 at tt, 10.10 at ss and 9.45 at ff
(CI of 5925cd3, the same codes).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.2 V
     - ss 1.08 V
     - ff 1.32 V
   * - gm1, INV1 (mS)
     - 21.148
     - 16.779
     - 25.795
   * - gds1, INV1 (mS)
     - 0.973
     - 0.723
     - 1.235
   * - gm4, INV3 or INV4 (mS)
     - 4.547
     - 3.930
     - 5.183
   * - gds4 (mS)
     - 0.128
     - 0.102
     - 0.156
   * - gm5, INV5 NMOS (mS)
     - 0.674
     - 0.588
     - 0.759
   * - gm5, INV5 PMOS (mS)
     - 1.207
     - 0.515
     - 1.767
   * - gf, MNF, MPF and the floor resistor (mS)
     - 0.609
     - 0.830
     - 0.475
   * - go at the output node (mS)
     - -1.528
     - -1.975
     - -1.216
   * - Co (pF)
     - 3.362
     - 3.375
     - 3.336
   * - Ct (pF)
     - 2.280
     - 2.336
     - 2.228
   * - u = gm1/(ω0·Co)
     - 5.02
     - 3.97
     - 6.12
   * - Q0, without INV3 and INV4
     - 0.875
     - 0.996
     - 0.770
   * - Q/Q0 at the trimmed Q
     - 12.1
     - 10.1
     - 12.3

go is the conductance at the output node alone, gds1 + gds4 + gds5 + gm5 - gm4;
it is negative because the rest of the damping comes through Rf and Ct, in the
term 2(1 + Ct/Co)/u above. go is more negative than before the second
revision (-1.528 against -1.066 mS at tt): by the hand estimate of R48 the
gate network's feedback into the input adds about 0.1 to 1/Q, which the
cross pair, with tails of less resistance and more gm (4.547 against
4.164 mS), must cancel. The
cancellation ratio Q/Q0 misses its budget of 10 at every corner, 12.1 at tt,
10.1 at ss and 12.3 at ff, against 11.3, 9.8 and 13.6 before the present
taper, since the trims now land elsewhere in their Q windows (Q 10.60, 10.10
and 9.45 against 9.74, 9.74 and 10.59). INV5's
PMOS carries 0.515 mS at ss, against 1.207 at tt, since vq there is close to
its threshold (0.116 V of overdrive, ``make point`` on ef33137). The IM3 split
of the datasheet shows the balance of Rf against INV1 and the cross pair
that sets the dynamic range.
