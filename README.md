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

From `signoff run signoff/pistune.toml` (schematic, all five blocks as transistors, run of the commit that holds this table). The verdict is SIGNOFF OPEN: every row that is not met is listed in `signoff/pending`.

RESULTS_TABLE

## Use

The trim at typical on the schematic is the main job:

    make trim

It prints one line per pass and then the trimmed figures (`f0_mhz`, `q`, `f0_code`, `q_code`, `passes`). The tests (pytest, then `signoff run` on each configuration in `signoff/`):

    make test signoff

`.ci/run` installs what it uses and runs both. A whole CI run took CI_MINUTES minutes on 8 cores.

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
