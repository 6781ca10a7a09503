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

bias: the VCO tail's reference from ibias; the buffer and driver from G + F - T (a constant-gm cell, a copy of ibias, less a replica of the switches' gate drive); vsw about 0.2 V. coil: 1 nH, Q 12 at 8 GHz, centre tap fed from vdd through 120 ohm.

## Results

Every figure below comes from the clean-clone run of .ci/run on commit 8794caa (2026-12-23, empty HOME, 8 cores): `make test`, that is `signoff run` on signoff/core.toml (SIGNOFF PASS) and on signoff/tyrgate.toml (SIGNOFF OPEN: all that failed is on signoff/pending). "Extracted core" means the quad, commutator and driver from the drawn layout's Magic extraction and every other block from its schematic; "schematic" means the VCO, its buffers and the bias from their netlists, loaded by the extracted core held off. The tank's start-up noise is a seeded current sized from .noise; corners are the kit's models: tt (1.2 V, 27 C), slow_hot (slow MOS, 1.08 V, 85 C), slow_cold (slow MOS, 1.08 V, 0 C), fast_cold (fast MOS, 1.32 V, 0 C).

| row | figure | limit | tt | slow_hot | slow_cold | fast_cold | status | source |
|---|---|---|---|---|---|---|---|---|
| leakage | tx.leak_dbc | at most -30 dBc | -56.43 | -54.31 | -55.53 | -58.63 | met | extracted core |
| leakage_mismatch | tx.leak_dbc, worst of 16 samples at tt | at most -25 dBc | -56.07 | | | | met | extracted core |
| leakage_mismatch (stretch) | the same | at most -40 dBc | -56.07 | | | | met | extracted core |
| leakage_core (core.toml) | core.leak_dbc | at most -30 dBc | -55.04 | -51.81 | -52.89 | -57.47 | met | extracted core alone |
| vco_low | vco.f_lo_ghz | at most 7.2 GHz | 6.795 | 6.704 | 6.690 | 6.898 | met | schematic |
| vco_high | vco.f_hi_ghz | at least 8.2 GHz | 8.551 | 8.519 | 8.482 | 8.591 | met | schematic |
| vco_bands | vco.overlap_mhz | at least 0 MHz | 244.5 | 165.4 | 174.4 | 310.5 | met | schematic |
| vco_startup | vco.startup_ns | at most 10 ns | 3.08 | 3.71 | 3.11 | 2.57 | met | schematic |
| width_short | tx.width_lo_ns | at least 0.8 ns | 0.968 | 0.956 | 0.981 | 1.004 | met | extracted core |
| width_long | tx.width_hi_ns | at most 1.2 ns | 1.027 | 1.023 | 1.046 | 1.033 | met | extracted core |
| phase | tx.phase_deg | 170 to 190 deg | 180.03 | 180.01 | 179.90 | 179.97 | met | extracted core |
| amplitude_low | tx.amp_lo_mv | at least 15 mV | 35.34 | 23.59 | 25.04 | 38.18 | met | extracted core |
| amplitude_high | tx.amp_hi_mv | at most 60 mV | 36.28 | 24.24 | 25.70 | 39.38 | met | extracted core |
| power | tx.power_mw | at most 14 mW at tt | 11.33 | 10.01 | 8.52 | 12.48 | met (tt) | extracted core |
| function_typ | tx.bits_ok | 16 at tt | 16 | | | | met | extracted core |
| function | tx.bits_ok | 16 at every corner | 16 | 16 | 16 | 16 | met | extracted core |
| imbalance (stretch) | tx.imbal_db | at most 1 dB | 0.026 | 0.026 | 0.063 | 0.027 | met | extracted core |
| model_agreement | model.agree_db | at most 3 dB | not built | | | | pending | none |
| ctrl_bench, ctrl_coverage, ctrl_reset | ctrl.* | 0 errors, 1000 checked, 0 unknowns | not built | | | | pending | none |
| flow_routed, flow_setup/hold_slow/fast | flow.* | 0 violations, no negative slack | not built | | | | pending | none |

