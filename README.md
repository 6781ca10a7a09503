# tyrgate

tyrgate is a 6 to 10 GHz BPSK impulse-radio UWB transmitter IP on IHP SG13G2 (1.2 V sg13_lv devices) for a wearable body-area-network chip. A free-running LC VCO at 7.2 to 8.2 GHz is gated into 1 ns pulses at 120 Mpps by a cross-quad of NMOS switches. Two dummy switches, held off and fed from the opposite VCO phase, cancel the active pair's drain-source feedthrough, so the carrier left in the gated-off interval stays at least 30 dB under the pulse. A passive double-balanced commutator sets each pulse's sign, and a back-terminated common-source driver sends it into 50 ohm per side. A SystemVerilog controller serialises a 16-bit word into pulse polarities. A real-number model of the whole IP, fitted at each corner from short transistor runs of its blocks, follows band, vtune and the trim and carries the records too long for the transistors; its leakage cannot yet be checked against theirs, as both now lie at the simulator's floor. The reference manual is doc/datasheet.md.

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

Every figure below comes from the clean-clone run of .ci/run on commit 7de50db (2026-12-23, empty HOME, 8 cores): `make test`, that is the project's tests and `signoff run` on signoff/core.toml (SIGNOFF PASS) and on signoff/tyrgate.toml (SIGNOFF OPEN: everything that fails is on signoff/pending, which is model_agreement and the rows of the modes, not built yet). Only SIGNOFF PASS is signed off, so tyrgate.toml is not. "Extracted core" means the quad, commutator and driver from the drawn layout's Magic extraction and every other block from its schematic; "schematic" means the VCO, its buffers and the bias from their netlists, loaded by the extracted core held off. The tank's start-up noise is a seeded current sized from .noise; corners are the kit's models: tt (1.2 V, 27 C), slow_hot (slow MOS, 1.08 V, 85 C), slow_cold (slow MOS, 1.08 V, 0 C), fast_cold (fast MOS, 1.32 V, 0 C). The full reference is doc/datasheet.md.

