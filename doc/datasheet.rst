pistune datasheet
=================

pistune is a trimmed 200 MHz bandpass filter macro on IHP SG13G2 at 1.2 V,
for the IF strip of a receiver. The core is a pseudo-differential Rm-C
biquad of CMOS inverters, after Lu, Wu and Tsai (Design Techniques for
VHF/UHF High-Q Tunable Bandpass Filters Using Simple CMOS Inverter-Based
Transresistance Amplifiers, Section II). INV1 to INV4 run from a core rail
whose current comes from a constant-gm reference on rppd, so that their
transconductance follows 1/R. A 6-bit rppd string DAC fed from the same
reference sets the overdrive of the triode feedback devices, so f0 follows
1/(R·C) at every code. Q is raised to 10 by conductance cancellation
between cross-coupled and self-shorted inverters; a 5-bit DAC sets the
supply of the self-shorted pair through a regulated rail. The output leaves
through AC-coupled PMOS super followers.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vref
     - input
     - bias reference, 0.9 V, driven through 50 ohm
   * - inp, inn
     - input
     - differential signal, AC-coupled inside, driven through 50 ohm on each side
   * - voutp, voutn
     - output
     - differential output into 1 pF on each side and 2 kohm differential
   * - fcode5 to fcode0
     - input
     - static f0 trim code, binary, 0 gives the lowest f0
   * - qcode4 to qcode0
     - input
     - static Q trim code, binary, a higher code gives a higher Q

The SPICE view is ``netlist/pistune.spice`` with the six blocks beside it.
``xschem/pistune.sym`` places the macro in an xschem testbench, with the
pins above in the subcircuit's order, and includes the netlists when the
testbench is netlisted. The Verilog-A view ``model/pistune_bq.va`` has the
same pins.

Results
-------

From ``.ci/run`` on a clean clone of commit 400a7ec, with the core extracted
from its layout and the other blocks as schematics; every figure is from the
transistors but the model's error, which compares the compiled Verilog-A
model with them. Each row holds at every corner named, tt at 1.2 V and 27 C,
ss at 1.08 V and -40 C, ff at 1.32 V and 85 C, with trims at 27 C. The
dynamic range is the one row missed, analysed in ``doc/failures.rst``.

.. list-table::
   :header-rows: 1
   :widths: 34 16 38 12

   * - Row
     - Limit
     - Figure
     - Status
   * - f0 after trim, tt / ss / ff at 27 C
     - 197 to 203 MHz
     - 198.80 / 198.81 / 199.48 MHz at f0 codes 23 / 50 / 6
     - met
   * - f0 after trim, 8 mismatch dies at tt
     - 197 to 203 MHz
     - 198.82 to 200.71 MHz
     - met
   * - Q after trim, tt / ss / ff
     - 8 to 12
     - 10.26 / 10.12 / 10.96 at Q codes 17 / 26 / 12
     - met
   * - Q after trim, 8 mismatch dies
     - 8 to 12
     - 9.46 to 10.07
     - met
   * - Q at 0 and 70 C with the 27 C codes
     - 5 to 30
     - 8.45 to 13.16
     - met
   * - ringing fall after a step, 0 and 70 C
     - at least 20 dB
     - 51.5 to 57.4 dB
     - met
   * - Q at -40 and 85 C (stretch)
     - 5 to 30
     - 7.72 to 19.03
     - met
   * - largest f0 step, tt / ss / ff
     - at most 1.5 %
     - 1.423 / 1.352 / 1.375 %
     - met
   * - smallest f0 step (monotonic)
     - at least 0
     - 1.076 / 1.215 / 0.943 %
     - met
   * - model f0 error over the f0 codes
     - at most 3 %
     - 0.076 / 0.13 / 0.053 %
     - met
   * - dynamic range at tt
     - at least 40 dB
     - 29.44 dB (noise 434.6 uV rms, 12.89 mV rms per tone at -40 dBc)
     - missed
   * - power at tt
     - at most 7.5 mW
     - 4.43 mW
     - met
   * - selectivity, tt / ss / ff and 4 dies
     - at least 20 dB
     - 22.82 / 23.23 / 23.35 dB, dies 22.11 to 22.61 dB
     - met
   * - lowest loop phase margin
     - at least 45 deg
     - 58.5 to 60.3 deg
     - met
   * - start-up of the reference and rails
     - at most 10 us
     - 1.314 to 1.879 us
     - met
   * - start-up of the core, 0 and 70 C
     - at most 10 us
     - 1.672 to 2.229 us
     - met
   * - f0 drift 0 to 70 C (stretch)
     - at most 12 %
     - -1.77 to 0.84 %
     - met

