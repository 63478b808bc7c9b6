Long records
============

These records run outside CI (``make records``). The figures below come from
one such run on the work tree after commit 644990c, with the core extracted
from its layout and the other blocks as schematics. Its first step,
``signoff sim signoff/pistune.toml model trim --corner tt,ss,ff``, fitted the
Verilog-A model at each corner from the transistors and made the trims with
8 mismatch samples a corner; the code map and the trim yield then run on the
compiled model. That run's model bench swept the Q codes in one tester, before
they were split over three testers; the step figures and model errors agree
with the sign-off run named in the README to within 0.015 % of step.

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
     - 0.055 %
     - 0.0031
     - 145.40 and 307.72 MHz
   * - ss, 1.08 V, -40 C
     - 51, 27
     - 0.072 %
     - 0.0007
     - 103.06 and 230.70 MHz
   * - ff, 1.32 V, 85 C
     - 6, 11
     - 0.098 %
     - 0.0034
     - 179.32 and 353.20 MHz

Code map
--------

``runs/code_map.py`` simulates the compiled model at every pair of codes,
64 × 32 at each corner, and writes f0 and the signed Q to
``doc/records/code_map_tt.csv``, ``code_map_ss.csv`` and ``code_map_ff.csv``
(generated files, with the run they came from in their first line). Every code
was resolved.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 over the map
     - Codes with right-half-plane poles
   * - tt
     - 145.41 to 307.55 MHz
     - 392 of 2048
   * - ss
     - 103.02 to 230.60 MHz
     - 1219 of 2048
   * - ff
     - 179.25 to 352.85 MHz
     - 262 of 2048

The right-half-plane codes lie at low f0 codes and high Q codes, where the
cancellation exceeds the losses. At ss they reach the trimmed Q code at low
f0 codes, as the review sweep found (R32 in ``doc/design_review.rst``). The
map extends the fit beyond the two sweeps it was fitted on, so its corners
far from them are the model's estimate.

Trim yield
----------

``runs/trim_yield.py`` takes the spread of the 8 trimmed mismatch samples at
tt from the typical model at their codes (standard deviation 0.0322 of ln f0
and 0.0134 of 1/Q), draws 256 dies from it with a fixed seed, and trims each
with the Python procedure against the compiled model of that die. The dies
are in ``doc/records/trim_yield.csv``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - dies within 197 to 203 MHz and Q 8 to 12
     - 256 of 256, none failed
   * - f0 and Q after trim
     - 198.71 to 201.30 MHz, Q 9.36 to 10.72
   * - passes
     - 2 for every die
   * - tester sweeps
     - median 7, worst 8 (6 on 93 dies, 7 on 132, 8 on 31)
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
     - 36.36
     - 14.28
     - 10.43
     - 9.12
     - 8.37
   * - f0
     - 181.14 MHz
     - 190.62 MHz
     - 198.69 MHz
     - 205.99 MHz
     - 212.75 MHz

With the codes held, f0 moves by 16 % and Q by a factor of 4 over the supply
range, and Q rises fastest below 1.2 V. The trim holds only near the supply
it was made at. The cause has not been analysed yet; the headroom loss of
R34 in ``doc/design_review.rst`` at 1.08 V would act in this direction. The
specification trims at each corner's own supply, where every row is met.
