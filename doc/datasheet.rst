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
1/(R·C) at every code. Its string is tapered so that the worst f0 step over
1.08 to 1.32 V and -40 to 85 C is the same at every code. The gate of each feedback NMOS takes that voltage
through 300 kohm and follows its own output through MIM coupling, so that
its conductance does not move with the mean of its terminals. Q is raised to 10 by conductance cancellation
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
     - 1.08 to 1.32 V, at the supply of its trim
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

From ``.ci/run`` on a clean clone of commit 13fe5cb, with the core extracted
from its layout and the other blocks as schematics, but the two step rows at
1.32 V and -40 C and at 27 C, which take the core's schematic; every figure
is from the transistors but the model's error, which compares the compiled
Verilog-A model with them. Each row holds at every corner named, tt at 1.2 V
and 27 C, ss at 1.08 V and -40 C, ff at 1.32 V and 85 C, with trims at 27 C
at the corner's supply. Every row of the specification is met at tt, ss and
ff, with 8 mismatch dies at tt, and so are the stretch rows, but the dynamic
range: read in steady two-tone operation (commit e6236dd, row below), it is
39.89 dB against 40, and its rows stand in ``signoff/pending``. At ss one of 8
mismatch dies runs out of Q codes (Q 6.33 at f0 code 59 and Q code 31,
``make records`` on ef33137, before the present taper of the f0 string), so
the Q code range does not yet cover the spread of the extracted core there.

