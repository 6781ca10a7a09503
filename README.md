# tyrgate

tyrgate is a 6 to 10 GHz BPSK impulse-radio UWB transmitter IP on IHP SG13G2 (1.2 V sg13_lv devices) for a wearable body-area-network chip. A free-running LC VCO at 7.2 to 8.2 GHz is gated into 1 ns pulses at 120 Mpps by a cross-quad of NMOS switches. Two dummy switches, held off and fed from the opposite VCO phase, cancel the active pair's drain-source feedthrough, so the carrier left in the gated-off interval stays at least 30 dB under the pulse. A passive double-balanced commutator sets each pulse's sign, and a back-terminated common-source driver sends it into 50 ohm per side. A SystemVerilog controller serialises a 16-bit word into pulse polarities.

The technique follows Lo, Yui and Kiang, "OOK/BPSK-Modulated Impulse Transmitters Integrated With Leakage-Cancelling Circuit" (IEEE Transactions on Microwave Theory and Techniques, 2013), Sections II and III-B.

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

## Results

All figures are from the schematic (no block is drawn yet), with estimated wire loads, the seeded tank noise current (a noise estimate sized from .noise) and the kit's corner models. The transmitter figures come from `signoff sim signoff/tyrgate.toml tx --corner tt` (benches/tx.py), run on 2026-12-22; the VCO figures from `signoff sim signoff/tyrgate.toml vco --corner CORNER` (benches/vco.py) on the same day. Corners other than tt are filled in from `signoff run` and listed under "Corner results" below. A row marked pending is on signoff/pending with its reason.

| row | figure | limit | tt | status | source |
|---|---|---|---|---|---|
| leakage | tx.leak_dbc | at most -30 dBc, extracted | -56.7 dBc (schematic, printed as leak_schematic_dbc) | pending: needs the extracted core | schematic |
| leakage_mismatch | tx.leak_dbc, worst of 16 samples | at most -25 dBc, extracted | see corner results | pending: needs the extracted core | schematic |
| vco_low | vco.f_lo_ghz | at most 7.2 GHz | 6.81 GHz | met at tt | schematic |
| vco_high | vco.f_hi_ghz | at least 8.2 GHz | 8.68 GHz | met at tt | schematic |
| vco_bands | vco.overlap_mhz | at least 0 MHz | 260 MHz | met at tt | schematic |
| width_short | tx.width_lo_ns | at least 0.8 ns | 0.948 ns | met at tt | schematic |
| width_long | tx.width_hi_ns | at most 1.2 ns | 1.008 ns | met at tt | schematic |
| phase | tx.phase_deg | 170 to 190 deg | 180.04 deg | met at tt | schematic |
| amplitude_low | tx.amp_lo_mv | at least 15 mV | 24.5 mV | met at tt | schematic |
| amplitude_high | tx.amp_hi_mv | at most 60 mV | 25.1 mV | met at tt | schematic |
| power | tx.power_mw | at most 14 mW at tt | 8.66 mW | met | schematic |
| function_typ | tx.bits_ok | 16 at tt | 16 | met | schematic |
| function | tx.bits_ok | 16 at every corner | 16 | see corner results | schematic |
| vco_startup | vco.startup_ns | at most 10 ns | 5.4 ns | pending: 13.2 ns at slow_hot | schematic |
| imbalance (stretch) | tx.imbal_db | at most 1 dB | 0.04 dB | met at tt | schematic |
| model_agreement | model.agree_db | at most 3 dB | not built | pending | none |
| ctrl_bench, ctrl_coverage, ctrl_reset | ctrl.* | 0 errors, 1000 checked, 0 unknowns | not built | pending | none |
| flow_routed, flow_setup/hold_slow/fast | flow.* | 0 violations, no negative slack | not built | pending | none |

At tt the band search chose band 10 (7.72 GHz at vtune = vdd/2) and the trim search chose code 7 in two short runs.

### Corner results

From one `signoff run signoff/tyrgate.toml` on 2026-12-22, before the two bench fixes of that day (schematic):

| figure | tt | fast_cold | slow_hot | slow_cold |
|---|---|---|---|---|
| vco f_lo / f_hi (GHz) | 6.81 / 8.68 | 7.00 / 8.84 | 6.65 / 8.52 | in the run's report |
| vco overlap (MHz) | 260 | 341 | 179 | in the run's report |
| vco startup_ns | 5.4 | 3.4 | 13.2 (missed) | in the run's report |
| tx amp_lo / amp_hi (mV) | 24.5 / 25.1 | 35.4 / 36.1 | no value | no value |
| tx width_lo / width_hi (ns) | 0.948 / 1.008 | 0.946 / 0.999 | no value | no value |
| tx phase_deg | 180.04 | 180.05 | no value | no value |
| tx bits_ok | 16 | 16 | no value | no value |
| tx leak_schematic_dbc | -56.7 | -59.6 | no value | no value |
| tx power_mw | 8.66 | 11.0 | | |

The slow_hot record stopped because it held one time three times at a clock breakpoint. The slow_cold trim run stopped because its operating point failed. measure.py now keeps the first of such points, and tx.py retries a failed operating point from a 1 ns supply ramp. Neither corner has been rerun since, so both stay pending. The 16 mismatch samples at tt ran, and their leakage is printed under leak_schematic_dbc only.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make sim` | builds the controller for d_cosim and runs the whole transmitter at typical (band search, trim search, one 16-pulse record), printing its figures |
| `make test` | runs measure.py's known-answer cases, then `signoff run` whole on each configuration in signoff/, then prints signoff/pending |

.ci/run installs what it needs (make, pytest) and calls `make test`.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It judges every figure against the specification's limits in signoff/tyrgate.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending. The project also needs ngspice 45 with d_cosim, Icarus Verilog and Python 3 with NumPy, all present on this machine.

## CPU time

| run | time | machine |
|---|---|---|
| one tx run at tt (band 10 s, two trim runs 2.5 min, record 7 min) | 9.7 min | 8 cores, run beside 16 mismatch samples |
| one vco run at tt (8 settings and the quiet start-up run) | 1.3 min | 8 cores, alone |
| the whole `signoff run` (4 corners, 16 samples) | 27 min wall (spec check 1644 s), before the fixes | 8 cores |
| the whole .ci/run on a clean clone | not run yet | |

## Layout of the project

| path | contents |
|---|---|
| ip/ | one subcircuit a block; ip/wires/ holds the estimated wire loads of undrawn blocks |
| rtl/ | the controller (ctrl.sv) and its d_cosim wrapper |
| benches/ | vco.py, tx.py (command benches), pulse_gen.sp and core.sp (plain decks), measure.py, the tank noise estimate |
| tests/ | measure.py's known-answer tests; their inputs in tests/cases/ |
| signoff/ | the configuration, the specification's limits, and the pending list |
| doc/ | review table, design review, design failures |