Linearity and operating point
-----------------------------

The benches below run outside CI on commit d3654e6, with the core extracted
from its layout and the other blocks as schematics, at 27 C and the codes
that each corner trims to: f0 code 23 and Q code 17 at tt, 50 and 26 at ss
1.08 V.

IM3 by device role (``make split``, bench ``im3_split`` at tt). Two tones of
0.886 mV at 199 and 201 MHz give 12.99 mV rms per tone at the output and
IM3 of -39.85 dBc at 197 MHz. Each group of devices is replayed alone with
the core's pins of that run, and its nonlinear current is taken to the
output through the filter's transimpedance; the share is the part of the
total along its phase.

.. list-table::
   :header-rows: 1

   * - Group
     - IM3 alone (dBc)
     - Share (%)
   * - Rf: MNF, MPF and the floor resistor RF0
     - -39.95
     - 90
   * - INV1 and INV2
     - -57.63
     - 7.7
   * - INV3 and INV4 with their tails
     - -46.85
     - -1.4
   * - INV5 and INV6
     - -61.57
     - 1.4
   * - the rails' ripple (vc, vq, vcn, vcp) through the groups
     - -67.61
     - 1.1
   * - output buffer
     - -85.85
     - 0.4
   * - neutralization
     - -84.57
     - 0.5
   * - MIM capacitors
     - -91.21
     - 0.2
   * - rest, the difference to the output's own product
     - -72.43
     - 0.0

The groups' currents, summed, leave 2.4 % of the core's own product at
197 MHz unexplained (1.8 % at 203 MHz), and the whole core replayed at once
2.3 % (1.8 %). With the pins' common mode removed, Rf alone falls to about -51 dBc
(a scratch replay of the same split on 9d5140f): most of its IM3 is MNF's
second-order term mixing the outputs' even-order common mode near 2 and
400 MHz.

Overdrive (vgs - vth) and margin beyond saturation (vds - vdsat) of each
role, the mean over its fingers (``make point``, bench ``core_point``). MNF
is a triode resistor; its negative margin is by design.

.. list-table::
   :header-rows: 1

   * - Device
     - tt overdrive (V)
     - tt margin (V)
     - ss overdrive (V)
     - ss margin (V)
   * - INV1 NMOS
     - 0.049
     - 0.232
     - 0.029
     - 0.272
   * - INV1 PMOS
     - 0.094
     - 0.330
     - 0.079
     - 0.374
   * - MNF
     - 0.145
     - -0.171
     - 0.198
     - -0.200
   * - INV3 NMOS
     - 0.067
     - 0.213
     - 0.052
     - 0.254
   * - INV3 PMOS
     - 0.101
     - 0.318
     - 0.092
     - 0.358
   * - INV5 NMOS
     - 0.129
     - 0.203
     - 0.115
     - 0.240
   * - INV5 PMOS
     - 0.233
     - 0.364
     - 0.097
     - 0.349

The pins at tt: vc 0.852 V, vq 0.953 V, vcn 0.793 V, the outputs 0.366 V; at
ss: vc 0.916 V, vq 0.891 V, vcn 0.923 V, the outputs 0.396 V. INV2, INV4
and INV6 match INV1, INV3 and INV5.

Admittance of the output node at 200 MHz with the outputs held at a
differential offset (same bench), the conductance G and its rise:

.. list-table::
   :header-rows: 1

   * - Offset (mV)
     - tt G (mS)
     - tt rise (%)
     - ss G (mS)
     - ss rise (%)
   * - 0
     - 0.1837
     - 0
     - 0.1807
     - 0
   * - 10
     - 0.1853
     - 0.90
     - 0.1822
     - 0.83
   * - 20
     - 0.1903
     - 3.60
     - 0.1866
     - 3.31
   * - 30
     - 0.1986
     - 8.10
     - 0.1941
     - 7.44
   * - 50
     - 0.2250
     - 22.50
     - 0.2180
     - 20.67

The susceptance moves from 0.0513 to 0.0464 mS at tt and 0.0625 to 0.0434
mS at ss over the same offsets. The output buffer's schematic alone (bench
``buffer_tones``, 50 mV rms per tone at the output) gives -61.70 dBc at tt,
-60.11 at ss and -61.79 at ff, with a gain of -0.34, -0.48 and -0.29 dB.

Trim procedure
--------------