The drawn core also passes DRC (the kit's KLayout deck, no error), LVS (Magic and netgen: 30 devices and 18 nets, circuits match uniquely) and its two planted faults (tests/faults/: a layout slip caught by LVS, a commutator input slip caught by leakage_core), in the same run.

Margins: amp_lo_mv has 3.9 dB over 15 mV at slow_hot and amp_hi_mv 3.7 dB under 60 mV at fast_cold, at the band the bench picks (7.5 to 7.8 GHz). Over the band's ends (tx with band and vtune fixed, outside CI) the amplitude stays 2.1 dB inside at the low end (19.11 mV, slow_cold, band 00 at vtune 0.1 V) and 2.9 dB at the high end (43.08 mV, fast MOS with slow passives, 1.32 V, 0 C, band 11 at vtune 0.1 V), and at five crossings of the ranges (`make crossings`) amp_lo_mv runs 24.35 to 39.31 mV (doc/design_review.rst, R12). Leakage is set by the turn-off tail at the window's start (leak_tail_dbc equals leak_dbc); the steady residue at the window's end is 32 to 40 dB under it.

In the 16 mismatch samples at tt (same run) amp_lo_mv ran from 31.10 to 39.18 mV (-1.1 to +0.9 dB about the nominal 35.34), leak_dbc from -57.07 to -56.07 dBc, widths 0.963 to 1.059 ns, bits_ok 16 in each.

VCO (same run): the largest device voltage is 1.276 V at tt and 1.430 V at fast_cold, against the models' 1.6 V; the off bank plates reach 1.049 V at fast_cold; the tank swings 281 to 415 mV differential at tt; the switch level vsw reads 0.195 V at tt, 0.165 V at slow_hot, 0.160 V at slow_cold and 0.229 V at fast_cold. Under 16 mismatch samples (`make vco-mismatch` on 8794caa's design, schematic, 2026-12-23) start-up at slow_hot ran 3.68 to 4.99 ns and the largest device voltage at fast_cold 1.425 to 1.436 V.

At tt the band search chose band 10 (7.64 GHz at vtune = vdd/2) and the trim search code 7. At slow_cold the trim search held code 0 (trim_clamped 1): 1.0 ns lies below the shortest width there, 0.981 ns, which stays inside the width rows.

The project's row trim_linearity (pulse_gen.trim_inl_lsb, at most 0.5 LSB, in signoff/tyrgate.toml) is not in that run. The pulse_gen bench steps one pulse generator through codes 0 to 15, one a pulse, and reads 0.148, 0.183, 0.269 and 0.069 LSB at tt, slow_hot, slow_cold and fast_cold, with mean steps of 46.3, 53.5, 52.3 and 39.4 ps and no step under 0.85 of the mean (pulse_gen, `signoff sim`, 2026-12-23, extracted core). Its planted fault, bit 3's capacitor drawn at bit 2's size (tests/faults/trim_weight.patch), reads 1.73 LSB at tt.

## Core layout

![core layout](doc/core_layout.png)

The drawn core holds gate_quad, bpsk_mod and driver in one layout, 70.4 by 80.9 um (5698 um2), drawn by layout/core.py from the kit's PCells and mirrored about its vertical centre line. The four quad switches lie in one row (SA SC | SD SB) with bp and bn above them and a and b below. The commutator forms a second row (S1 S3 | S4 S2) with mp and mn below it. The coupling capacitors, the driver pair, the rsil terminations and the rppd bias resistors follow underneath, with ptap1 rows and two vss spines around them. bp/bn and mp/mn each swap tracks once, at the centre.

