All figures in this section come from the review bench on commit 76ae0d6,
the present sizing with INV3 and INV4 at 1.08 times their old width on their
tails (``signoff sim signoff/pistune.toml review --corner CORNER --samples 0``
for tt, ss and ff, the runs that ``make review`` makes, without the mismatch
samples): the whole macro at 27 C, the core extracted from its layout and the
other blocks as schematics, each corner trimmed first and swept at its own
trimmed codes. The trim gives f0 code 23 and Q code 17 at tt, 51 and 27 at ss
1.08 V, 6 and 11 at ff 1.32 V, the codes of the sign-off run. Nothing here
was run with mismatch.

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
     - 145.40
     - 107.15
     - 182.66
     - 1.705
   * - 8
     - 162.53
     - 118.51
     - 205.13
     - 1.731
   * - 16
     - 181.13
     - 131.11
     - 229.19
     - 1.748
   * - 24
     - 201.30
     - 145.09
     - 254.83
     - 1.756
   * - 32
     - 222.69
     - 160.35
     - 281.48
     - 1.755
   * - 40
     - 244.69
     - 176.63
     - 308.14
     - 1.745
   * - 48
     - 266.97
     - 193.94
     - 334.27
     - 1.724
   * - 56
     - 289.05
     - 212.16
     - 359.24
     - 1.693
   * - 63
     - 307.72
     - 228.62
     - 379.64
     - 1.661

The range covers 200 MHz at every corner with the trimmed code 4 or more from
either end (51 at ss leaves 12, 6 at ff leaves 6). The spread meets 1.75 at
the ends of the range and at codes 8, 16 and 40, and misses it by up to 0.3 %
(1.756) at codes 24 and 32, against 2.43 to 2.91 in the first cut.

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
     - 1.422
     - 1.268
     - 1.494
     - 1.18 (ff/ss)
   * - 8
     - 1.380
     - 1.270
     - 1.423
     - 1.12 (ff/ss)
   * - 16
     - 1.343
     - 1.273
     - 1.362
     - 1.07 (ff/ss)
   * - 24
     - 1.309
     - 1.277
     - 1.300
     - 1.02 (ff/ss)
   * - 32
     - 1.221
     - 1.233
     - 1.186
     - 1.04 (ss/ff)
   * - 40
     - 1.135
     - 1.178
     - 1.073
     - 1.10 (ss/ff)
   * - 48
     - 1.042
     - 1.151
     - 0.957
     - 1.20 (ss/ff)
   * - 56
     - 0.940
     - 1.098
     - 0.837
     - 1.31 (ss/ff)
   * - 63
     - 0.852
     - 1.042
     - 0.744
     - 1.40 (ss/ff)

ss holds the 1.0 to 1.4 % band at every listed code. tt and ff leave it at
both ends: the steps fall from 1.42 and 1.49 % at the low codes to 0.85 and
0.74 % at the top, and the ratio reaches 1.18 at code 0 and 1.40 at code 63.
At the low codes, where the feedback NMOS has the least overdrive, its
threshold takes a larger share of each step than in R·C, and the string's
shorter lowest segments (doc/failures.rst, Lowest f0 step at tt) were set at
tt. The row f0_step is judged by the model bench at each corner's own
temperature; at ff and 27 C the largest step, 1.494 % from code 0 to 1, is
just inside the row's 1.5 % limit.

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
     - 0.3225
     - 0.1098
     - -0.0948
   * - ss 1.08 V (f0 code 51)
     - 0.2964
     - 0.1786
     - 0.0743
   * - ff 1.32 V (f0 code 6)
     - 0.2697
     - 0.0277
     - -0.2095

The low-Q end is above the budget's 0.19 at every corner (0.2697 at ff, where
the first drawing gave 0.1829). The high-Q end reaches below 0.07 at tt and
ff but only to 0.0743 at ss, where Q code 31 gives Q = 13.5: ss trims at Q
code 27 and keeps four codes above it, but a die at ss whose mismatch raises
1/Q by more than 0.026 would run out of codes before Q = 10.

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
     - 145.40
     - -0.0959
     - 307.72
     - 0.3870
     - 0.629
   * - ss 1.08 V
     - 107.15
     - -0.4684
     - 228.62
     - 0.2193
     - 0.898
   * - ff 1.32 V
     - 182.66
     - 0.0664
     - 379.64
     - 0.4334
     - 0.455

The coupling misses its budget at tt and ss, and with the trimmed Q code the
lowest f0 codes have right-half-plane poles at tt and ss: a user who moves f0
far down without moving Q gets an oscillator. The trim never goes there, since
its f0 search runs at the low-Q end, but the model's f0 sweep at the trimmed Q
code crosses those codes. The plan's formula,
d(1/Q)/d(ln f0) = 2(1 + Ct/Co)/u - 1/Q, gives 0.58 at tt from the design
point below (0.63 measured) and 0.76 at ss (0.90 measured): the coupling is
high because u came out at 5.0 instead of the plan's 7, with Co at 3.4 pF
instead of 2.5 pF, the device and wiring capacitance of INV3 to INV6 on the
outputs adding to the 0.73 pF of MIM.

Design point
~~~~~~~~~~~~

From the operating point of the whole macro at the trimmed codes, each figure
summed over one half of the core. Co and Ct come from the shift of f0 when
100 fF is added at the outputs or at the inputs of INV1 and INV2. Q at the
trimmed codes is that of the trim: 10.43 at tt, 9.94 at ss and 9.48 at ff.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.2 V
     - ss 1.08 V
     - ff 1.32 V
   * - gm1, INV1 (mS)
     - 21.023
     - 16.695
     - 25.586
   * - gds1, INV1 (mS)
     - 0.964
     - 0.717
     - 1.222
   * - gm4, INV3 or INV4 (mS)
     - 4.164
     - 3.616
     - 4.728
   * - gds4 (mS)
     - 0.116
     - 0.093
     - 0.141
   * - gm5, INV5 NMOS (mS)
     - 0.778
     - 0.683
     - 0.870
   * - gm5, INV5 PMOS (mS)
     - 1.197
     - 0.470
     - 1.760
   * - gf, MNF, MPF and the floor resistor (mS)
     - 0.593
     - 0.824
     - 0.460
   * - go at the output node (mS)
     - -1.066
     - -1.623
     - -0.682
   * - Co (pF)
     - 3.366
     - 3.358
     - 3.340
   * - Ct (pF)
     - 2.278
     - 2.359
     - 2.218
   * - u = gm1/(ω0·Co)
     - 5.00
     - 3.94
     - 6.12
   * - Q0, without INV3 and INV4
     - 0.944
     - 1.072
     - 0.832
   * - Q/Q0 at the trimmed Q
     - 11.0
     - 9.3
     - 11.4

go is the conductance at the output node alone, gds1 + gds4 + gds5 + gm5 - gm4;
it is negative because the rest of the damping comes through Rf and Ct, in the
term 2(1 + Ct/Co)/u above. The cancellation ratio Q/Q0 misses its budget of 10
at tt (11.0) and ff (11.4): INV3 and INV4 cancel about 90 % of the damping, so
a 10 % rise of their conductance removes the rest. Under a large swing the
tails of INV3 and INV4 hold their current, so a kick no longer locks the
core (doc/failures.rst, Limit cycle at ss, -40 C), but the ratio still
multiplies the IM3 of the cancelling inverters in the dynamic range. INV5's
PMOS carries 0.470 mS at ss, against 1.197 at tt, since vq there is close to
its threshold.
