All figures in this section come from ``make review`` on commit 7ef6179 (the
review bench,
``signoff sim signoff/pistune.toml review --corner CORNER`` for tt, ss and ff):
the whole macro at 27 C, the core extracted from its layout and the other
blocks as schematics, each corner trimmed first and swept at its own trimmed
codes. The trim gives f0 code 27 and Q code 13 at tt, 55 and 26 at ss 1.08 V,
9 and 5 at ff 1.32 V. Nothing here was run with mismatch.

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
     - 138.40
     - 101.75
     - 173.87
     - 1.709
   * - 8
     - 155.00
     - 112.59
     - 195.93
     - 1.740
   * - 16
     - 173.05
     - 124.61
     - 219.63
     - 1.763
   * - 24
     - 192.67
     - 137.95
     - 244.98
     - 1.776
   * - 32
     - 213.54
     - 152.52
     - 271.45
     - 1.780
   * - 40
     - 235.12
     - 168.09
     - 298.11
     - 1.773
   * - 48
     - 257.13
     - 184.71
     - 324.45
     - 1.757
   * - 56
     - 279.12
     - 202.32
     - 349.81
     - 1.729
   * - 63
     - 297.86
     - 218.36
     - 370.66
     - 1.697

The range covers 200 MHz at every corner with the trimmed code 4 or more from
either end. The spread meets 1.75 at the ends of the range and misses it by up
to 1.7 % (1.780) at codes 16 to 48, against 2.43 to 2.91 in the first cut.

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
     - 1.446
     - 1.273
     - 1.539
     - 1.21 (ff/ss)
   * - 8
     - 1.403
     - 1.275
     - 1.466
     - 1.15 (ff/ss)
   * - 16
     - 1.366
     - 1.278
     - 1.402
     - 1.10 (ff/ss)
   * - 24
     - 1.332
     - 1.282
     - 1.340
     - 1.05 (ff/ss)
   * - 32
     - 1.246
     - 1.238
     - 1.226
     - 1.01 (ss/ff)
   * - 40
     - 1.163
     - 1.201
     - 1.114
     - 1.08 (ss/ff)
   * - 48
     - 1.074
     - 1.164
     - 0.998
     - 1.17 (ss/ff)
   * - 56
     - 0.974
     - 1.118
     - 0.877
     - 1.27 (ss/ff)
   * - 63
     - 0.887
     - 1.068
     - 0.781
     - 1.37 (ss/ff)

ss holds the 1.0 to 1.4 % band at every listed code. tt and ff leave it at
both ends: the steps fall from 1.45 and 1.54 % at the low codes to 0.89 and
0.78 % at the top, and the ratio reaches 1.21 at code 0 and 1.37 at code 63.
At the low codes, where the feedback NMOS has the least overdrive, its
threshold takes a larger share of each step than in R·C, and the string's
shorter lowest segments (doc/failures.rst, Lowest f0 step at tt) were set at
tt. The row f0_step, judged by the model bench at each corner's own
temperature, is met (1.446, 1.353 and 1.418 % at tt, ss and ff in the CI run
of 9a5f822); at ff and 27 C the step from code 0 to 1 is 1.539 %, above the
row's 1.5 % limit, a case no row judges.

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
     - 0.2576
     - 0.0634
     - -0.1267
   * - ss 1.08 V (f0 code 55)
     - 0.2738
     - 0.1644
     - 0.0673
   * - ff 1.32 V (f0 code 9)
     - 0.1675
     - -0.0539
     - -0.2786

The window reaches below 0.07 at every corner (0.0673 at ss, by a small
margin) and runs above the budget's 0.19 at the low-Q end at tt and ss. At ff
the low-Q end is 0.1675, under 0.19, so a die at ff whose mismatch lowers 1/Q
by more than 0.07 would start its Q search above Q = 10; the mismatch samples
of CI at tt trimmed within 9.52 to 10.64.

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
     - 138.40
     - -0.1375
     - 297.86
     - 0.3731
     - 0.660
   * - ss 1.08 V
     - 101.75
     - -0.5672
     - 218.36
     - 0.1828
     - 0.961
   * - ff 1.32 V
     - 173.87
     - 0.0398
     - 370.66
     - 0.4231
     - 0.471

The coupling misses its budget at tt and ss, and with the trimmed Q code the
lowest f0 codes have right-half-plane poles at tt and ss: a user who moves f0
far down without moving Q gets an oscillator. The trim never goes there, since
its f0 search runs at the low-Q end, but the model's f0 sweep at the trimmed Q
code crosses those codes. The plan's formula,
d(1/Q)/d(ln f0) = 2(1 + Ct/Co)/u - 1/Q, gives 0.60 at tt from the design
point below (0.66 measured) and 0.80 at ss (0.96 measured): the coupling is
high because u came out at 4.7 instead of the plan's 7, with Co at 3.6 pF
instead of 2.5 pF, the device and wiring capacitance of INV3 to INV6 on the
outputs adding to the 1 pF of MIM.

Design point at tt
~~~~~~~~~~~~~~~~~~

From the operating point of the whole macro at the trimmed codes, each figure
summed over one half of the core. Co and Ct come from the shift of f0 when
100 fF is added at the outputs or at the inputs of INV1 and INV2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.2 V
     - ss 1.08 V
     - ff 1.32 V
   * - gm1, INV1 (mS)
     - 21.256
     - 16.759
     - 26.075
   * - gds1, INV1 (mS)
     - 0.980
     - 0.722
     - 1.253
   * - gm4, INV3 or INV4 (mS)
     - 4.580
     - 3.931
     - 5.253
   * - gds4 (mS)
     - 0.129
     - 0.101
     - 0.159
   * - gm5, INV5 NMOS (mS)
     - 0.795
     - 0.688
     - 0.902
   * - gm5, INV5 PMOS (mS)
     - 1.425
     - 0.495
     - 2.117
   * - gf, MNF, MPF and the floor resistor (mS)
     - 0.645
     - 0.898
     - 0.480
   * - go at the output node (mS)
     - -1.207
     - -1.895
     - -0.762
   * - Co (pF)
     - 3.609
     - 3.627
     - 3.550
   * - Ct (pF)
     - 2.285
     - 2.365
     - 2.224
   * - u = gm1/(ω0·Co)
     - 4.68
     - 3.68
     - 5.88
   * - Q0, without INV3 and INV4
     - 0.925
     - 1.066
     - 0.800
   * - Q/Q0 at the trimmed Q
     - 10.6
     - 9.6
     - 12.3

go is the conductance at the output node alone, gds1 + gds4 + gds5 + gm5 - gm4;
it is negative because the rest of the damping comes through Rf and Ct, in the
term 2(1 + Ct/Co)/u above. The cancellation ratio Q/Q0 misses its budget of 10
at tt (10.6) and ff (12.3): INV3 and INV4 cancel about 90 % of the damping, so
a 10 % rise of their conductance under swing or at a colder corner removes the
rest, which is the limit cycle at ss and -40 C and the IM3 of the dynamic
range (doc/failures.rst). INV5's PMOS carries 0.495 mS at ss, against 1.425 at
tt, since vq there is close to its threshold.