An uncancelled femtofarad from bp or bn into a, b, mp, mn or the driver gates costs about 16 dB of leakage at first (the core bench at tt, 1 fF from bp to a: -55.6 to -39.5 dBc, schematic), so each of those nets must see bp and bn equally on its own. a sees bp and bn only through SA and SC, translated copies of one drawing, and b likewise through SD and SB. The bp/bn tracks and the other switch pair lie more than 8 um (the extractor's coupling halo) from a and b, and mp, mn, gp and gn lie more than 8 um from any bp or bn metal. Every device size is in one table at the top of layout/core.py, which stops with the line to edit when a netlist size differs.

Extracted capacitance to bp and bn (`signoff extract signoff/core.toml core`, 2026-12-23): a 0.877 fF to each, b 0.877 fF to each, mp, mn, gp and gn none (doc/design_review.rst, R14).

`make layout` writes build/layout/core.gds, and `make layout-png` draws doc/core_layout.png from it. `make test` builds the layout before signoff.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make sim` | builds the controller for d_cosim and runs the whole transmitter at typical (band search, one trim run, one 16-pulse record), printing its figures |
| `make test` | runs measure.py's known-answer cases, builds the core's layout, then `signoff run` whole on each configuration in signoff/ (core.toml, tyrgate.toml), then prints signoff/pending |

.ci/run installs what it needs (make, pytest) and calls `make test`. Outside CI: `make crossings` runs each block's shortest bench and the whole transmitter at five crossings of the ranges (benches/crossings.toml), and `make vco-mismatch` the vco bench under 16 mismatch samples at slow_hot and fast_cold; both results are recorded in doc/design_review.rst.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It judges every figure against the specification's limits in signoff/tyrgate.limits.toml and signoff/core.limits.toml, exact copies of the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending. The project also needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with NumPy, and KLayout's Python module with the kit's PCells under PDK_ROOT for the layout (run by $PYTHON_EXE), and Magic and netgen for extraction and LVS, all present on this machine.

## CPU time

| run | CPU (user + system) | wall | machine |
|---|---|---|---|
| the whole .ci/run on a clean clone of 8794caa, empty HOME (`/usr/bin/time -v`): core.toml (DRC, LVS, extraction, core bench at 4 corners, 2 faults) and tyrgate.toml (tx and vco at 4 corners, tx at 16 mismatch samples) | 8974 s (150 min) | 1289 s (21.5 min), passed | 8 cores |
| one tx run at tt, extracted core (band search, one trim run, one record), `signoff sim` | 326 s | 5.4 min | 8 cores, beside other runs |
| one tx run at tt, schematic core, before and after the record's repair (R15; doc/design_review.rst) | 518 s before, 253 s after | | 8 cores |
| one pulse_gen run, `signoff sim`, extracted core, before (two pulse generators) and after the trim sweep (three) | user time 375 s before, 404 s after at tt; 387 and 516 s at slow_hot | | 8 cores, beside other runs |
| `make crossings`: five benches at five crossings, six at a time | 4684 s | 14.5 min | 8 cores |

On a machine of 2 cores the whole .ci/run's 150 CPU-minutes would take about 75 minutes, within 120. The trim_linearity row adds the pulse_gen bench at four corners (1785 s of user time by the runs of 2026-12-23) and its fault at up to four more, about 60 CPU-minutes in all (an estimate; no CI run has measured it yet), which would bring the 2-core time to about 105 minutes.

## Layout of the project

| path | contents |
|---|---|
| ip/ | one subcircuit a block; core.sp is the drawn core's level; ip/wires/ holds the estimated wire loads of the blocks not drawn |
| rtl/ | the controller (ctrl.sv) and its d_cosim wrapper |
| benches/ | vco.py, tx.py (command benches), bias.sp, pulse_gen.sp and core.sp (plain decks), measure.py, runner.py (deck writer and the tank noise), crossings.toml |
| layout/ | core.py, the core's layout from the kit's PCells; png.py, its picture |
| tests/ | measure.py's known-answer tests; their inputs in tests/cases/; planted faults in tests/faults/ |
| signoff/ | the configurations (tyrgate.toml, and core.toml for the drawn core), the specification's limits, and the pending list |
| doc/ | design_review.rst (the review table), failures.md (design failures), core_layout.png |
