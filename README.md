# tyrgate

tyrgate is a 6 to 10 GHz BPSK impulse-radio UWB transmitter IP on IHP SG13G2 (1.2 V sg13_lv devices) for a wearable body-area-network chip. A free-running LC VCO at 7.2 to 8.2 GHz is gated into 1 ns pulses at 120 Mpps by a cross-quad of NMOS switches. Two dummy switches, held off and fed from the opposite VCO phase, cancel the active pair's drain-source feedthrough, so the carrier left in the gated-off interval stays at least 30 dB under the pulse. A passive double-balanced commutator sets each pulse's sign, and a back-terminated common-source driver sends it into 50 ohm per side. A SystemVerilog controller serialises a 16-bit word into pulse polarities, and a real-number model of the whole IP, fitted at each corner from short transistor runs of its blocks, carries the records too long for the transistors.

The technique follows Lo, Yui and Kiang, "OOK/BPSK-Modulated Impulse Transmitters Integrated With Leakage-Cancelling Circuit" (IEEE Transactions on Microwave Theory and Techniques, 2013), Sections II and III-B. The reference manual is doc/datasheet.md; the review table, with every run behind a finding, is doc/design_review.rst, and the design failures are in doc/failures.md.

## Block diagram

```
 ibias ─► bias ─── vbt ─────┬──── vbb ───────────────┬─── vsw ──────┬─── vbd ───┐
                            ▼                        ▼              ▼           ▼
 vtune, band[1:0] ──────► vco ◄── coil        vco_buf ── bp,bn ─► gate_quad ─ a,b ─► bpsk_mod ─ m+,m- ─► driver ─► outp, outn
                          tp,tn ────────────────► ▲                  ▲ gate, goff      ▲ q,qb        (drawn core: core.sp)
 clk ─────────────────► pulse_gen ── gate, goff ───────────────────┘                  │
 trim[3:0] ─────────────►  │  ▲ fire   └── pend (every cycle) ─► pol_drv ─────────────┘
 rst_n, load, data[15:0] ─► ctrl (SystemVerilog, clk's falling edge) ── pol ──┘   ▲ rst_n
```

bias: the VCO tail's reference, ibias copied x4 with a kick after a fast supply ramp; the buffer and driver from G + F - T (a constant-gm cell, a copy of ibias, less a replica of the switches' gate drive); vsw about 0.2 V. coil: 1 nH, Q 12 at 8 GHz, centre tap fed from vdd through 120 ohm.

## Results

Every figure in this table comes from CI run 8, the clean-clone run of .ci/run on commit 08054a9 (2026-12-24, empty HOME, 8 cores): `make test`, that is the project's tests and `signoff run` on signoff/core.toml (SIGNOFF PASS) and on signoff/tyrgate.toml (SIGNOFF OPEN: all that fails is on signoff/pending, the five rows of the modes, which are not built yet). "Extracted core" means the quad, commutator and driver from the drawn layout's Magic extraction and every other block from its schematic; "schematic" means the VCO, its buffers and the bias from their netlists, loaded by the extracted core held off. Corners are the kit's models: tt (1.2 V, 27 C), slow_hot (slow MOS, 1.08 V, 85 C), slow_cold (slow MOS, 1.08 V, 0 C), fast_cold (fast MOS, 1.32 V, 0 C).

