# pistune

pistune is a trimmed 200 MHz bandpass filter macro for the IF strip of a receiver, on IHP SG13G2 at 1.2 V. The core is a pseudo-differential Rm-C biquad built from CMOS inverters, after Lu, Wu and Tsai (Design Techniques for VHF/UHF High-Q Tunable Bandpass Filters Using Simple CMOS Inverter-Based Transresistance Amplifiers, Section II). A 6-bit rppd string DAC trims f0 through the gate voltages of the triode feedback devices. Q is raised to 10 by conductance cancellation between cross-coupled and self-shorted inverters, and a 5-bit DAC trims it through a regulated rail. The macro ships with a Python trim procedure that drives ngspice as a production tester would.

Every block is a hand-written SPICE subcircuit on sg13_lv devices, rppd and cap_cmim, in `netlist/`. Nothing is drawn yet.

```
 vref ───────► q_rail (bias from vref) ─────────────── ibuf ──────────────┐
 qcode[4:0] ─► q_dac ── qset ──► q_rail ── vq ─────────────┐             │
 fcode[5:0] ─► freq_dac ── vcn, vcp ────────────┐          │             │
                                                ▼          ▼             ▼
 inp ──┤Cd├──► ┌────────────── biquad ───────────────────────┐    ┌─ out_buffer ─┐
 inn ──┤Cd├──► │ INV1, INV2 with Rf = MNF ∥ MPF ∥ RF0          │ ─► │ AC-coupled   │ ─► voutp
               │ INV3, INV4 cross-coupled, on vdd              │ ─► │ PMOS super   │ ─► voutn
               │ INV5, INV6 self-shorted, on vq                │    │ followers    │
               └───────────────────────────────────────────────┘    └──────────────┘
```

## Results

From `signoff run signoff/pistune.toml` in `.ci/run` on a clean clone of commit c389488, on the schematic with all five blocks as transistors. Nothing here comes from the model or an extracted layout. The verdict is SIGNOFF OPEN: every row that is not met is listed in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 after trim, every process and supply corner at 27 C, extracted core | at least 197, at most 203 |  | MHz |  |  |  | not measured |
| f0 after trim, typical corner with mismatch | at least 197, at most 203 | 198.42 | MHz | tt temp=27 sample 8 | 198.42 | 200.24 | met on the schematic |
| Q after trim, signed (negative for right-half-plane poles), every corner at 27 C | at least 8, at most 12 |  |  |  |  |  | not measured |
| Q after trim, typical corner with mismatch | at least 8, at most 12 | 10.55 |  | tt temp=27 sample 7 | 9.64 | 10.55 | met on the schematic |
| signed Q at 0 and 70 C with the codes trimmed at 27 C | at least 5, at most 30 |  |  |  |  |  | not measured |
| fall of the ringing after an input step, 0 and 70 C with the 27 C codes (no self-oscillation) | at least 20 |  | dB |  |  |  | not measured |
| Q at -40 and 85 C with the 27 C codes (recorded) | at least 5, at most 30 |  |  |  |  |  | not measured (stretch) |
| ringing fall after a step at -40 and 85 C with the 27 C codes (recorded) | at least 20 |  | dB |  |  |  | not measured (stretch) |
| largest f0 step between adjacent f0 codes, every corner, schematic | at most 1.5 |  | % |  |  |  | not measured |
| smallest f0 step between adjacent f0 codes (monotonic), every corner, schematic | at least 0 |  | % |  |  |  | not measured |
| Verilog-A model f0 against the transistors over the f0 code sweep, every corner | at most 3 |  | % |  |  |  | not measured |
| two-tone output at -40 dBc IM3 over in-band noise, typical, extracted core | at least 40 | 13.02 | dB | tt | 13.02 | 13.02 | missed on the schematic |
| total power from vdd and vref at the trimmed codes, typical | at most 7.5 | 2.382 | mW | tt | 2.382 | 2.382 | met on the schematic |
| whole macro in transient after trim: tone at f0 over tones near f0/2 and 2 f0, every corner | at least 20 |  | dB |  |  |  | not measured |
| the same at the typical corner alone, with mismatch | at least 20 | 22.04 | dB | tt temp=27 sample 3 | 22.04 | 23.06 | met on the schematic |
| Q rail loop phase margin, worst of the lowest and highest Q code, every corner | at least 45 | 59.256 | deg | tt | 59.256 | 61.733 | met on the schematic |
| from the supply ramp to the Q rail within 1% of its final value, every corner | at most 10 |  | us |  |  |  | not measured |
| from the supply ramp to balanced core outputs with the 27 C codes, 0 and 70 C | at most 10 |  | us |  |  |  | not measured |
| f0 shift from its 27 C value at 0 and 70 C with the 27 C codes | at most 12 |  | % |  |  |  | not measured (stretch) |
| Q after trim within 9 to 11, every corner | at least 9, at most 11 |  |  |  |  |  | not measured (stretch) |

Rows that are not yet measured at every corner are open because the trim fails at ss and ff (see `signoff/pending`). Their figures at tt from the same run:

| Row | Figure at tt | Limit |
|---|---|---|
| f0 | 199.12 MHz at f0 code 17 | 197 to 203 MHz |
| q | 10.15 at q code 5 | 8 to 12 |
| q_0_70 | 17.43 at 0 C, 5.73 at 70 C | 5 to 30 |
| ringdown_0_70 | 80.1 dB at 0 C, 68.1 dB at 70 C | at least 20 dB |
| q_m40_85 (recorded) | 143.53 at -40 C, 4.86 at 85 C | 5 to 30 |
| ringdown_m40_85 (recorded) | -4.3 dB at -40 C, 65.2 dB at 85 C | at least 20 dB |
| f0_step | 1.371 % | at most 1.5 % |
| f0_monotonic | 1.201 % | at least 0 % |
| selectivity | 22.69 dB | at least 20 dB |
| rail_startup | 1.234 us | at most 10 us |
| core_startup | 1.382 us at 0 C, 1.012 us at 70 C | at most 10 us |
| f0_drift (stretch) | 2.39 % at 0 C, -3.68 % at 70 C | at most 12 % |

Power at tt splits into 0.849 mW in the core, 1.207 mW in the output buffer, 0.202 mW in the rail and bias, 0.080 mW in the Q DAC and 0.045 mW in the f0 DAC.

## Use

The trim at typical on the schematic is the main job:

    make trim

It prints one line per pass and then the trimmed figures (`f0_mhz`, `q`, `f0_code`, `q_code`, `passes`). The tests (pytest, then `signoff run` on each configuration in `signoff/`):

    make test signoff

`.ci/run` installs what it uses and runs both. `make review` repeats the first-cut sweeps of `doc/first_cut.rst` at tt, ss and ff, outside CI. A whole CI run took 10.2 minutes on 8 cores (65 CPU minutes), nearly all of it in `signoff run`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines, and ngspice with the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. The trim procedure needs Python 3.11 with numpy.

| Path | Contents |
|---|---|
| `netlist/` | the five blocks and the top level `pistune.spice` |
| `pistune/` | trim procedure, ngspice tester and measurements |
| `benches/` | sign-off benches: trim, tones, drift, model, dr, power, rail, startup, and the review sweep |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review, first-cut measurements and design failures |
| `tests/` | tests of the trim and the measurements, on analytic biquads in `tests/cases/` |
