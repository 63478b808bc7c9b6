All figures in this section come from the review bench on commit c69ea06
(``signoff sim signoff/pistune.toml review --corner CORNER --samples 0`` for
tt, ss and ff, the runs that ``make review`` makes, without the mismatch
samples): the whole macro at 27 C, the core extracted from its layout and the
other blocks as schematics, each corner trimmed first and swept at its own
trimmed codes. The trim gives f0 code 25 and Q code 12 at tt, 53 and 20 at ss
1.08 V, 9 and 6 at ff 1.32 V. Nothing here was run with mismatch.

Commit c69ea06 drew INV3 and INV4 at 1.2 times their width before the tails.
The present sizing (commit 486fede, 1.08 times) was not swept, since the
runs started for it were starved of CPU beside the sign-off run and stopped:
it trims at f0 and Q codes 23 and 17 at tt, 51 and 27 at ss and 6 and 11 at
ff (sign-off run of 486fede): five to seven Q codes higher and two to three
f0 codes lower than in the tables below.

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
     - 140.66
     - 103.90
     - 176.32
     - 1.697
   * - 8
     - 157.56
     - 115.00
     - 198.56
     - 1.727
   * - 16
     - 175.95
     - 127.33
     - 222.42
     - 1.747
   * - 24
     - 195.91
     - 141.02
     - 247.93
     - 1.758
   * - 32
     - 217.14
     - 155.97
     - 274.53
     - 1.760
   * - 40
     - 239.05
     - 171.93
     - 301.30
     - 1.752
   * - 48
     - 261.34
     - 188.95
     - 327.69
     - 1.734
   * - 56
     - 283.53
     - 206.93
     - 353.06
     - 1.706
   * - 63
     - 302.38
     - 223.24
     - 373.88
     - 1.675

The range covers 200 MHz at every corner with the trimmed code 4 or more from
either end (53 at ss leaves 10). The spread meets 1.75 at the ends of the
range and at codes 8 and 16, and misses it by up to 0.6 % (1.760) at codes 24
to 40, against 2.43 to 2.91 in the first cut.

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
     - 1.449
     - 1.278
     - 1.530
     - 1.20 (ff/ss)
   * - 8
     - 1.406
     - 1.280
     - 1.457
     - 1.14 (ff/ss)
   * - 16
     - 1.367
     - 1.283
     - 1.394
     - 1.09 (ff/ss)
   * - 24
     - 1.333
     - 1.287
     - 1.332
     - 1.03 (ff/ss)
   * - 32
     - 1.245
     - 1.242
     - 1.218
     - 1.02 (ss/ff)
   * - 40
     - 1.160
     - 1.203
     - 1.106
     - 1.09 (ss/ff)
   * - 48
     - 1.068
     - 1.164
     - 0.989
     - 1.18 (ss/ff)
   * - 56
     - 0.966
     - 1.114
     - 0.868
     - 1.28 (ss/ff)
   * - 63
     - 0.878
     - 1.060
     - 0.773
     - 1.37 (ss/ff)

ss holds the 1.0 to 1.4 % band at every listed code. tt and ff leave it at
both ends: the steps fall from 1.45 and 1.53 % at the low codes to 0.88 and
0.77 % at the top, and the ratio reaches 1.20 at code 0 and 1.37 at code 63.
At the low codes, where the feedback NMOS has the least overdrive, its
threshold takes a larger share of each step than in R·C, and the string's
shorter lowest segments (doc/failures.rst, Lowest f0 step at tt) were set at
tt. The row f0_step is judged by the model bench at each corner's own
temperature; at ff and 27 C the step from code 0 to 1 is 1.530 %, above the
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
   * - tt 1.2 V (f0 code 25)
     - 0.2473
     - 0.0416
     - -0.1567
   * - ss 1.08 V (f0 code 53)
     - 0.2440
     - 0.1270
     - 0.0240
   * - ff 1.32 V (f0 code 9)
     - 0.1829
     - -0.0427
     - -0.2687

