# pistune

pistune is a trimmed 200 MHz bandpass filter macro for the IF strip of a receiver, on IHP SG13G2 at 1.2 V. The core is a pseudo-differential Rm-C biquad built from CMOS inverters, after Lu, Wu and Tsai (Design Techniques for VHF/UHF High-Q Tunable Bandpass Filters Using Simple CMOS Inverter-Based Transresistance Amplifiers, Section II). INV1 to INV4 run from a regulated core rail whose current comes from a constant-gm reference on rppd, so their transconductance follows 1/R and not the supply or the threshold. A 6-bit rppd string DAC, fed from the same reference, trims f0 through the overdrive of the triode feedback devices, so f0 follows 1/(R·C) at every code. Q is raised to 10 by conductance cancellation between cross-coupled and self-shorted inverters, and a 5-bit DAC trims it through a regulated rail that sets the ratio of the self-shorted inverters' current to the cross-coupled ones'. The macro ships with a Python trim procedure that drives ngspice as a production tester would.

Every block is a hand-written SPICE subcircuit on sg13_lv devices, rppd and cap_cmim, in `netlist/`. The core is drawn by `layout/biquad.py` (KLayout with the kit's PCells) and every bench simulates its extracted netlist; the other blocks are simulated as schematics.

```
 vref ───────► q_rail (bias from vref) ──────────────────── ibuf ─────────────┐
 qcode[4:0] ─► q_dac ── qset ──► q_rail ── vq ──────────────────┐            │
               core_rail: constant-gm reference ── pbias, nbias ─┼─► freq_dac, │
                          replica of INV1 ──► regulator ── vc ───┼──┐ q_dac   │
 fcode[5:0] ─► freq_dac ── vcn, vcp ───────────────┐             │  │         │
                                                   ▼             ▼  ▼         ▼
 inp ──┤Cd├──► ┌──────────────── biquad ─────────────────────────────┐  ┌─ out_buffer ─┐
 inn ──┤Cd├──► │ INV1, INV2 with Rf = MNF ∥ MPF ∥ RF0, on vc          │─►│ AC-coupled   │─► voutp
               │ neutralization of INV1's gate-drain capacitance     │─►│ PMOS super   │─► voutn
               │ INV3, INV4 cross-coupled, on vc                     │  │ followers    │
               │ INV5, INV6 self-shorted, on vq; Co on each output   │  └──────────────┘
               └─────────────────────────────────────────────────────┘
```

## Results

RESULTS

## Use

The trim at typical on the extracted core is the main job:

    make trim

It prints one line per pass and then the trimmed figures (`f0_mhz`, `q`, `f0_code`, `q_code`, `passes`). The layout, the tests (pytest) and `signoff run` on each configuration in `signoff/`:

    make layout test signoff

`.ci/run` installs what it uses and runs all three. Outside CI, `make review` runs the review sweep of `doc/review_sweep.rst` at tt, ss and ff, `make crossings` runs the rail and start-up benches at the crossings of the specification's ranges (`runs/crossings.toml`), and `make layout-png` redraws `doc/biquad_layout.png` from the GDS.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines, with ngspice, KLayout, Magic and netgen, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. The trim procedure needs Python 3.11 with numpy.

| Path | Contents |
|---|---|
| `netlist/` | the six blocks and the top level `pistune.spice` |
| `layout/` | the drawing script of the core and its snapshot |
| `pistune/` | trim procedure, ngspice tester and measurements |
| `benches/` | sign-off benches: trim, tones, drift, model, dr, power, rail, startup, and the review sweep |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `runs/` | the configuration of the crossing runs outside CI |
| `doc/` | design review, review sweep, design failures and the layout snapshot |
| `tests/` | tests of the trim and the measurements on analytic biquads in `tests/cases/`, and the planted faults in `tests/faults/` |