| row | figure | limit | tt | slow_hot | slow_cold | fast_cold | status | source |
|---|---|---|---|---|---|---|---|---|
| leakage | tx.leak_dbc | at most -30 dBc | -109.51 | -110.22 | -110.13 | -100.54 | met, at the simulator's floor | extracted core |
| leakage_mismatch | tx.leak_dbc, worst of 16 samples at tt | at most -25 dBc | -86.48 | | | | met | extracted core |
| leakage_mismatch (stretch) | the same | at most -40 dBc | -86.48 | | | | met | extracted core |
| leakage_window (the project's row) | tx.leak_window_dbc | at most -30 dBc | -56.23 | -54.59 | -55.30 | -58.95 | met | extracted core |
| leakage_core (core.toml) | core.leak_dbc | at most -30 dBc | -114.48 | -109.72 | -109.85 | -117.52 | met, at the measure's floor | extracted core with the bias, buffer and driving stages |
| leakage_core_window (core.toml, the project's row) | core.leak_window_dbc | at most -30 dBc | -56.80 | -54.74 | -55.76 | -59.27 | met | the same |
| vco_low | vco.f_lo_ghz | at most 7.2 GHz | 6.738 | 6.698 | 6.745 | 6.804 | met | schematic |
| vco_high | vco.f_hi_ghz | at least 8.2 GHz | 8.527 | 8.496 | 8.467 | 8.559 | met | schematic |
| vco_bands | vco.overlap_mhz | at least 0 MHz | 384.4 | 252.8 | 189.7 | 474.4 | met | schematic |
| vco_startup | vco.startup_ns, ibias rising beside the supply ramp | at most 10 ns | 4.54 | 7.06 | 6.16 | 3.19 | met | schematic |
| bias_startup | bias.startup_ns | at most 200 ns | 94.6 | 126.9 | 127.4 | 67.2 | met | schematic |
| bias_loop | bias.loop_gain_max_db | at most -3 dB | -6.09 | -5.84 | -5.88 | -6.27 | met | schematic |
| width_short | tx.width_lo_ns | at least 0.8 ns | 1.005 | 0.953 | 0.971 | 0.959 | met | extracted core |
| width_long | tx.width_hi_ns | at most 1.2 ns | 1.027 | 0.979 | 1.007 | 1.004 | met | extracted core |
| phase | tx.phase_deg | 170 to 190 deg | 179.99 | 179.99 | 179.99 | 179.99 | met | extracted core |
| amplitude_low | tx.amp_lo_mv | at least 15 mV | 35.70 | 22.41 | 23.58 | 40.89 | met | extracted core |
| amplitude_high | tx.amp_hi_mv | at most 60 mV | 36.19 | 22.59 | 23.79 | 41.52 | met | extracted core |
| power | tx.power_mw | at most 14 mW at tt | 11.67 | 10.20 | 8.69 | 13.04 | met (tt) | extracted core |
| function_typ | tx.bits_ok | 16 at tt | 16 | | | | met | extracted core |
| function | tx.bits_ok | 16 at every corner | 16 | 16 | 16 | 16 | met | extracted core |
| imbalance (stretch) | tx.imbal_db | at most 1 dB | 0.016 | 0.009 | 0.011 | 0.010 | met | extracted core |
| model_agreement | model.agree_db, both with 0.03 fF from bp to a | at most 3 dB | 0.23 | 0.04 | 0.26 | 0.39 | met | model against extracted core |
| ctrl_bench | ctrl.errors | 0 | 0 | | | | met | RTL in Icarus, around the model |
| ctrl_coverage | ctrl.checked | at least 1000 | 1116 | | | | met | RTL in Icarus, around the model |
| ctrl_reset | ctrl.unknowns | 0 | 0 | | | | met | RTL in Icarus |
| flow_routed | flow.violations | 0 | 0 | | | | met | OpenROAD flow |
| flow_setup_slow, flow_hold_slow | flow.setup_slow_ns, flow.hold_slow_ns | at least 0 ns | 0.963, 0.277 | | | | met | OpenROAD flow, OpenSTA |
| flow_setup_fast, flow_hold_fast | flow.setup_fast_ns, flow.hold_fast_ns | at least 0 ns | 1.655, 0.117 | | | | met | OpenROAD flow, OpenSTA |
| trim_linearity (the project's row) | trim.trim_inl_lsb | at most 0.5 LSB | 0.184 | 0.192 | 0.263 | 0.105 | met | schematic pulse_gen, extracted core as its load |
| ook_function_typ, ook_function, burst_function_typ, burst_function, mode_leakage | modes.* | | | | | | not built, pending | |

The flow's and the controller's rows are judged at one corner, tt, as the specification's lock has them: the flow times its slow and fast Liberty corners itself, and the controller's benches are logic.

At nominal the balanced quad's carrier lies under what a whole-IP record resolves, so tx.leak_dbc and core.leak_dbc are upper bounds near the measure's own floor (datasheet, Leakage). The agreement of the model with the transistors is therefore read with a stated skew of 0.03 fF from bp to a, added by the benches outside the IP, which puts the leakage near -70 dBc, 40 dB over the floor and 40 dB under the row. The same skew, stepped from 0.01 to 1 fF on the core bench, gives the layout's leakage budget, 20 dB a decade (`make cancellation`, datasheet). The drawn core also passes DRC (the kit's KLayout deck), LVS (Magic and netgen) and its two planted faults, and tyrgate.toml's two planted faults are caught in the same run (datasheet, Verification).

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make sim` | builds the controller for d_cosim and runs the whole transmitter at typical (band search, one trim run, one 16-pulse record), printing its figures |
| `make test` | runs the project's known-answer tests, builds the controller and the core's layout, then `signoff run` whole on each configuration in signoff/ (core.toml, tyrgate.toml), then prints signoff/pending |

.ci/run installs what it needs (make, numpy, pytest), checks that the tools it calls are present and calls `make test`. These targets run outside CI, and their results are recorded where named:

| command | what it does | recorded in |
|---|---|---|
| `make profile` | tx and the model bench at tt, then each transient's time points, Newton iterations and CPU (ngspice's rusage) and the time points per ns in each part of the slot | doc/design_review.rst, U6 |
| `make cancellation` | the core bench at tt with 0 to 1 fF from bp to a on the extracted core, and on the schematic with and without the dummies; doc/cancellation.png | doc/datasheet.md, Leakage |
| `make model-floor` | the model bench at the four corners with the nominal comparison as well (agree_floor_db, both sides at the simulator's floor) | doc/design_review.rst, U5 |
| `make mutations` | each planted fault of tests/faults/measure/ applied to a copy of the measurement code, the tests run on it | doc/design_review.rst, U3 |
| `make flow` | the controller through the kit's stock OpenROAD flow into build/flow (the flow bench reruns it in CI) | doc/datasheet.md |
| `make spectrum` | the model's long record of 160 random words at tt, slow_hot and fast_cold: spectral density, 10 dB bandwidth, peak in 1 MHz | doc/datasheet.md |
| `make tuning` | the VCO's frequency against vtune, five points a band, at tt, slow_hot and fast_cold | doc/datasheet.md |
| `make plots` | tx at the four corners, then the two targets above and the layout's picture, then doc/plots.py, which draws the datasheet's PNGs | doc/datasheet.md |
| `make crossings` | each block's shortest bench and the whole transmitter at five crossings of the ranges (benches/crossings.toml) | doc/design_review.rst |
| `make vco-mismatch` | the vco bench under 16 mismatch samples at slow_hot and fast_cold | doc/design_review.rst |

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It judges every figure against the specification's limits in signoff/tyrgate.limits.toml and signoff/core.limits.toml, exact copies of the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending, so tyrgate.toml is not signed off while the modes' rows stand there. The project also needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with NumPy, KLayout's Python module with the kit's PCells under PDK_ROOT for the layout (run by $PYTHON_EXE), Magic and netgen for extraction and LVS, and OpenROAD with Yosys and the kit's stock OpenROAD-flow-scripts under FLOW_HOME for the controller's flow, all present on this machine, and `patch` for `make mutations`. `make plots` and `make cancellation` also install matplotlib.

## CPU time

| run | CPU (user + system) | wall | machine |
|---|---|---|---|
| the whole .ci/run on a clean clone of 50fa5df (CI run 4), empty HOME (`/usr/bin/time -v`) | 10156 s (169.3 min) | 1512 s (25.2 min), passed | 8 cores |
| the same on 08054a9 (CI run 7), after the VCO tail's reference was copied x4 with a power-up kick | 11380 s (189.7 min) | 1706 s (28.4 min), passed | 8 cores |
| the same commit again (CI run 8), on a machine that spent 2.26 times CI run 7's CPU on the same work | 25712 s (428.5 min) | 3871 s (64.5 min), passed; over the budget on that machine | 8 cores, Xeon at 2.0 GHz |
| the same on 76ac0c7 (CI run 9), documents only on top of 08054a9, on the machine of CI run 8, with its figures | 21938 s (365.6 min) | 3356 s (55.9 min), passed; over the budget on that machine | 8 cores, Xeon at 2.0 GHz |
| the same on d02d9ea (CI run 5), with the controller's bench at a 4 ps model step and the same figures | 9256 s (154.3 min) | 1381 s (23.0 min), passed | 8 cores |
| the same on 9cda2b8 (CI run 6), the same code as CI run 5 with documents changed | 8992 s (149.9 min) | 1341 s (22.3 min), passed | 8 cores |
| the same on 1cc00bf, before this round's cuts | 12044 s (200.7 min) | 1739 s (29.0 min), passed | 8 cores |
| the same on 5520c20 | 13681 s (228 min) | 1966 s (32.8 min), passed | 8 cores |
| the same on 7de50db | 11122 s (185 min) | 1575 s (26.3 min), passed | 8 cores |

In CI run 7 the twenty tx runs (four corners and sixteen samples at tt) spent 7002 s in ngspice's transient analysis, 350 s a run, the model bench 1991 s (498 s a corner) and the vco bench 848 s, against 6245, 1694 and 749 s in CI run 4; the rest is the core bench at four corners with its fault, the trim, bias, controller and flow benches, DRC, LVS and the tests. The code's share of that rise is small for tx: tx at tt on c3a64f7, before the bias change, and on 08054a9, run side by side on one machine, took 798 and 814 s of CPU (`signoff sim` tx, tt, 2026-12-24), the record's transient 635.7 and 638.0 s; the vco bench's new ramp and kick were not timed apart. A run's CPU moves with the machine: CI run 8 spent 2.26 times CI run 7's CPU on the same commit, and the landing check of 08054a9 reported its CI passed in 1407 s of wall time (its CPU not reported). CI's budget is 200 CPU-minutes and 30 minutes of wall time on 8 cores; a machine of 2 cores takes about 95 minutes for CI run 7's 190 CPU-minutes. The aim of 150 CPU-minutes, which would leave room for the modes' bench, is not held: CI run 7 took 189.7 CPU-minutes, and a run moves by more than the modes' bench with the machine, so it stands on signoff/pending as ci-budget; the study of what was cut and what was tried is doc/design_review.rst, U6.

## Layout of the project

| path | contents |
|---|---|
| ip/ | one subcircuit a block; core.sp is the drawn core's level; ip/wires/ holds the estimated wire loads of the blocks not drawn |
| rtl/ | the controller (ctrl.sv) and its d_cosim wrapper |
| model/ | tyrgate_model.sv, the real-number model of the whole IP |
| tb/ | the controller's self-checking testbench around the model (ctrl_tb.sv), its reset test (ctrl_reset_tb.sv), the model's record and long-record testbenches, and their clock |
| benches/ | vco.py, tx.py, model.py, ctrl.py and flow.py (command benches), bias.sp, pulse_gen.sp, trim.sp and core.sp (plain decks), measure.py, runner.py (deck writer and the tank noise), profile.py, cancellation.py, crossings.toml, and spectrum.toml with spectrum.py and tuning.py (the long records outside CI) |
| flow/ | the controller's OpenROAD flow: config.mk, constraint.sdc, run.sh and its Tcl hooks |
| layout/ | core.py, the core's layout from the kit's PCells with its printed wiring resistances; png.py, its picture |
| tests/ | known-answer tests of measure.py, of core.sp's measurement, of the model bench's fits, of the spectrum's density and bandwidth and of the flow bench's route counts; their inputs in tests/cases/; planted faults in tests/faults/ (tests/faults/measure/ for the measurement's, applied by tests/mutations.py) |
| signoff/ | the configurations (tyrgate.toml, and core.toml for the drawn core), the specification's limits, and the pending list |
| doc/ | datasheet.md, design_review.rst (the review table), failures.md (design failures), plots.py and the PNGs it draws, core_layout.png, cancellation.png |
