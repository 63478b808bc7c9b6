# pistune

pistune is a trimmed 200 MHz bandpass filter macro for the IF strip of a receiver, on IHP SG13G2 at 1.2 V. The core is a pseudo-differential Rm-C biquad built from CMOS inverters, after Lu, Wu and Tsai (Design Techniques for VHF/UHF High-Q Tunable Bandpass Filters Using Simple CMOS Inverter-Based Transresistance Amplifiers, Section II). INV1 to INV4 run from a regulated core rail whose current comes from a constant-gm reference on rppd, so their transconductance follows 1/R and not the supply or the threshold. A 6-bit rppd string DAC, fed from the same reference, trims f0 through the overdrive of the triode feedback devices, so f0 follows 1/(R·C) at every code. Its string is tapered so that the worst f0 step over the supply and temperature ranges is the same at every code. Each feedback NMOS takes its gate voltage from the DAC through 300 kohm and follows its own output through MIM coupling, so that its conductance does not move with the mean of its terminals at the signal and at the even-order products near 2 and 400 MHz. Q is raised to 10 by conductance cancellation between cross-coupled and self-shorted inverters, and a 5-bit DAC trims it through a regulated rail that sets the ratio of the self-shorted inverters' current to the cross-coupled ones'. The macro ships with a Python trim procedure that drives ngspice as a production tester would.

