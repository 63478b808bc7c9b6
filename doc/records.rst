Long records
============

These records run outside CI (``make records``). The figures below come from
one such run on commit ef33137, the present sizing with MNF's bootstrapped
gates, with the core extracted from its layout and the other blocks as
schematics. Its first step, ``signoff sim signoff/pistune.toml model trim
--corner tt,ss,ff``, fitted the Verilog-A model at each corner from the
transistors and made the trims with 8 mismatch samples a corner; the code
map and the trim yield then run on the compiled model. One mismatch trim at
ss failed (below), so ``make records`` stopped after its first step, and the
code map, the trim yield and Q against vdd were then run by hand with the
same commands. On the present tree the model bench fits nothing, and
``make records`` maps the codes with the shipped cards of
``model/pistune_bq.lib`` (datasheet, Behavioural model).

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
     - 24, 13
     - 0.080 %
     - 0.0022
     - 142.57 and 315.90 MHz
   * - ss, 1.08 V, -40 C
     - 52, 23
     - 0.134 %
     - 0.0015
     - 100.38 and 227.70 MHz
   * - ff, 1.32 V, 85 C
     - 8, 8
     - 0.054 %
     - 0.0025
     - 176.57 and 369.23 MHz

The trims of the same run with 8 mismatch samples a corner, at 27 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 (MHz)
     - Q
     - f0 codes
     - Q codes
   * - tt
     - 198.75 to 201.61
     - 9.73 to 10.38
     - 15 to 31
     - 9 to 20
   * - ss, 7 samples
     - 199.00 to 200.72
     - 9.72 to 10.12
     - 43 to 54
     - 9 to 24
   * - ff
     - 199.30 to 202.76
     - 9.61 to 10.25
     - 0 to 12
     - 4 to 11

At ss the sixth sample ran out of Q codes and its trim failed, with Q = 6.33
at f0 code 59 and Q code 31. It is the die with the highest codes at tt too
(31 and 20): its f0 at a given code is low, so its f0 code is high, and
through the coupling of 0.91 at ss (R32) its 1/Q at the top Q code is about
0.1 above that of the typical die. Before the second revision two of 8
samples at ss trimmed to Q code 31 with Q = 9.00 and 9.49, so the window was
as short then (R35). At ff the fifth sample trims to f0 code 0, the bottom,
at 202.76 MHz. These dies are not the same as those of the earlier record,
since the new devices deal the fixed-seed stream anew: with another seed
(``signoff sim signoff/pistune.toml trim --corner tt --samples 16 --seed
7``) the present sizing trims its 16 dies to f0 codes 20 to 32 and Q codes
11 to 19, and the sizing of 30e99cc (its own tree, extracted core) to f0
codes 17 to 31 and Q codes 14 to 21, so the spread has not grown. Neither margin is a row of
the specification; both stand in the review_sweep row of
``signoff/pending``.

Code map
--------

``runs/code_map.py`` simulates the compiled model at every pair of codes,
64 × 32 at each corner, and writes f0 and the signed Q to
``doc/records/code_map_tt.csv``, ``code_map_ss.csv`` and ``code_map_ff.csv``
(generated files, with the run they came from in their first line). One code
at ss (f0 code 40, Q code 9) was not resolved: 1/Q crosses zero there
between its neighbours, and the sweep cannot measure a band that narrow.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 over the map
     - Codes with right-half-plane poles
   * - tt
     - 142.49 to 315.65 MHz
     - 544 of 2048
   * - ss
     - 100.28 to 227.39 MHz
     - 1403 of 2048
   * - ff
     - 176.53 to 369.06 MHz
     - 286 of 2048

The right-half-plane codes lie at low f0 codes and high Q codes, where the
cancellation exceeds the losses, and there are more of them than before the
second revision (386, 1207 and 240), since the coupling rose. At ss they
reach the trimmed Q code at low f0 codes, and the lowest f0 codes are
unstable at every Q code of the model, as the review sweep found at the
trimmed Q code (R32 in ``doc/design_review.rst``). The map extends the fit
beyond the two sweeps it was fitted on, so its corners far from them are the
model's estimate.

Trim yield
----------

``runs/trim_yield.py`` takes the spread of the 8 trimmed mismatch samples at
tt from the typical model at their codes (standard deviation 0.0658 of ln f0
and 0.0203 of 1/Q), draws 256 dies from it with a fixed seed, and trims each
with the Python procedure against the compiled model of that die. The dies
are in ``doc/records/trim_yield.csv``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - dies within 197 to 203 MHz and Q 8 to 12
     - 256 of 256, none failed
   * - f0 and Q after trim
     - 198.72 to 201.30 MHz, Q 9.43 to 10.65
   * - passes
     - 2 for every die
   * - tester sweeps
     - median 6, worst 8 (5 on 6 dies, 6 on 128, 7 on 117, 8 on 5)
   * - f0 codes
     - 11 to 37
   * - Q codes
     - 2 to 24

The spread comes from 8 samples only, and the model moves every code of a
die by the same offset, so the record says nothing of a die whose steps
differ from the typical ones.

Q against vdd
-------------

``benches/q_vdd.py`` trims once at 1.2 V and 27 C on the transistors at tt
and measures the same codes (f0 code 24, Q code 13) at each supply
(``signoff sim signoff/pistune.toml q_vdd --corner tt``), with the rails and
the reference's voltage across its 6.6 kohm beside them.

.. list-table::
   :header-rows: 1

   * - vdd
     - 1.08 V
     - 1.14 V
     - 1.20 V
     - 1.26 V
     - 1.32 V
   * - Q
     - 35.68
     - 13.40
     - 9.74
     - 8.53
     - 7.85
   * - f0
     - 180.72 MHz
     - 190.28 MHz
     - 198.42 MHz
     - 205.78 MHz
     - 212.60 MHz
   * - vc
     - 0.8409 V
     - 0.8468 V
     - 0.8521 V
     - 0.8569 V
     - 0.8613 V
   * - vq
     - 0.9444 V
     - 0.9777 V
     - 0.9995 V
     - 1.0105 V
     - 1.0179 V
   * - V_CN
     - 0.7737 V
     - 0.7861 V
     - 0.7965 V
     - 0.8059 V
     - 0.8146 V
   * - reference
     - 0.0697 V
     - 0.0723 V
     - 0.0747 V
     - 0.0769 V
     - 0.0790 V

With the codes held, f0 moves by 18 % and Q by a factor of 4.5 over the
supply range, as before the second revision for dynamic range (34.90 to
8.24 and 181.20 to 212.93 MHz on d3654e6), and Q rises fastest below 1.2 V.
The reference's current rises 13 % from 1.08 to 1.32 V, since its PMOS
mirror sees vdd on one drain, and vc, V_CN and vq follow it; below 1.2 V the
Q DAC's levels sag too. The cause is in ``doc/failures.rst`` (Q against
vdd), with a scratch run that fed every PMOS on pbias from an ideal 1.2 V.
The trim holds only near the supply it was made at. The specification trims
at each corner's own supply, where every row is met.