The tester drives the input and vref through 50 ohm, holds the code pins
static and loads the outputs as above. One sweep is an AC measurement of
the differential output at a pair of codes, from which f0 is the peak and Q
follows from the -3 dB band, with its sign from the phase slope through the
peak.

1. Measure at the start codes (f0 code 32, Q code 0) with a coarse sweep
   from 50 MHz to 1 GHz and a fine sweep around its peak.
2. Predict the f0 code from the error of ln f0 and the local slope of ln f0
   against code, measure it with one sweep of +-30 % around the predicted
   f0, and repeat until the code lies within half a step of 200 MHz or two
   adjacent codes bracket it.
3. Climb the Q code from below toward Q = 10 in the same way, by the slope
   of 1/Q against code.
4. Repeat from step 2 at the new codes until a pass changes neither code
   (at most four passes). The figures of a code measured again must agree.
5. Accept f0 within 197 to 203 MHz and Q within 8 to 12, then check that
   the ringing after a 1 mV input step decays over 80 ns.

``python3 -m pistune.trim`` runs it against ngspice; ``make trim`` runs it
at one corner on the extracted core and prints each pass, the trimmed codes
and the number of sweeps.

Behavioural model
-----------------

``model/pistune_bq.va`` is compiled by OpenVAF and loaded into ngspice with
``pre_osdi``. It has the macro's pins and holds the bandpass of two
integrators,

.. math::

   \frac{d\,v_b}{dt} = \omega_0 \left(\frac{A}{Q} v_{in} - v_l - \frac{v_b}{Q}\right),
   \qquad \frac{d\,v_l}{dt} = \omega_0 v_b,

so that the differential output v_b has the response
A (ω0/Q) s / (s² + (ω0/Q) s + ω0²) and the peak gain A at f0. The code pins
are read against half the supply. With u and v the f0 and Q codes mapped
onto -1 to 1,

.. math::

   \ln f_0 = a_0 + a_1 u + a_2 u^2 + a_3 u^3, \qquad
   \frac{1}{Q} = b_0 + b_1 v + b_2 v^2 + d_1 u + d_2 u^2 .

The signed 1/Q carries right-half-plane poles as a negative value. The
output drives the load through 1 ohm about a common mode of 0.77 V; the
mixer load is outside the model.

The model bench trims at 27 C, sweeps all 64 f0 codes at the trimmed Q code
and all 32 Q codes at the trimmed f0 code on the transistors at its corner,
fits the coefficients by least squares (ln f0 over the f0 sweep, 1/Q over
both sweeps at once), simulates the compiled model over the same f0 sweep and
prints the largest f0 error.

.. list-table:: Model coefficients fitted in CI of 400a7ec
   :header-rows: 1

   * - Corner
     - a0, a1, a2, a3
     - b0, b1, b2
     - d1, d2
     - A
     - f0 error
   * - tt
     - 19.2163, 0.3941, -0.0290, -0.0015
     - 0.1882, -0.2144, 0.0001
     - 0.2582, -0.0042
     - 21.85
     - 0.076 %
   * - ss
     - 18.8689, 0.4107, -0.0141, -0.0043
     - -0.0738, -0.1172, 0.0075
     - 0.4020, -0.0264
     - 22.56
     - 0.13 %
   * - ff
     - 19.4041, 0.3659, -0.0343, -0.0015
     - 0.2253, -0.2346, -0.0065
     - 0.1826, -0.0019
     - 18.80
     - 0.053 %

Curves
------

The plots are drawn by ``runs/plots.py`` (``make plots``) from the sign-off
run named in their corner, on the extracted core with the other blocks as
schematics.

.. figure:: plots/response.png

   Differential response at the trimmed codes, tt, ss and ff at 27 C, from
   the trim's last sweep.

.. figure:: plots/f0_codes.png

   f0 against the f0 code at the trimmed Q code, each corner at its own
   temperature: the transistors (points) and the fitted model (lines), from
   the model bench. The grey band is 197 to 203 MHz.

.. figure:: plots/steps.png

   Differential output after a 1 mV input step at tt, 0 and 70 C, with the
   codes trimmed at 27 C, from the drift bench.

.. figure:: plots/two_tones.png

   Output lines with two tones of 1 mV input at 199 and 201 MHz at tt, from
   the dr bench, fitted at the odd MHz over one period of the 2 MHz
   spacing. This level gives IM3 of -37.89 dBc, the nearer of the bench's
   two levels to -40 dBc (the other, 0.633 mV, gives -45.40 dBc).

.. figure:: biquad_layout.png

   Layout of the core, 110 x 126 um.