Every block is a hand-written SPICE subcircuit on sg13_lv devices, rppd and cap_cmim, in `netlist/`. The core is drawn by `layout/biquad.py` (KLayout with the kit's PCells) and every bench simulates its extracted netlist; the other blocks are simulated as schematics.

```
 vref ───────► q_rail (bias from vref) ──────────────────── ibuf ─────────────┐
 qcode[4:0] ─► q_dac ── qset ──► q_rail ── vq ──────────────────┐            │
               core_rail: constant-gm reference ── pbias, nbias ─┼─► freq_dac, │
                          replica of INV1 ──► regulator ── vc ───┼──┐ q_dac   │
 fcode[5:0] ─► freq_dac ── vcn, vcp ───────────────┐             │  │         │
                                                   ▼             ▼  ▼         ▼
 inp ──┤Cd├──► ┌──────────────── biquad ─────────────────────────────┐  ┌─ out_buffer ─┐
 inn ──┤Cd├──► │ INV1, INV2 with Rf = MNF ∥ MPF ∥ RF0, on vc;        │─►│ AC-coupled   │─► voutp
               │ MNF's gates: vcn through 300 kohm, MIM to outputs   │  │              │
               │ neutralization of INV1's gate-drain capacitance     │─►│ PMOS super   │─► voutn
               │ INV3, INV4 cross-coupled, on vc through rppd tails  │  │ followers    │
               │ INV5, INV6 self-shorted, on vq; Co on each output   │  └──────────────┘
               └─────────────────────────────────────────────────────┘
```

## Results

From `.ci/run` on a clean clone of commit 13fe5cb with HOME empty (8 cores, idle machine), with the core extracted from its layout and the other blocks as schematics, but the step rows at 1.32 V and -40 C and at 27 C, which take the core's schematic as the specification asks. Every row of the specification is met at tt, ss and ff, with 8 mismatch dies at tt, and both planted circuit faults are caught, but the dynamic range: the dr bench now reads it in steady two-tone operation (commit e6236dd), where it is 39.89 dB against 40, so its rows dr and dr_steady stand in `signoff/pending` and `signoff/pistune.toml` ends SIGNOFF OPEN, not SIGNOFF PASS; the dynamic range row below gives its run. Only SIGNOFF PASS is signed off. At ss one of 8 mismatch dies runs out of Q codes (Q 6.33 at f0 code 59 and Q code 31, `make records` on ef33137, before the present taper of the f0 string), so the Q code range does not yet cover the spread of the extracted core there; it stands in the q_code_range_ss row of `signoff/pending`. The project's own review_sweep row there, which no check reads, lists the plan budgets still missed. The stretch rows, which gate nothing, are met. `signoff/biquad.toml`, the drawn core's own configuration, ends SIGNOFF PASS: its f0 row is judged on the extracted core, with the other blocks' schematics around it. The datasheet (`doc/datasheet.rst`) has the same figures with their plots.

| Row | Limit | Figures | Status |
|---|---|---|---|
| f0 after trim, tt / ss / ff at 27 C | 197 to 203 MHz | 199.53 / 199.50 / 201.02 MHz at codes 27 / 53 / 9 | met |
| f0 with mismatch, 8 dies | 197 to 203 MHz | 198.64 to 200.01 MHz at codes 16 to 33 | met |
| Q after trim, tt / ss / ff | 8 to 12 | 10.60 / 10.10 / 9.45 at Q codes 14 / 23 / 7 | met |
| Q with mismatch, 8 dies | 8 to 12 | 9.44 to 10.64 at Q codes 8 to 19 | met |
| Q at 0 and 70 C, 27 C codes | 5 to 30 | tt 13.21 / 8.32, ss 11.59 / 8.94, ff 12.27 / 6.93 | met |
| ringing fall at 0 and 70 C, 20 to 70 ns against 150 to 200 ns | at least 20 dB | 51.4 to 56.9 dB | met |
| Q at -40 and 85 C (stretch) | 5 to 30 | 6.31 to 24.29, the ringing falling 29.7 dB or more | met |
| selectivity, tt / ss / ff and 4 dies | at least 20 dB | 23.12 / 23.24 / 21.99, dies 22.76 to 23.14 dB | met |
| power at tt | at most 7.5 mW | 4.50 mW | met |
| loop phase margin, tt / ss / ff | at least 45 deg | 59.4 / 58.5 / 59.5 deg | met |
| start-up of reference and rails, tt / ss / ff | at most 10 us | 2.904 / 4.445 / 1.342 us | met |
| start-up of the core, 0 and 70 C | at most 10 us | 5.481 to 7.382 us | met |
| largest and smallest f0 step, tt / ss / ff at their own temperatures | at most 1.5 %, at least 0 | 1.291 / 1.427 / 1.206 % largest, 1.209 / 1.137 / 1.099 % smallest | met |
| largest and smallest f0 step at 1.32 V and -40 C, tt / ss / ff, schematic core (project's row) | at most 1.5 %, at least 0 | 1.439 / 1.450 / 1.470 % largest, 1.372 / 1.352 / 1.322 % smallest | met |
| largest and smallest f0 step at 27 C, tt 1.2 V / ss 1.08 V / ff 1.32 V, schematic core (project's row) | at most 1.5 %, at least 0 | 1.321 / 1.338 / 1.323 % largest, 1.242 / 1.100 / 1.181 % smallest | met |
| dynamic range at tt, tones at 199 and 201 MHz, in steady two-tone operation (also the project's row dr_steady) | at least 40 dB | 39.89 dB: 445.4 uV rms of noise over the -3 dB band, 44.00 mV rms per tone at -40 dBc, at f0 code 27 and Q code 14 (Q 10.60), with MNF's gates preset to their steady voltage and the tones fitted over the record's last microsecond (dr bench with one probe and records to 2 us on cdc0773's core; IM3 moved 0.008 dB over the last 0.5 us, the project's row dr_settled asks at most 0.1) | unmet, in `signoff/pending` after three attempts |
| model f0 error over the f0 codes, tt / ss / ff at their own supplies and temperatures | at most 3 % | 0.070 / 0.110 / 0.101 % | met |
| model f0 error at 1.32 V and -40 C and at 1.08 V and 85 C, tt / ss / ff (project's rows) | at most 3 % | 0.186 / 0.196 / 0.121 % and 0.192 / 0.118 / 0.135 % | met |
| model f0 error at 27 C, ss 1.08 V / ff 1.32 V (project's row) | at most 3 % | 0.192 / 0.169 % | met |
| f0 drift 0 to 70 C (stretch) | at most 12 % | -1.73 to 0.79 % | met |

The dynamic range comes from the feedback NMOS's bootstrapped gate together with the cross pair's tails at 0.45 of their former resistance, whose compression balances what that NMOS leaves. In steady two-tone operation it is 39.89 dB, under the 40 dB of the specification: the dr bench starts each record with MNF's gates preset to the voltage from which the tones' fall of the outputs' mean takes them to V_CN, where they sit in steady operation, and fits the tones over the record's last microsecond. Its rows dr and dr_steady stand in `signoff/pending` after three attempts on MNF's gate capacitors, each left out (`doc/failures.rst`, Dynamic range in steady two-tone operation). The IM3 split by device role (`make split` on ef33137, datasheet, with the tones fitted 0.1 to 0.6 us after they start) gives Rf alone -30.3 dBc, INV1 and INV2 -38.7 dBc and INV3 and INV4 with their tails -36.3 dBc at 55.1 mV rms per tone, against -42.1 dBc for the whole filter, so the figure rests on that balance at tt. It was 29.44 dB before (CI of 30e99cc); the three attempts that led to it are in `doc/failures.rst` (Second revision for dynamic range). The core now settles in up to 7.4 us after the supply ramp, because the gates reach their DAC voltage through 300 kohm, and input kicks of up to 1 V die away at ss -40 C, ss 0 C and ff -40 C with the 27 C codes (`make kick`). `signoff run signoff/biquad.toml` passes DRC (0 errors) and LVS of the 110 x 125 um core and catches the planted layout fault, and its trim bench meets the f0 row on the extracted core alone, with the other blocks' schematics around it.

### CI time

Wall time of the whole `.ci/run` on a clean clone with HOME empty, on an otherwise idle 8-core machine, and the CPU minutes of each bench, from the span of each run folder (first to last file) summed over its runs. Before: commit 2b20e2d. After: commit 9a8e053, with the same rows, corners, samples and faults. Every trim now predicts its codes from the local slope and makes 7 to 11 tester sweeps in place of 21 to 30, each bench starts from its trim's operating points, and the start-up, drift, confirming-step and two-tone records are cut to what their figures need (`doc/failures.rst`, Benches).

| Bench | Runs | CPU min before | CPU min after | Longest run before / after |
|---|---|---|---|---|
| trim (pistune) | 11 | 24.7 | 11.2 | 3.2 / 1.4 min |
| trim (biquad) | 3 | 6.8 | 3.1 | 2.8 / 1.2 min |
| tones | 7 | 24.6 | 13.8 | 4.2 / 2.3 min |
| drift | 12 | 47.2 | 17.9 | 4.6 / 1.7 min |
| model | 3 | 16.8 | 12.8 | 6.6 / 4.7 min |
| dr | 1 | 13.2 | 7.1 | 13.2 / 7.1 min |
| power | 1 | 2.4 | 1.5 | 2.4 / 1.5 min |
| rail | 3 | 10.6 | 11.3 | 4.6 / 4.9 min |
| startup | 9 | 72.1 | 29.6 | 9.5 / 4.0 min |
| fault core_rail_miller_small (rail) | 3 | 10.4 | 9.9 | 4.5 / 4.4 min |
| all | 53 | 228.8 | 118.2 | |
| whole `.ci/run`, wall time | | 37.8 min | 20.5 min | |

The rail bench is unchanged: each of its 30 AC analyses solves the operating point of the whole macro again by gmin stepping.

With the Verilog-A model fitted in the model bench and the planted fault of reversed f0 code bits (commit dfc019d, clean clone, HOME empty), the whole `.ci/run` takes 27.7 minutes and the benches 160.5 CPU minutes by the same count: model 20.6 (longest 7.8 minutes at ss, where most Q codes' operating points need gmin stepping; the bench runs three testers at once, so its span understates its CPU time), the fault's model runs 19.8 (longest 9.3), the rail fault 12.3, and the rest as above within the load of a fuller machine. The fault stage runs after the rows, so the slowest fault run adds its whole span to the wall time.

On commit 400a7ec (the revised output buffer, clean clone, HOME empty, idle machine) the whole `.ci/run` took 19.2 minutes and the benches 122.7 CPU minutes by the same count: startup 26.5, model 17.6 (longest 6.5), tones 14.7, drift 14.3, the fault's model runs 11.5, the rail fault 10.1, rail 9.3, trim 8.4, dr 6.8, biquad trim 1.8 and power 1.7.

On commit 8e56097 (MNF's bootstrapped gates, clean clone, HOME empty, idle machine) the whole `.ci/run` took 38.7 minutes, over the aim of 30, and the spec stage's benches 158.2 CPU minutes by the same count: startup 77.6, model 16.6, drift 16.2, tones 15.1, trim 10.3, dr 9.5, rail 9.0, biquad trim 2.1 and power 1.9 (the faults' runs, in copies of the project, are not counted). The start-up runs set it: each now records 9 us, since the core settles in up to 7.4 us, and they run last, from about 8 minutes in, the longest at ss and 70 C taking 16.1 minutes because its 7.4 us left less than the 2 us hold inside the first record and it ran a second one of 10.5 us. The spec stage took 28.1 minutes and the faults 9.5. The start-up bench's first record is now 10 us, which saves that second record; the CI of 5925cd3 below includes it.

On commit 5925cd3 (the f0 string's worst-case taper and the steps bench, clean clone, HOME empty, idle machine) the whole `.ci/run` took 33.6 minutes, 26.0 in the spec stage and 6.4 in the faults, and the spec stage's benches 187.8 CPU minutes by the same count: startup 92.1, model 18.2, drift 16.8, tones 16.1, steps 11.8 (six runs on the schematic core), dr 11.0, rail 10.9, trim 8.6 and power 2.3. The overrun stands in the ci_time row of `signoff/pending`.

On commit 13fe5cb (the model's cards with temperature and supply terms and the model rows away from the locked corners, clean clone, HOME empty, idle machine) the whole `.ci/run` took 41.4 minutes, 33.7 in the spec stage and 6.1 in the faults, and the spec stage's benches 254.6 CPU minutes by the same count: startup 110.4, model 57.1 (eleven runs, each a trim and the 64 f0 codes on the extracted core, 3.3 to 6.9 minutes), drift 19.6, tones 16.4, rail 13.8, dr 12.5, steps 11.9, trim 11.1 and power 1.6. The model bench no longer sweeps the Q codes, which moved to the q_codes bench outside CI.

## Use

The trim at typical on the extracted core is the main job:

    make trim

It builds the layout, makes one trim at `CORNER` (tt by default, or ss or ff), prints each pass as it ends and then the trimmed figures (`f0_mhz`, `q`, `f0_code`, `q_code`, `passes` and `sweeps`, the tester sweeps it made). `FCODE` and `QCODE` set the codes that the search starts from:

    make trim CORNER=ss FCODE=40

At tt a trim takes 7 sweeps, 2 passes and about 45 s (`make trim` on a fresh clone of 644990c, extracted core). The layout, the tests (pytest) and `signoff run` on each configuration in `signoff/`:

    make layout test signoff

`.ci/run` installs what it uses and runs all three. Outside CI, `make review` runs the review sweep of `doc/review_sweep.rst` at tt, ss and ff, `make split` splits the trimmed filter's IM3 by device role at tt and runs the output buffer alone with two tones, `make point` prints the overdrive of the core's devices and the output node's conductance against offset at tt and ss and fits the feedback element's conductance terms at DC and at 2 and 400 MHz at tt (all in the datasheet's Linearity and operating point), `make kick` kicks the input with up to 1 V at ss -40 C, ss 0 C and ff -40 C and prints how far the ringing falls, `make crossings` runs the rail and start-up benches at the crossings of the specification's ranges (`runs/crossings.toml`), `make steps` sweeps every f0 code at the nine process and supply corners at -40, 27 and 85 C, each with the Q code of its own trim at 27 C, on the schematic and the extracted core (`runs/steps.toml`), `make model-fit` fits the model's cards in `model/pistune_bq.lib` to the extracted core at those 27 points and to the Q codes at the locked corners and writes the compiled model's error at each point to `doc/records/model_grid.csv`, `make records` makes the long records of `doc/records.rst` (the 64 x 32 code map and the trim yield on the model, Q against vdd on the transistors), `make plots` draws the datasheet's plots from a sign-off run, and `make layout-png` redraws `doc/biquad_layout.png` from the GDS.

The datasheet is `doc/datasheet.rst`. The Verilog-A model `model/pistune_bq.va` has the macro's pins and is compiled with OpenVAF, and `model/pistune_bq.lib` holds its card for each process, with the terms of f0 over 1.08 to 1.32 V and -40 to 85 C; `xschem/pistune.sym` places the macro in an xschem testbench with the SPICE netlists behind it.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines, with ngspice, OpenVAF, xschem, KLayout, Magic and netgen, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. The trim procedure needs Python 3.11 with numpy; the plots need matplotlib, which `make plots` installs.

| Path | Contents |
|---|---|
| `netlist/` | the six blocks and the top level `pistune.spice` |
| `layout/` | the drawing script of the core and its snapshot |
| `pistune/` | trim procedure, ngspice tester, measurements, the model's fit, its library and its tester |
| `model/` | the Verilog-A model and its cards for tt, ss and ff (generated by `runs/model_fit.py`) |
| `xschem/` | the xschem symbol of the macro |
| `benches/` | sign-off benches: trim, tones, drift, model, steps, dr, power, rail, startup, and outside CI the Q codes for the model's cards, the review sweep, Q against vdd, the IM3 split, the core's operating point, the feedback element's fit, the input kicks and the output buffer's two tones |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `runs/` | the configurations of the crossing runs and the step sweeps, and the scripts of the model's cards, the long records and the plots, outside CI |
| `doc/` | datasheet, design review, review sweep, long records, design failures, plots and the layout snapshot |
| `tests/` | tests of the trim and the measurements on analytic biquads in `tests/cases/`, of the model's fit and of the xschem symbol, and the planted faults in `tests/faults/` |
