Long records
============

These records run outside CI (``make records``). The figures below come from
one such run on commit d3654e6, the present sizing with the revised output buffer,
with the core extracted from its layout and the other blocks as schematics.
Its first step, ``signoff sim signoff/pistune.toml model trim --corner
tt,ss,ff``, fitted the Verilog-A model at each corner from the transistors
and made the trims with 8 mismatch samples a corner; the code map and the
trim yield then run on the compiled model.

Model fit
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed codes
     - Largest f0 error of the model
     - Largest 1/Q error over the Q codes
     - f0 at code 0 and 63
   * - tt, 1.2 V, 27 C
     - 23, 17
     - 0.076 %
     - 0.0022
     - 145.42 and 319.01 MHz
   * - ss, 1.08 V, -40 C
     - 50, 26
     - 0.13 %
     - 0.0013
     - 102.91 and 232.06 MHz
   * - ff, 1.32 V, 85 C
     - 6, 12
     - 0.053 %
     - 0.0024
     - 179.48 and 372.07 MHz

The trims of the same run with 8 mismatch samples a corner, at 27 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 (MHz)
     - Q
     - f0 codes
     - Q codes
   * - tt
     - 198.82 to 200.71
     - 9.46 to 10.07
     - 19 to 26
     - 15 to 18
   * - ss
     - 198.78 to 200.68
     - 9.00 to 10.28
     - 46 to 54
     - 21 to 31
   * - ff
     - 198.92 to 201.54
     - 9.46 to 11.03
     - 3 to 8
     - 10 to 12

At ss two samples ran out of Q codes: they trim to Q code 31, the top, with
Q = 9.00 and 9.49, inside the row's 8 to 12 but short of 10, and a third
stops at Q code 30. With the output buffer before d3654e6 the same samples
gave Q = 8.32 and 9.64 at Q code 31 (``signoff sim signoff/pistune.toml trim
--corner ss --at temp=27`` on 9d5140f), so the window was as short before. This is the case that
R35 of ``doc/design_review.rst`` foresaw, with the high-Q end at 1/Q =
0.0649 at ss rather than 0.05. At ff two samples sit within 4 codes of the
bottom f0 code (3). Neither margin is a row of the specification; both stand
in the review_sweep row of ``signoff/pending``.

Code map
--------

``runs/code_map.py`` simulates the compiled model at every pair of codes,
64 × 32 at each corner, and writes f0 and the signed Q to
``doc/records/code_map_tt.csv``, ``code_map_ss.csv`` and ``code_map_ff.csv``
(generated files, with the run they came from in their first line). One code
at tt (f0 code 33, Q code 30) and one at ff (26, 28) were not resolved: 1/Q
crosses zero there between its neighbours (Q 122 and -122 at tt, 173 and
-170 at ff), and the sweep cannot measure a band that narrow.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 over the map
     - Codes with right-half-plane poles
   * - tt
     - 145.35 to 318.76 MHz
     - 386 of 2048
   * - ss
     - 102.82 to 231.75 MHz
     - 1207 of 2048
   * - ff
     - 179.44 to 371.90 MHz
     - 240 of 2048

The right-half-plane codes lie at low f0 codes and high Q codes, where the
cancellation exceeds the losses. At ss they reach the trimmed Q code at low
f0 codes, as the review sweep found (R32 in ``doc/design_review.rst``). The
map extends the fit beyond the two sweeps it was fitted on, so its corners
far from them are the model's estimate.

Trim yield
----------

``runs/trim_yield.py`` takes the spread of the 8 trimmed mismatch samples at
tt from the typical model at their codes (standard deviation 0.0323 of ln f0
and 0.0138 of 1/Q), draws 256 dies from it with a fixed seed, and trims each
with the Python procedure against the compiled model of that die. The dies
are in ``doc/records/trim_yield.csv``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - dies within 197 to 203 MHz and Q 8 to 12
     - 256 of 256, none failed
   * - f0 and Q after trim
     - 198.71 to 201.30 MHz, Q 9.35 to 10.73
   * - passes
     - 2 for every die
   * - tester sweeps
     - median 7, worst 8 (6 on 113 dies, 7 on 122, 8 on 21)
   * - f0 codes
     - 17 to 29 (most at 22 to 26)
   * - Q codes
     - 13 to 22 (most at 16 to 18)

The spread comes from 8 samples only, and the model moves every code of a
die by the same offset, so the record says nothing of a die whose steps
differ from the typical ones.

Q against vdd
-------------

``benches/q_vdd.py`` trims once at 1.2 V and 27 C on the transistors at tt
and measures the same codes (f0 code 23, Q code 17) at each supply
(``signoff sim signoff/pistune.toml q_vdd --corner tt``).

.. list-table::
   :header-rows: 1

   * - vdd
     - 1.08 V
     - 1.14 V
     - 1.20 V
     - 1.26 V
     - 1.32 V
   * - Q
     - 34.90
     - 14.02
     - 10.26
     - 8.98
     - 8.24
   * - f0
     - 181.20 MHz
     - 190.70 MHz
     - 198.80 MHz
     - 206.13 MHz
     - 212.93 MHz

With the codes held, f0 moves by 16 % and Q by a factor of 4 over the supply
range, and Q rises fastest below 1.2 V. The trim holds only near the supply
it was made at. The cause has not been analysed yet; the headroom loss of
R34 in ``doc/design_review.rst`` at 1.08 V would act in this direction. The
specification trims at each corner's own supply, where every row is met.
