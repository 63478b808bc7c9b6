f0 over the code range
~~~~~~~~~~~~~~~~~~~~~~

Peak frequency of the differential output at every eighth f0 code, q code 16.
The spread is ff over ss at the same code.

.. list-table::
   :header-rows: 1

   * - f0 code
     - tt 1.2 V (MHz)
     - ss 1.08 V (MHz)
     - ff 1.32 V (MHz)
     - Spread ff/ss
   * - 0
     - 159.2
     - 97.5
     - 236.9
     - 2.43
   * - 8
     - 176.1
     - 105.0
     - 267.6
     - 2.55
   * - 16
     - 195.8
     - 113.9
     - 302.5
     - 2.66
   * - 24
     - 218.2
     - 124.4
     - 341.0
     - 2.74
   * - 32
     - 242.9
     - 136.4
     - 382.6
     - 2.81
   * - 40
     - 269.8
     - 149.8
     - 426.8
     - 2.85
   * - 48
     - 298.5
     - 164.5
     - 473.8
     - 2.88
   * - 56
     - 329.2
     - 180.6
     - 523.5
     - 2.90
   * - 63
     - 357.7
     - 195.6
     - 569.3
     - 2.91

Mean step per code over each group of eight codes, and the ratio of the ff
step to the ss step:

.. list-table::
   :header-rows: 1

   * - Codes
     - tt (%)
     - ss (%)
     - ff (%)
     - Step ratio ff/ss
   * - 0 to 8
     - 1.26
     - 0.93
     - 1.53
     - 1.65
   * - 8 to 16
     - 1.34
     - 1.03
     - 1.55
     - 1.50
   * - 16 to 24
     - 1.36
     - 1.10
     - 1.51
     - 1.37
   * - 24 to 32
     - 1.35
     - 1.16
     - 1.45
     - 1.25
   * - 32 to 40
     - 1.32
     - 1.18
     - 1.38
     - 1.17
   * - 40 to 48
     - 1.27
     - 1.18
     - 1.31
     - 1.11
   * - 48 to 56
     - 1.23
     - 1.17
     - 1.26
     - 1.07
   * - 56 to 63
     - 1.19
     - 1.15
     - 1.20
     - 1.04

The spread at one code is 2.4 to 2.9 against a budget of 1.75, and the step
ratio reaches 1.65 at the low codes against 1.18. ss does not reach 200 MHz at
code 63 and ff does not come down to 200 MHz at code 0. The review of this cut
decides between the levers inside the blocks and the regulated inverter supply
of the plan's fallback.

Inverter transconductance
~~~~~~~~~~~~~~~~~~~~~~~~~

gm of INV1 (NMOS plus PMOS) at its trip point, from the operating point of the
whole macro at the f0 code nearest 200 MHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - gm (mS)
   * - tt 1.2 V
     - 4.47
   * - ss 1.08 V
     - 2.36
   * - ff 1.32 V
     - 6.88

The ratio of ff to ss is 2.92.

Signed 1/Q over the Q code range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Signed 1/Q from the phase slope at the peak, at the f0 code nearest 200 MHz
(tt code 16 at 195.8 MHz, ss code 63 at 195.6 MHz, ff code 0 at 236.9 MHz):

.. list-table::
   :header-rows: 1

   * - Corner
     - q code 0
     - q code 16
     - q code 31
   * - tt 1.2 V
     - 0.165
     - -0.038
     - -0.164
   * - ss 1.08 V
     - 0.448
     - 0.381
     - 0.340
   * - ff 1.32 V
     - 0.376
     - 0.065
     - -0.135

At tt the window runs from 0.165 to -0.164, so it covers the mismatch
samples, which move 1/Q by up to +0.2, at the cost of right-half-plane poles
at the high codes of a typical die. The trim never reaches them, because it
climbs from the low-Q side. At ss the window stays above 0.34, so Q = 10 is
out of reach there. At ff it is reached near code 19, at an f0 above the range.