| row | figure | limit | tt | slow_hot | slow_cold | fast_cold | status | source |
|---|---|---|---|---|---|---|---|---|
| leakage | tx.leak_dbc | at most -30 dBc | -111.09 | -115.18 | -111.14 | -100.23 | met, at the simulator's floor | extracted core |
| leakage_mismatch | tx.leak_dbc, worst of 16 samples at tt | at most -25 dBc | -87.53 | | | | met | extracted core |
| leakage_mismatch (stretch) | the same | at most -40 dBc | -87.53 | | | | met | extracted core |
| leakage_window (the project's row) | tx.leak_window_dbc | at most -30 dBc | -56.10 | -57.57 | -55.61 | -58.73 | met | extracted core |
| leakage_core (core.toml) | core.leak_dbc | at most -30 dBc | -112.17 | -108.67 | -108.94 | -115.83 | met, at the measure's floor | extracted core with the bias, buffer and driving stages |
| leakage_core_window (core.toml, the project's row) | core.leak_window_dbc | at most -30 dBc | -56.53 | -54.62 | -55.65 | -58.80 | met | the same |
| vco_low | vco.f_lo_ghz | at most 7.2 GHz | 6.738 | 6.706 | 6.756 | 6.799 | met | schematic |
| vco_high | vco.f_hi_ghz | at least 8.2 GHz | 8.527 | 8.499 | 8.471 | 8.556 | met | schematic |
| vco_bands | vco.overlap_mhz | at least 0 MHz | 384.5 | 249.0 | 180.8 | 481.9 | met | schematic |
| vco_startup | vco.startup_ns | at most 10 ns | 3.59 | 4.42 | 3.75 | 3.08 | met | schematic |
| bias_startup | bias.startup_ns | at most 200 ns | 98.0 | 130.3 | 131.1 | 71.2 | met | schematic |
| bias_loop | bias.loop_gain_max_db | at most -3 dB | -6.09 | -5.84 | -5.88 | -6.27 | met | schematic |
| width_short | tx.width_lo_ns | at least 0.8 ns | 1.004 | 1.038 | 0.969 | 0.961 | met | extracted core |
| width_long | tx.width_hi_ns | at most 1.2 ns | 1.027 | 1.041 | 1.009 | 1.006 | met | extracted core |
| phase | tx.phase_deg | 170 to 190 deg | 179.99 | 179.99 | 179.99 | 179.99 | met | extracted core |
| amplitude_low | tx.amp_lo_mv | at least 15 mV | 35.52 | 24.17 | 25.33 | 38.35 | met | extracted core |
| amplitude_high | tx.amp_hi_mv | at most 60 mV | 35.98 | 24.27 | 25.59 | 38.85 | met | extracted core |
| power | tx.power_mw | at most 14 mW at tt | 11.35 | 10.02 | 8.53 | 12.49 | met (tt) | extracted core |
| function_typ | tx.bits_ok | 16 at tt | 16 | | | | met | extracted core |
| function | tx.bits_ok | 16 at every corner | 16 | 16 | 16 | 16 | met | extracted core |
| imbalance (stretch) | tx.imbal_db | at most 1 dB | 0.019 | 0.006 | 0.020 | 0.016 | met | extracted core |
| model_agreement | model.agree_db | at most 3 dB | 6.18 | 1.58 | 4.20 | 9.41 | missed, pending | model against extracted core |
| ctrl_bench | ctrl.errors | 0 | 0 | | | | met | RTL in Icarus, around the model |
| ctrl_coverage | ctrl.checked | at least 1000 | 1116 | | | | met | RTL in Icarus, around the model |
| ctrl_reset | ctrl.unknowns | 0 | 0 | | | | met | RTL in Icarus |
| flow_routed | flow.violations | 0 | 0 | | | | met | OpenROAD flow |
| flow_setup_slow, flow_hold_slow | flow.setup_slow_ns, flow.hold_slow_ns | at least 0 ns | 0.963, 0.277 | | | | met | OpenROAD flow, OpenSTA |
| flow_setup_fast, flow_hold_fast | flow.setup_fast_ns, flow.hold_fast_ns | at least 0 ns | 1.655, 0.117 | | | | met | OpenROAD flow, OpenSTA |
| trim_linearity (the project's row) | trim.trim_inl_lsb | at most 0.5 LSB | 0.185 | 0.193 | 0.264 | 0.104 | met | schematic pulse_gen, extracted core as its load |
| ook_function_typ, ook_function, burst_function_typ, burst_function, mode_leakage | modes.* | | | | | | not built, pending | |

The flow's and the controller's rows are judged at one corner, tt, as the specification's lock has them: the flow times its slow and fast Liberty corners itself, and the controller's benches are logic.

Leakage is the carrier left in the gated-off interval, read period by period against the tank after each point's running mean over one tank period has been taken off, so the output coupling's recovery after each pulse (a baseband step of 6 to 17 mV at the gate's fall, decaying with about 1 ns into the bench's 10 pF and 50 ohm) reads as no carrier. At nominal the carrier is under what the record resolves: leak_dbc lies within 3 dB of the measure's own floor for the record's baseband (tx.leak_floor_dbc -114.17, -114.89, -111.45 and -109.75 dBc) except at fast_cold, and it moved 3.2 dB at tt when reltol was divided by 10 (doc/design_review.rst, R9 at the carrier measure's level), about 0.1 uV of carrier. So these figures are upper bounds, about 70 dB inside the row. Under mismatch the quad's cancellation shows: the 16 samples at tt read -103.97 to -87.53 dBc, the worst 9 dB over its floor. The plain one-period reading, which counts the recovery's slope and which the leakage rows used until this run, is kept as leak_window_dbc with project rows at -30 dBc. model_agreement compares two readings at that floor and is on signoff/pending (doc/failures.md, Model).

The drawn core also passes DRC (the kit's KLayout deck, no error), LVS (Magic and netgen: 18 devices and 12 ports match) and its two planted faults (tests/faults/: a layout slip caught by LVS, a commutator input slip caught by leakage_core at -4.25 to -3.46 dBc), and tyrgate.toml's two planted faults are caught in the same run: a controller slip (tests/faults/ctrl_slip.patch, a load taken while ready is low) by ctrl_bench, and a trim capacitor drawn at the next bit's size (tests/faults/trim_weight.patch) by trim_linearity. That capacitor slip also moves the model: on a patched copy at tt the model bench's trim step read 33.3 against 46.8 ps a code, its trim 10 against 7 and its width_lo 1.049 against 1.001 ns (model bench, `signoff sim`, 2026-12-23, on the design before the VCO's resizing and the trim's re-centring).

Margins: amp_lo_mv has 4.1 dB over 15 mV at slow_hot and amp_hi_mv 3.8 dB under 60 mV at fast_cold, at the band the bench picks (band 10, 7.55 to 7.77 GHz). The VCO's ends lie 5.6% inside 7.2 GHz (fast_cold) and 3.3% inside 8.2 GHz (slow_cold) at the four corners, and 1.4% and 1.3% inside at the crossings that push them furthest (slow MOS with fast passives at 1.08 V and 0 C, fast MOS with slow passives at 1.08 V and 0 C; doc/design_review.rst, F1). At the five crossings of `make crossings` (on 0ef688a's design, extracted core, 2026-12-23) every row was met, with amp_lo_mv 25.12 to 39.44 mV; tx alone was run again at the five crossings on the re-centred trim (`signoff sim benches/crossings.toml tx`, 2026-12-23): trim codes 7, 8, 11, 7 and 7, none clamped, amp_lo_mv 24.83 to 38.74 mV, widths 0.963 to 1.029 ns, leak_dbc -102.95 to -114.77 dBc.

In the 16 mismatch samples at tt (same run) amp_lo_mv ran from 31.56 to 39.68 mV (-1.0 to +1.0 dB about the nominal 35.52), leak_window_dbc from -56.87 to -55.83 dBc, widths 0.954 to 1.032 ns, bits_ok 16 in each.

VCO (same run, the frequencies and amplitudes from runs started at the operating point, start-up and device voltages from supply-ramp runs): the largest device voltage is 1.265 V at tt and 1.416 V at fast_cold, against the models' 1.6 V; the tank swings 263 to 431 mV differential at tt; the switch level vsw reads 0.195 V at tt, 0.165 V at slow_hot, 0.160 V at slow_cold and 0.229 V at fast_cold.

At every corner the band search chose band 10 (7.55 to 7.77 GHz at vtune = vdd/2). The trim search, which in that run read codes 0, 5, 10 and 15 on two pulses each, chose codes 9, 4, 3 and 13 at tt, slow_hot, slow_cold and fast_cold, none clamped. To keep the CI run inside its CPU budget (CPU time, below) it now reads codes 0 and 15 on two pulses each and takes the code off the line between them, which the trim row holds within 0.26 of a code; tx at tt, slow_cold and fast_cold then chose the same codes 9, 3 and 13 with every figure unchanged (`signoff sim signoff/tyrgate.toml tx --samples 0`, 2026-12-23, extracted core), and its trim run took 83 s against 134 s. In the clean-clone CI run of 1cc00bf, with that search, slow_hot chose code 3 against 4, with widths 0.953 to 0.968 ns against 1.038 to 1.041 ns and every row still met; the 16 mismatch samples chose codes 8 and 9, with widths 0.947 to 1.031 ns and leak_dbc -99.67 to -87.53 dBc. Every other figure of that run equals the table's. The trim's 16 codes span 0.58 to 1.36 ns of gate at tt, 0.84 to 1.74 ns at slow_hot, 0.87 to 1.75 ns at slow_cold and 0.42 to 1.09 ns at fast_cold (trim bench, same run).

## Core layout

![core layout](doc/core_layout.png)

The drawn core holds gate_quad, bpsk_mod and driver in one layout, 70.4 by 82.1 um (5779 um2), drawn by layout/core.py from the kit's PCells and mirrored about its vertical centre line. The four quad switches lie in one row (SA SC | SD SB) with bp and bn above them and a and b below. The commutator forms a second row (S1 S3 | S4 S2) with mp and mn below it. The coupling capacitors, the driver pair, the rsil terminations and the rppd bias resistors follow underneath, with a vss bus under the drivers, and ptap1 rows and two vss spines around them. bp/bn and mp/mn each swap tracks once, at the centre.

An uncancelled femtofarad from bp or bn into a, b, mp, mn or the driver gates costs about 16 dB of leakage at first (the core bench at tt, 1 fF from bp to a: -55.6 to -39.5 dBc, schematic), so each of those nets must see bp and bn equally on its own. a sees bp and bn only through SA and SC, translated copies of one drawing, and b likewise through SD and SB. The bp/bn tracks and the other switch pair lie more than 8 um (the extractor's coupling halo) from a and b, and mp, mn, gp and gn lie more than 8 um from any bp or bn metal. Every device size is in one table at the top of layout/core.py, which stops with the line to edit when a netlist size differs.

Extracted capacitance to bp and bn (`signoff extract signoff/core.toml core`, 2026-12-23): a 0.877 fF to each, b 0.877 fF to each, mp, mn, gp and gn none (design review, R14).

Each driver's six source strips are strapped 0.29 um wide in metal1 and metal2, with via1 all along, down into a 3 um vss bus under both drivers: metal1 and metal2 from spine to spine, metal1 to metal5 between the drain columns. vss is pinned on the bus under each driver. The five drain strips rise through via1 and via2 to a metal3 plate over the device, which meets a 2 um metal3 column beside it; the column carries the output pin and runs down to the termination's far end. The two terminations' vdd heads are joined across the centre in metal1 and metal2, with the vdd pin on metal1. layout/core.py computes the wiring resistance of each high-current path from its own shapes and the kit's typical sheet and via resistances (SG13G2 typical interconnect technology file: metal1 0.110, metal2 to metal5 0.088 ohm/sq, via1 to via4 9 ohm, a diffusion contact 17 ohm; values at 27 C, which metal exceeds by about a fifth at 85 C): squares of each bar with stacked layers in parallel, a third of the length of a strip that collects its current evenly along it, and via and contact cuts counted. It stops, naming the path, if any exceeds 0.5 ohm. From `make layout` (2026-12-23): sources to the vss pin 0.252 ohm a side, of which the diffusion contacts are 0.117, drain to the output pin 0.296 ohm, rsil to the vdd pin 0.020 ohm, one vss pin to the other 0.178 ohm. The previous drawing returned each side's 2.2 mA through a 0.5 um metal1 bar to a spine, 5.2 and 11.8 ohm (the plan's review document, third round, T1).

The extraction holds capacitance only, so the benches do not see these resistances. With all six in the schematic core (sources, drains and vdd feeds) at their values before the contacts were counted (0.135, 0.179 and 0.020 ohm), the core bench reads amp_mv = 20.478 against 20.582 without them, -0.04 dB, so the paths with their contacts cost about -0.08 dB (scaled, not run); the sources' 0.135 ohm alone gives 20.497, and the previous drawing's 5.2 and 11.8 ohm give 16.802, -1.76 dB (tt, schematic, a scratch copy, `signoff sim signoff/core.toml core --corner tt --samples 0`, 2026-12-23). The straps raise each output's capacitance to vss from 17.3 to 46.7 fF, which the extraction does see: amp_mv = 17.808 against 17.991 for the previous drawing, -0.09 dB (tt, extracted core; `signoff run signoff/core.toml` and `signoff sim` on the previous drawing, 2026-12-23). The signoff run of core.toml on that drawing, before the core bench's real sources and the carrier reading, passed DRC, LVS and both faults with core.leak_dbc -51.68 to -57.38 dBc at the four corners; the CI run's figures are in Results.

`make layout` writes build/layout/core.gds, and `make layout-png` draws doc/core_layout.png from it. `make test` builds the layout before signoff.

## Model

model/tyrgate_model.sv is a real-number model of the whole IP in SystemVerilog, with tyrgate's pins (vdd, vss, ibias, vtune and outp, outn as reals) and the controller's RTL inside it. It runs in Icarus on a fixed time step (1 ps, or 2 ps for the long records). Its equations follow the signal path:

| stage | equation | parameters |
|---|---|---|
| VCO | phase' = 2 pi f, f = F_b / sqrt(1 + X_b t), tank = A sin(phase), A = A_b + B_b t, t = tanh((vtune - vdd/2 - c) / w), b the band code | F_BAND0_HZ to F_BAND3_HZ, TUNE_BAND0 to 3, TANK_BAND0_V to 3, TANK_TUNE0_V to 3, VAR_CENTRE_V, VAR_WIDTH_V |
| pulse_gen | gate rises GATE_DELAY_S after clk's rise when fire is latched, with linear edges; width GATE_WIDTH_S + TRIM_STEP_S (trim - TRIM_REF) from its 10% rise to its 50% fall; pend PEND_FROM_FALL_S after the chain's fall in every cycle, q = pol Q_DELAY_S later | GATE_*, TRIM_*, PEND_FROM_FALL_S, Q_DELAY_S |
| quad | on = A G_on sin(phase + phi_on); a - b = s m + (1 - e) A G_off sin(phase + phi_off), e(t) the switches' envelope, which starts at the gate's 10% point at the earliest | ENV_*, ON_*, OFF_* |
| commutator and turn-off | m = e s on + (1 - e) h; h = (1 - k) s on from the pulse's middle to SAMPLE_DELAY_S after the gate's 50% fall, then h' = -h / tau_r; s = +1 while q is high, and q's move swaps a and b under a held m | SAMPLE_DELAY_S, INJECTION (k), RESTORE_TAU_S (tau_r) |
| driver | d = one pole at f_p of -G (e s on + beta (1 - e) h + s (1 - e) off), beta its gain to the held baseband over its gain to the carrier | DRIVER_GAIN, DRIVER_POLE_HZ, BASEBAND_GAIN (beta) |
| output coupling | out = d + rho y + residue, tau_o y' = d - y; rho = R / 50 ohm, tau_o = 10 pF (R + 50 ohm), R the driver's output resistance a side; residue A G_d sin(phase + phi_d), which does not follow q | OUT_RATIO, OUT_TAU_S, DIRECT_* |
| clock feedthrough | out += a triangle 2 FEED_EDGE_S wide from each clk fall and rise, peak FEED_FALL_V and FEED_RISE_V; outp = out / 2, outn = -out / 2 | FEED_FALL_V, FEED_RISE_V, FEED_EDGE_S |

The defaults are the tt figures. The varactor's gate is biased at vdd/2, so t follows vtune - vdd/2 and the model's carrier moves with vdd through it; nothing else follows vdd. The model prints "warning: ..." when vtune leaves VTUNE_LO_V to VTUNE_HI_V (0.1 V to vdd - 0.1 V), when vdd - vss moves more than 1% from VDD_FIT_V, the corner's vdd at which every parameter was taken, and when ibias leaves 50 uA +-10%.

benches/model.py takes every parameter at the corner from transistor runs that are not the record it is compared with. Sixteen tuning runs, 7 ns each from the operating point, hold vtune at 0.1 V, 0.3 V, vdd/2 and vdd - 0.1 V in each band with the core held off, and read the frequency, tank amplitude and tank common mode over their last 2 ns (a band stepped inside one run left the banks' bias moving and the tank about 10% high 2 ns later); f and A are fitted over all sixteen with c and w shared by the bands, as the varactor is, and the band nearest 7.7 GHz at vdd/2 is chosen as tx's band search chooses it. One core run drives the core and its real neighbours (the buffers, bias, pulse_gen, pol_drv, their wire loads, the supply network and the output loads) from an ideal carrier source at the tank's frequency, amplitude and common mode at vdd/2, hung from vdd as the coil's centre tap is, with six pulses of trim codes 0, 5, 10, 15, 10, 5 and both signs, then two idle slots with fire low and every pin quiet. From it come the trim (per-code mean widths, through tx's trim_choice), the gate's delay, edge and width line, pend and q, the quad's and the driver's complex gains at the pulse centre, and the leakage terms: tau_r from a line through log |a - b| 0.06 to 0.24 ns after each fall, before q can move; SAMPLE_DELAY_S and k from a - b over the same spans as (1 - k) on(fall + delay) exp(-(t - delay) / tau_r); R from an ac run at the operating point, the impedance across outp and outn at 100 kHz, where the 10 pF is open; beta from the output's period means 0.1 to 0.9 ns after each fall, before the leakage window opens, against the model's driver and coupling driven by -G s (a - b) of the same run; the steady residue over 2.0 to 0.75 ns before each next rise, split by the sign q holds; and the clock's feedthrough, the largest carrier the period phasors read around each quiet clock edge of the idle slots, over what they read for a unit triangle at the median tank phase. No term is fitted to the output in the windows that the leakage reads. The model then runs tx's 16-pulse record, measured by benches/measure.py as the transistors are, and the bench runs the transistor record of the same corner and prints the model's and the transistors' leak_dbc, leak_window_dbc and baseband figures and model.agree_db.

In the clean-clone CI run of 7de50db the model against the transistors, at tt, slow_hot, slow_cold and fast_cold (model figures against extracted core): leak_window_dbc -58.60, -56.39, -57.09 and -59.05 against -56.10, -56.57, -55.61 and -58.96 dBc; the baseband at the fall 15.96, 6.04, 9.03 and 18.44 against 15.26, 4.85, 9.21 and 17.47 mV; amp_lo_mv 34.72, 23.93, 25.63 and 36.95 against 35.52, 24.16, 25.33 and 38.34 mV; leak_dbc -104.92, -112.50, -106.94 and -111.15 against -111.09, -114.08, -111.14 and -101.74 dBc, so model.agree_db reads 6.18, 1.58, 4.20 and 9.41 dB. The last pair lies at the simulator's floor (Results), and the row is on signoff/pending. Against the transistors' tuning at tt (a scratch bench running the model bench's tuning runs and fit, `signoff sim`, 2026-12-23) the model's frequency is 0.48 to 0.94% high at vtune 0.2 V and -0.05 to +0.16% off at 1.0 V over the four bands, where the previous model, with no vtune term, was 9.7% off at 0.1 V.

Records too long for the transistors run on the model. `make spectrum` drives it with 160 seeded random words back to back at 120 Mpps and takes the power spectral density into the two 50 ohm loads in 1 MHz over 1 us Hann segments. Its peak in 1 MHz is -59.12, -62.67 and -59.01 dBm/MHz at tt, slow_hot and fast_cold, 17.7 dB or more under the -41.3 dBm/MHz mask, near 7.55 to 7.76 GHz; the 10 dB bandwidth is 1.455, 1.461 and 1.495 GHz (6.92 to 8.38 GHz at tt); the total output power is -31.2, -34.5 and -30.8 dBm (spectrum bench, `make spectrum` on 7b10a1f's design, 2026-12-23, model figures); `make spectrum` has not been run on the present model.

## Controller

rtl/ctrl.sv serialises 16-bit words LSB first through a hold register and a shifter, so one word can wait while another is sent. ready is high while the hold register is empty, and a load while it is full is refused. Every register moves on clk's falling edge, and each bit's pol is issued one cycle ahead of its fire, because pol_drv takes pol at pend, at the end of the slot before the pulse.

tb/ctrl_tb.sv drives the model with 75 seeded random words (seed 20261224), back to back and with idle gaps of up to 24 slots, loads while busy (several carrying words of their own, which must never appear) and three resets in mid-word. Its reference is a queue of the words accepted. In every slot it checks ready, whether a pulse is present, and each pulse's sign from the model's output, demodulated against the tank, against the word's bit. tb/ctrl_reset_tb.sv starts ctrl alone with every register unknown and samples ready, pol and fire at both clock edges and between them, through reset, 200 idle cycles, a word run out, a reset in mid-word and a word after it, counting every x or z. benches/ctrl.py runs both and prints ctrl.errors, ctrl.checked and ctrl.unknowns. The planted slip tests/faults/ctrl_slip.patch takes a load on the edge where the shifter empties the hold register, while ready is still low.

The controller goes through the kit's stock OpenROAD flow on the sg13g2 standard cells (`make flow`, flow/), repaired at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with a 120 MHz clock and a 5% derate both ways. flow/constraint.sdc holds the circuit's needs: pol settled by 0.6 ns after clk's rise and unmoved until 2.5 ns after it (pend comes 0.7 to 2.3 ns after the rise over corners and codes), fire settled 0.2 ns before the rise (pulse_gen's latch closes there), and inputs from the chip's digital 0.2 to 2.0 ns after the rise. benches/flow.py reruns the flow in its own folder, reads the route and antenna violations from its logs, held to its route report and metrics, and times the final database one Liberty corner at a time in OpenSTA on the flow's extracted SPEF.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make sim` | builds the controller for d_cosim and runs the whole transmitter at typical (band search, one trim run, one 16-pulse record), printing its figures |
| `make test` | runs the project's known-answer tests, builds the controller and the core's layout, then `signoff run` whole on each configuration in signoff/ (core.toml, tyrgate.toml), then prints signoff/pending |

.ci/run installs what it needs (make, numpy, pytest), checks that the tools it calls are present and calls `make test`. These targets run outside CI, and their results are recorded where named:

| command | what it does | recorded in |
|---|---|---|
| `make flow` | the controller through the kit's stock OpenROAD flow into build/flow (the flow bench reruns it in CI) | Controller, below |
| `make spectrum` | the model's long record of 160 random words at tt, slow_hot and fast_cold: spectral density, 10 dB bandwidth, peak in 1 MHz against -41.3 dBm/MHz | Model, below |
| `make tuning` | the VCO's frequency against vtune, five points a band, at tt, slow_hot and fast_cold | doc/datasheet.md |
| `make plots` | tx at the four corners, then the two targets above and the layout's picture, then doc/plots.py, which draws the datasheet's PNGs | doc/datasheet.md |
| `make crossings` | each block's shortest bench and the whole transmitter at five crossings of the ranges (benches/crossings.toml) | doc/design_review.rst |
| `make vco-mismatch` | the vco bench under 16 mismatch samples at slow_hot and fast_cold | doc/design_review.rst |

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It judges every figure against the specification's limits in signoff/tyrgate.limits.toml and signoff/core.limits.toml, exact copies of the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending. The project also needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with NumPy, and KLayout's Python module with the kit's PCells under PDK_ROOT for the layout (run by $PYTHON_EXE), Magic and netgen for extraction and LVS, and OpenROAD with Yosys and the kit's stock OpenROAD-flow-scripts under FLOW_HOME for the controller's flow, all present on this machine. `make plots` also installs matplotlib.

## CPU time

| run | CPU (user + system) | wall | machine |
|---|---|---|---|
| the whole .ci/run on a clean clone of 1cc00bf (the trim search on codes 0 and 15), empty HOME (`/usr/bin/time -v`) | 12044 s (200.7 min) | 1739 s (29.0 min), passed | 8 cores |
| the same on 5520c20 (the trim search on codes 0, 5, 10 and 15), empty HOME | 13681 s (228 min) | 1966 s (32.8 min), passed | 8 cores |
| the whole .ci/run on a clean clone of 7de50db, empty HOME (`/usr/bin/time -v`): core.toml (DRC, LVS, extraction, the core bench with its real sources at 4 corners, 2 faults) and tyrgate.toml (tx, vco, model with its tuning runs, trim and bias at 4 corners, tx at 16 mismatch samples, ctrl, flow, 2 faults) | 11122 s (185 min) | 1575 s (26.3 min), passed | 8 cores |
| the whole .ci/run on a clean clone of 7b10a1f, empty HOME (`/usr/bin/time -v`): core.toml (DRC, LVS, extraction, core bench at 4 corners, 2 faults) and tyrgate.toml (tx, vco, model and trim at 4 corners, tx at 16 mismatch samples, ctrl, flow, 2 faults) | 9140 s (152 min) | 1312 s (21.9 min), passed | 8 cores |
| the same on 8794caa, before the model, the controller's benches, the flow and the trim row | 8974 s (150 min) | 1289 s (21.5 min), passed | 8 cores |
| runs at tt inside the clean-clone .ci/run of 7de7bf6 (one ngspice or Icarus thread each, eight at a time), from each run folder's first to last file: model (band search, one core run, the model's record, one transistor record), tx (band search, one trim run, one record), vco, trim, ctrl, flow | one thread each | 358, 375, 200, 83, 53 and 63 s | 8 cores |
| `make crossings`: five benches at five crossings, six at a time (8794caa's design) | 4684 s | 14.5 min | 8 cores |

The CPU budget is not held with margin: three clean-clone runs of nearly the same code took 185, 228 and 200.7 CPU-minutes, against 200, and 26.3 to 32.8 minutes of wall time on 8 cores, against 30 (the same bench's CPU time moves by a fifth with the machine's load); this stands on signoff/pending as ci-budget. On a machine of 2 cores 200 CPU-minutes would take about 100 minutes, within the 120-minute limit. The cost grew in this round because the core bench costs about three times what it did with ideal sources (100 to 110 s a corner), and the model bench's sixteen tuning runs add about a fifth to it. The twenty tx runs (four corners and sixteen samples, about 420 to 470 s each under load) are two thirds of the total.

## Layout of the project

| path | contents |
|---|---|
| ip/ | one subcircuit a block; core.sp is the drawn core's level; ip/wires/ holds the estimated wire loads of the blocks not drawn |
| rtl/ | the controller (ctrl.sv) and its d_cosim wrapper |
| model/ | tyrgate_model.sv, the real-number model of the whole IP |
| tb/ | the controller's self-checking testbench around the model (ctrl_tb.sv), its reset test (ctrl_reset_tb.sv), the model's record and long-record testbenches, and their clock |
| benches/ | vco.py, tx.py, model.py, ctrl.py and flow.py (command benches), bias.sp, pulse_gen.sp, trim.sp and core.sp (plain decks), measure.py, runner.py (deck writer and the tank noise), crossings.toml, and spectrum.toml with spectrum.py and tuning.py (the long records outside CI) |
| flow/ | the controller's OpenROAD flow: config.mk, constraint.sdc, run.sh and its Tcl hooks |
| layout/ | core.py, the core's layout from the kit's PCells; png.py, its picture |
| tests/ | known-answer tests of measure.py, of the model bench's fits, of the spectrum's density and bandwidth and of the flow bench's route counts; their inputs in tests/cases/; planted faults in tests/faults/ |
| signoff/ | the configurations (tyrgate.toml, and core.toml for the drawn core), the specification's limits, and the pending list |
| doc/ | datasheet.md, design_review.rst (the review table), failures.md (design failures), plots.py and the PNGs it draws, core_layout.png |