The window reaches below 0.07 at every corner (0.024 at ss) and runs above the
budget's 0.19 at the low-Q end at tt and ss. At ff the low-Q end is 0.1829,
just under 0.19, so a die at ff whose mismatch lowers 1/Q by more than 0.08
would start its Q search above Q = 10.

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
     - 140.66
     - -0.1210
     - 302.38
     - 0.3776
     - 0.641
   * - ss 1.08 V
     - 103.90
     - -0.5185
     - 223.24
     - 0.2006
     - 0.925
   * - ff 1.32 V
     - 176.32
     - 0.0394
     - 373.88
     - 0.4231
     - 0.474

The coupling misses its budget at tt and ss, and with the trimmed Q code the
lowest f0 codes have right-half-plane poles at tt and ss: a user who moves f0
far down without moving Q gets an oscillator. The trim never goes there, since
its f0 search runs at the low-Q end, but the model's f0 sweep at the trimmed Q
code crosses those codes. The plan's formula,
d(1/Q)/d(ln f0) = 2(1 + Ct/Co)/u - 1/Q, gives 0.58 at tt from the design
point below (0.64 measured) and 0.78 at ss (0.93 measured): the coupling is
high because u came out at 4.9 instead of the plan's 7, with Co at 3.5 pF
instead of 2.5 pF, the device and wiring capacitance of INV3 to INV6 on the
outputs adding to the 0.73 pF of MIM.

Design point
~~~~~~~~~~~~

From the operating point of the whole macro at the trimmed codes, each figure
summed over one half of the core. Co and Ct come from the shift of f0 when
100 fF is added at the outputs or at the inputs of INV1 and INV2. Q at the
trimmed codes is that of the trim: 10.54 at tt, 10.18 at ss and 9.89 at ff.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.2 V
     - ss 1.08 V
     - ff 1.32 V
   * - gm1, INV1 (mS)
     - 21.275
     - 16.788
     - 25.974
   * - gds1, INV1 (mS)
     - 0.981
     - 0.724
     - 1.246
   * - gm4, INV3 or INV4 (mS)
     - 4.572
     - 3.979
     - 5.183
   * - gds4 (mS)
     - 0.130
     - 0.104
     - 0.157
   * - gm5, INV5 NMOS (mS)
     - 0.797
     - 0.691
     - 0.895
   * - gm5, INV5 PMOS (mS)
     - 1.484
     - 0.679
     - 2.060
   * - gf, MNF, MPF and the floor resistor (mS)
     - 0.611
     - 0.856
     - 0.484
   * - go at the output node (mS)
     - -1.135
     - -1.750
     - -0.766
   * - Co (pF)
     - 3.499
     - 3.497
     - 3.476
   * - Ct (pF)
     - 2.282
     - 2.362
     - 2.223
   * - u = gm1/(ω0·Co)
     - 4.87
     - 3.82
     - 5.90
   * - Q0, without INV3 and INV4
     - 0.899
     - 1.021
     - 0.804
   * - Q/Q0 at the trimmed Q
     - 11.7
     - 10.0
     - 12.3

go is the conductance at the output node alone, gds1 + gds4 + gds5 + gm5 - gm4;
it is negative because the rest of the damping comes through Rf and Ct, in the
term 2(1 + Ct/Co)/u above. The cancellation ratio Q/Q0 misses its budget of 10
at tt (11.7) and ff (12.3): INV3 and INV4 cancel about 90 % of the damping, so
a 10 % rise of their conductance removes the rest. Under a large swing the
tails of INV3 and INV4 now hold their current, so a kick no longer locks the
core (doc/failures.rst, Limit cycle at ss, -40 C), but the ratio still
multiplies the IM3 of the cancelling inverters in the dynamic range. INV5's
PMOS carries 0.679 mS at ss, against 1.484 at tt, since vq there is close to
its threshold.