.. list-table::
   :header-rows: 1
   :widths: 34 16 38 12

   * - Row
     - Limit
     - Figure
     - Status
   * - f0 after trim, tt / ss / ff at 27 C
     - 197 to 203 MHz
     - 199.53 / 199.50 / 201.02 MHz at f0 codes 27 / 53 / 9
     - met
   * - f0 after trim, 8 mismatch dies at tt
     - 197 to 203 MHz
     - 198.64 to 200.01 MHz at f0 codes 16 to 33
     - met
   * - Q after trim, tt / ss / ff
     - 8 to 12
     - 10.60 / 10.10 / 9.45 at Q codes 14 / 23 / 7
     - met
   * - Q after trim, 8 mismatch dies
     - 8 to 12
     - 9.44 to 10.64 at Q codes 8 to 19
     - met
   * - Q at 0 and 70 C with the 27 C codes
     - 5 to 30
     - 6.93 to 13.21
     - met
   * - ringing fall after a step, 0 and 70 C
     - at least 20 dB
     - 51.4 to 56.9 dB
     - met
   * - Q at -40 and 85 C (stretch)
     - 5 to 30
     - 6.31 to 24.29
     - met
   * - largest f0 step, tt / ss / ff
     - at most 1.5 %
     - 1.291 / 1.427 / 1.206 %
     - met
   * - smallest f0 step (monotonic)
     - at least 0
     - 1.209 / 1.137 / 1.099 %
     - met
   * - largest / smallest f0 step at 1.32 V and -40 C, tt / ss / ff,
       schematic core (project's row)
     - at most 1.5 %, at least 0
     - 1.439 / 1.450 / 1.470 %, smallest 1.322 %
     - met
   * - largest / smallest f0 step at 27 C, tt 1.2 V / ss 1.08 V / ff 1.32 V,
       schematic core (project's row)
     - at most 1.5 %, at least 0
     - 1.321 / 1.338 / 1.323 %, smallest 1.100 %
     - met
   * - model f0 error over the f0 codes, tt / ss / ff
     - at most 3 %
     - 0.070 / 0.110 / 0.101 %
     - met
   * - model f0 error at 1.32 V and -40 C and at 1.08 V and 85 C,
       tt / ss / ff (project's rows)
     - at most 3 %
     - 0.186 / 0.196 / 0.121 % and 0.192 / 0.118 / 0.135 %
     - met
   * - model f0 error at 27 C, ss 1.08 V / ff 1.32 V (project's row)
     - at most 3 %
     - 0.192 / 0.169 %
     - met
   * - dynamic range at tt, tones at 199 and 201 MHz, in steady two-tone
       operation (also the project's row dr_steady)
     - at least 40 dB
     - 39.89 dB (noise 445.4 uV rms over the -3 dB band, 44.00 mV rms per
       tone at -40 dBc) at f0 code 27 and Q code 14 (Q 10.60), with MNF's
       gates preset to their steady voltage and the tones fitted over the
       record's last microsecond (dr bench with one probe and records to
       2 us on cdc0773's core); IM3 moved 0.008 dB over the last 0.5 us,
       against at most 0.1 in the project's row dr_settled
     - unmet, in ``signoff/pending`` after three attempts
   * - power at tt
     - at most 7.5 mW
     - 4.50 mW
     - met
   * - selectivity, tt / ss / ff and 4 dies
     - at least 20 dB
     - 23.12 / 23.24 / 21.99 dB, dies 22.76 to 23.14 dB
     - met
   * - lowest loop phase margin
     - at least 45 deg
     - 58.5 to 59.5 deg
     - met
   * - start-up of the reference and rails
     - at most 10 us
     - 1.342 to 4.445 us
     - met
   * - start-up of the core, 0 and 70 C
     - at most 10 us
     - 5.481 to 7.382 us
     - met
   * - f0 drift 0 to 70 C (stretch)
     - at most 12 %
     - -1.73 to 0.79 %
     - met

The dynamic range is specified with the tones 2 MHz apart. The feedback
NMOS's gate network follows from about 0.3 MHz up, so at a spacing much
below 2 MHz the gate follows less (0.58 of the way at 200 kHz, by hand from
its time constant) and the figure is not claimed there.

Linearity and operating point
-----------------------------

The benches below run outside CI on commit ef33137, the present core before
the present taper of the f0 string, with the core extracted from its layout
and the other blocks as schematics, at 27 C and the codes that each corner
trimmed to there: f0 code 24 and Q code 13 at tt, 52 and 23 at ss 1.08 V.
The taper moves the f0 code at which each corner reaches 200 MHz (27 at tt
and 53 at ss in CI of 5925cd3), while the feedback conductance gf there
moves by less than 2 % (review sweep).

IM3 by device role (``make split``, bench ``im3_split`` at tt). Two tones of
3.916 mV at 199 and 201 MHz give 55.12 mV rms per tone at the output and
IM3 of -42.12 dBc at 197 MHz (-44.32 dBc at 203 MHz). Unlike the dr bench,
which fits the tones in steady operation, the split fits them 0.1 to 0.6 us
after they start, before the gate network of MNF (300 kohm and its MIM
capacitors) has returned the gates' mean to V_CN, and IM3 keeps rising after
that window. Each group of devices
is replayed alone with the core's pins of that run, and its nonlinear
current is taken to the output through the filter's transimpedance. The
magnitude is the group's product alone, the phase is its angle against the
output's own product, and the share is the part of the total along that
phase. Rf now holds MNF's gate network too.

.. list-table::
   :header-rows: 1

   * - Group
     - IM3 alone (dBc)
     - Phase (deg)
     - Share (%)
   * - Rf: MNF with its gate network, MPF and the floor resistor RF0
     - -30.31
     - 50.0
     - 250.0
   * - INV1 and INV2
     - -38.71
     - -112.0
     - -55.4
   * - INV3 and INV4 with their tails
     - -36.33
     - -112.5
     - -74.4
   * - INV5 and INV6
     - -50.74
     - -89.2
     - 0.5
   * - the rails' ripple (vc, vq, vcn, vcp) through the groups
     - -46.06
     - 109.2
     - -20.9
   * - output buffer
     - -60.43
     - -7.0
     - 12.0
   * - neutralization
     - -62.27
     - -148.1
     - -8.3
   * - MIM capacitors
     - -76.00
     - 110.0
     - -0.7
   * - rest, the difference to the output's own product
     - -72.42
     - 167.6
     - -3.0

The groups nearly cancel: Rf's product, 12 dB above the total, is met by
those of INV1 and of the cross pair with its tails about 160 degrees away.
The groups' currents, summed, leave 3.5 % of the core's own product at
197 MHz unexplained (13.0 % at 203 MHz, where the product is smaller), and
the whole core replayed at once 2.5 % (9.8 %).

The feedback element alone (``make point``, bench ``rf_fit`` at tt), both
halves of MNF with its gate network, MPF and RF0, with the real f0 DAC and
the macro at the trimmed codes around it: its outputs at cm +- v/2 and its
inputs at cm (0.368 V), against the same element with MNF's gates on V_CN.
At DC the network does not act. The even term is that of one half, g1 is
per half and the swing is that of g1 under a 20 mV common-mode tone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bootstrapped
     - Gates on V_CN
   * - g1 at DC (mS)
     - 0.5989
     - 0.5989
   * - g2/g1 at DC (1/V)
     - -3.961
     - -3.962
   * - g1 per +20 mV of common mode at DC (%)
     - -15.63
     - -15.63
   * - g2/g1 from two tones of 20 mV per half, at 2 MHz (1/V)
     - 1.572
     - 3.966
   * - g2/g1 at 400 MHz (1/V)
     - 1.575
     - 3.960
   * - swing of g1, 20 mV common mode at 2 MHz (%)
     - 2.62
     - 11.45
   * - swing of g1, 20 mV common mode at 400 MHz (%)
     - 1.99
     - 12.50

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
     - 0.051
     - 0.234
     - 0.030
     - 0.273
   * - INV1 PMOS
     - 0.092
     - 0.329
     - 0.078
     - 0.373
   * - MNF
     - 0.147
     - -0.172
     - 0.205
     - -0.205
   * - INV3 NMOS
     - 0.077
     - 0.219
     - 0.059
     - 0.258
   * - INV3 PMOS
     - 0.109
     - 0.321
     - 0.100
     - 0.361
   * - INV5 NMOS
     - 0.128
     - 0.205
     - 0.113
     - 0.242
   * - INV5 PMOS
     - 0.278
     - 0.380
     - 0.116
     - 0.359

The pins at tt: vc 0.852 V, vq 1.000 V, vcn 0.796 V, the outputs 0.368 V; at
ss: vc 0.916 V, vq 0.911 V, vcn 0.932 V, the outputs 0.397 V. INV2, INV4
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
     - 0.1921
     - 0
     - 0.1973
     - 0
   * - 10
     - 0.1931
     - 0.55
     - 0.1982
     - 0.49
   * - 20
     - 0.1963
     - 2.19
     - 0.2011
     - 1.95
   * - 30
     - 0.2016
     - 4.94
     - 0.2060
     - 4.40
   * - 50
     - 0.2186
     - 13.82
     - 0.2215
     - 12.30

The susceptance moves from 0.0616 to 0.0595 mS at tt and 0.0377 to 0.0203
mS at ss over the same offsets. The output buffer's schematic alone (bench
``buffer_tones``, 50 mV rms per tone at the output) gives -61.70 dBc at tt
with a gain of -0.34 dB; it is unchanged.

Large input kicks (``make kick``, bench ``kick``, on ef33137): a differential
pulse of 2 ns at the input with the 27 C codes, at the run's temperature. Every kick
has died below 0.1 uV at the core's outputs 700 to 750 ns after it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak at the core, 0.1 / 0.5 / 1 V kick
   * - ss, 1.08 V, -40 C (codes 52, 23)
     - 0.330 / 0.732 / 0.751 V
   * - ss, 1.08 V, 0 C
     - 0.316 / 0.722 / 0.744 V
   * - ff, 1.32 V, -40 C (codes 8, 8)
     - 0.422 / 0.642 / 0.665 V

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

The codes hold only near the supply at which the trim is made, so a die must
be trimmed at the supply at which it will run. With the codes of a trim at
1.2 V held at tt, f0 runs from 180.72 to 212.60 MHz and Q from 35.68 to 7.85
over 1.08 to 1.32 V (``make records`` on ef33137, doc/records.rst). An ss die
trimmed at 1.2 V and 27 C (f0 code 43, Q code 20) reaches Q = 227 at 1.08 V,
at the edge of oscillation (``signoff sim signoff/pistune.toml q_vdd
--corner ss`` on 4907f72, extracted core).

``python3 -m pistune.trim`` runs it against ngspice; ``make trim`` runs it
at one corner on the extracted core and prints each pass, the trimmed codes
and the number of sweeps.

Behavioural model
-----------------

``model/pistune_bq.va`` is compiled by OpenVAF and loaded into ngspice with
``pre_osdi``. ``model/pistune_bq.lib`` holds its card for each process,
chosen with ``.lib model/pistune_bq.lib tt`` (or ``ss``, ``ff``) and placed
as the model ``pistune_die``. The model has the macro's pins and holds the
bandpass of two integrators,

.. math::

   \frac{d\,v_b}{dt} = \omega_0 \left(\frac{A}{Q} v_{in} - v_l - \frac{v_b}{Q}\right),
   \qquad \frac{d\,v_l}{dt} = \omega_0 v_b,

so that the differential output v_b has the response
A (ω0/Q) s / (s² + (ω0/Q) s + ω0²) and the peak gain A at f0. The code pins
are read against half the supply. With u and v the f0 and Q codes mapped
onto -1 to 1, t = (T - 27 C) / 100 C from the simulator's temperature and
s = (vdd - 1.2 V) / 0.12 V from the supply pins,

.. math::

   \ln f_0 = a_0 + a_1 u + a_2 u^2 + a_3 u^3
   + t\,P_t(u) + t^2 P_{tt}(u) + s\,P_s(u) + s^2 P_{ss}(u) + t s\,P_{ts}(u),

   \frac{1}{Q} = b_0 + b_1 v + b_2 v^2 + d_1 u + d_2 u^2,

where each P is a quadratic in u, P_t(u) = t0 + t1 u + t2 u² and so on. The
signed 1/Q carries right-half-plane poles as a negative value. The output
drives the load through 1 ohm about a common mode of 0.77 V; the mixer load
is outside the model.

The card's f0 holds with the Q code of a trim made at 27 C at the supply of
use. ``make model-fit`` fits ln f0 and its terms
to the steps bench's f0 sweeps on the extracted core at 1.08, 1.2 and 1.32 V
and -40, 27 and 85 C, each with the Q code of the 27 C trim at its supply,
and 1/Q and A to the q_codes bench's sweeps of every f0 code and every Q code
at the locked corner of the process (``runs/model_fit.py``). The model's Q
has no temperature or supply term and holds only there.

.. list-table:: Cards of model/pistune_bq.lib, made by make model-fit from
   the extracted runs of make steps on 58f9ddd and 36d5e39 (the same circuit)
   and the q_codes bench on 5980e8d
   :header-rows: 1

   * - Terms
     - Hold at
     - tt
     - ss
     - ff
   * - a0, a1, a2, a3
     - 1.08 to 1.32 V, -40 to 85 C
     - 19.1694, 0.4019, 0.0038, -0.0053
     - 18.9692, 0.4020, 0.0096, -0.0057
     - 19.3465, 0.3984, -0.0011, -0.0052
   * - t0, t1, t2 (P_t)
     - 1.08 to 1.32 V, -40 to 85 C
     - -0.0318, -0.0443, -0.0006
     - -0.0035, -0.0403, -0.0016
     - -0.0529, -0.0472, 0.0006
   * - tt0, tt1, tt2 (P_tt)
     - 1.08 to 1.32 V, -40 to 85 C
     - -0.0270, 0.0009, 0.0023
     - -0.0311, -0.0016, 0.0020
     - -0.0212, 0.0033, 0.0021
   * - s0, s1, s2 (P_s)
     - 1.08 to 1.32 V, -40 to 85 C
     - 0.0845, 0.0058, -0.0057
     - 0.1093, 0.0086, -0.0071
     - 0.0697, 0.0043, -0.0050
   * - ss0, ss1, ss2 (P_ss)
     - 1.08 to 1.32 V, -40 to 85 C
     - -0.0125, -0.0007, 0.0008
     - -0.0240, -0.0022, 0.0016
     - -0.0077, 0.0000, 0.0004
   * - ts0, ts1, ts2 (P_ts)
     - 1.08 to 1.32 V, -40 to 85 C
     - -0.0145, -0.0021, 0.0003
     - -0.0157, -0.0028, 0.0002
     - -0.0143, -0.0013, 0.0005
   * - b0, b1, b2
     - tt 1.2 V 27 C, ss 1.08 V -40 C, ff 1.32 V 85 C
     - 0.1151, -0.1888, -0.0012
     - -0.1983, -0.1045, 0.0059
     - 0.1761, -0.2050, -0.0069
   * - d1, d2
     - as b
     - 0.2764, 0.0071
     - 0.4518, -0.0112
     - 0.1845, 0.0069
   * - A
     - as b
     - 22.57
     - 31.14
     - 15.36

The table below gives the largest f0 error of the compiled model with these
cards against the extracted core over the 64 f0 codes, with the f0 code where
it falls in brackets, each with the Q code of the 27 C trim at its supply
(``make model-fit``, the same runs; ``doc/records/model_grid.csv``). It is at
most 0.260 % over the 27 points, against 3 %.

.. list-table::
   :header-rows: 1

   * - Process and supply
     - -40 C
     - 27 C
     - 85 C
   * - tt, 1.08 V
     - +0.118 % (52)
     - -0.260 % (47)
     - +0.192 % (18)
   * - tt, 1.20 V
     - +0.080 % (0)
     - +0.070 % (16)
     - -0.134 % (9)
   * - tt, 1.32 V
     - -0.186 % (63)
     - +0.213 % (63)
     - -0.099 % (51)
   * - ss, 1.08 V
     - +0.110 % (49)
     - -0.192 % (44)
     - +0.118 % (20)
   * - ss, 1.20 V
     - +0.081 % (3)
     - -0.037 % (32)
     - -0.059 % (6)
   * - ss, 1.32 V
     - -0.196 % (63)
     - +0.200 % (53)
     - -0.095 % (57)
   * - ff, 1.08 V
     - +0.111 % (50)
     - -0.175 % (4)
     - +0.135 % (63)
   * - ff, 1.20 V
     - -0.086 % (63)
     - +0.059 % (63)
     - +0.051 % (63)
   * - ff, 1.32 V
     - -0.121 % (63)
     - +0.169 % (63)
     - -0.101 % (50)

Between the fitted points the model bench gives 0.508 % at tt, 1.14 V and
0 C, 0.424 % at ss, 1.26 V and 55 C, and 0.113 % at ff, 1.14 V and 55 C
(``signoff sim signoff/pistune.toml model --corner tt --at vdd=1.14 --at
temp=0`` and likewise, on 4907f72, extracted core).

The model bench trims at 27 C at the run's supply, sweeps all 64 f0 codes at
the trimmed Q code on the transistors at the run's temperature, and compares
the compiled model with the card of the run's process at the run's supply
and temperature; its rows run at the three locked corners, at 1.32 V and
-40 C, at 1.08 V and 85 C, and at 27 C at ss 1.08 V and ff 1.32 V.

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
   temperature: the transistors (points) and the model's card (lines), from
   the model bench. The grey band is 197 to 203 MHz.

.. figure:: plots/steps.png

   Differential output after a 1 mV input step at tt, 0 and 70 C, with the
   codes trimmed at 27 C, from the drift bench.

.. figure:: plots/two_tones.png

   Output lines with two tones of 3.793 mV input at 199 and 201 MHz at tt,
   from the dr bench, fitted at the odd MHz over one period of the 2 MHz
   spacing. This level gives IM3 of -41.46 dBc, the nearest of the bench's
   three levels to -40 dBc (the others, 1 mV and 4.894 mV, give -61.74 and
   -35.85 dBc). The lines are fitted 0.1 to 0.6 us after the tones start,
   before the gate network of MNF has settled, and IM3 is higher in steady
   operation.

.. figure:: biquad_layout.png

   Layout of the core, 110 x 125 um. MNF's gate capacitors lie over the
   transistor bands and its 300 kohm gate resistors beside the capacitor
   array.
