# tyrgate datasheet

tyrgate is a BPSK impulse-radio UWB transmitter IP for the 6 to 10 GHz band, built on IHP SG13G2 from the kit's 1.2 V sg13_lv devices. It sends one pulse of about 1 ns for each bit of a 16-bit word at 120 Mpps, and carries the bit in the sign of the pulse's carrier. A free-running LC VCO, covering 7.2 to 8.2 GHz, is gated into pulses by a cross-quad of NMOS switches, in which two held-off dummy switches, fed from the opposite VCO phase, cancel the active pair's feedthrough. Between pulses the carrier stays more than 86 dB under the pulse at every corner and in every mismatch sample (CI run, below). A passive double-balanced commutator sets each pulse's sign, and a back-terminated common-source driver sends it into 50 ohm per side. A SystemVerilog controller takes the words through a load and ready handshake and serialises them, LSB first, into pulse polarities.

The VCO has no frequency loop of its own. The chip sets its band code and tuning voltage, and the pulse width trim code. The gating technique follows Lo, Yui and Kiang, "OOK/BPSK-Modulated Impulse Transmitters Integrated With Leakage-Cancelling Circuit" (IEEE Transactions on Microwave Theory and Techniques, 2013), Sections II and III-B.

## Block diagram

```
 ibias ─► bias ─── vbt ─────┬──── vbb ───────────────┬─── vsw ──────┬─── vbd ───┐
                            ▼                        ▼              ▼           ▼
 vtune, band[1:0] ──────► vco ◄── coil        vco_buf ── bp,bn ─► gate_quad ─ a,b ─► bpsk_mod ─ m+,m- ─► driver ─► outp, outn
                          tp,tn ────────────────► ▲                  ▲ gate, goff      ▲ q,qb        (drawn core)
 clk ─────────────────► pulse_gen ── gate, goff ───────────────────┘                  │
 trim[3:0] ─────────────►  │  ▲ fire   └── pend (every cycle) ─► pol_drv ─────────────┘
 rst_n, load, data[15:0] ─► ctrl (SystemVerilog, clk's falling edge) ── pol ──┘   ▲ rst_n
```

The bias block copies ibias four times over into the VCO tail's reference, with a kick after a fast supply ramp that charges the tail's gate before ibias has come up, and makes the buffer and driver bias from a constant-gm cell, a copy of ibias and a replica of the switches' gate drive. It also sets vsw, the switches' source level of about 0.2 V. The coil is 1 nH with a Q of 12 at 8 GHz, its centre tap fed from vdd through 120 ohm. The pulse generator raises the gate on clk's rise when fire is latched, and its delay chain, trimmed by trim[3:0], sets the width. The polarity driver takes pol at pend, after each gate has fallen, and drives the commutator's q and qb. The quad, commutator and driver form one drawn layout, the core.

## Sources of the figures

Each figure below names its run from this table. "Extracted core" means the quad, commutator and driver from the drawn layout's Magic extraction and every other block from its netlist. "Schematic" means the VCO, its buffers and the bias from their netlists, loaded by the extracted core held off. "Model" means the real-number model, with its parameters fitted at the same corner from short transistor runs of the blocks. The corners are the kit's models at tt (1.2 V, 27 C), slow_hot (slow MOS, 1.08 V, 85 C), slow_cold (slow MOS, 1.08 V, 0 C) and fast_cold (fast MOS, 1.32 V, 0 C).

| run | command | design, date | level |
|---|---|---|---|
| CI run | CI run 8, the clean-clone .ci/run (`make test`, `signoff run` on both configurations), as given in the project's README, Results | commit 08054a9, 2026-12-24 | extracted core, the VCO, its buffers and the bias schematic; the model; the controller's RTL and its OpenROAD flow |
| cancellation | `make cancellation`: the core bench at tt with 0 to 1 fF from bp to a, and the schematic core with and without the dummies | commit 408cec9, 2026-12-23 | extracted core; schematic |
| model floor | `make model-floor`: the model bench at the four corners with the nominal comparison as well | commit 408cec9, 2026-12-23 | model against extracted core |
| layout | `make layout`: layout/core.py's printed wiring resistances | commit 408cec9, 2026-12-23 | drawn layout |
| spectrum | `make spectrum`, the spectrum bench of benches/spectrum.toml at tt, slow_hot and fast_cold | commit 7b10a1f's design, 2026-12-23 | model |
| tuning | `make tuning`, the tuning bench of benches/spectrum.toml at tt, slow_hot and fast_cold | commit 7b10a1f's design, 2026-12-23 | schematic |

## Pins

The digital pins swing from vss to vdd. In simulation the controller reads its inputs at vdd/2.

| pin | direction | type | level or current | function |
|---|---|---|---|---|
| vdd | supply | power | 1.08 to 1.32 V, 1.2 V typical, drawing 8.0 to 9.9 mA at the four corners (9.7 mA at tt), and more at fast MOS, 1.32 V and 85 C | supply of every block |
| vss | supply | ground | 0 V | ground and substrate |
| ibias | input | analog current | 50 uA into the pin | bias reference, into the gates and drains of four nmos diodes to vss |
| vtune | input | analog voltage | 0.1 V to vdd - 0.1 V | VCO tuning within a band, on the varactors' sources and drains, a capacitive load with no dc current beyond junction leakage |
| band1, band0 | input | digital, static | vss or vdd | band code band[1:0], which selects the tank's capacitor banks and the tail current |
| trim3 to trim0 | input | digital, static | vss or vdd | pulse width code trim[3:0], binary |
| clk | input | digital clock | 120 MHz, 50% duty | pulse slot clock, the gate rising on its rise and the controller moving on its fall |
| rst_n | input | digital | active low, asynchronous | resets the controller, the fire latch and the polarity driver |
| load | input | digital | taken at clk's fall | word strobe of the load and ready handshake |
| data15 to data0 | input | digital | taken at clk's fall with load | the word, data0 sent first |
| ready | output | digital | vss or vdd | high while the controller's hold register is empty |
| outp, outn | output | RF, differential | 22.4 to 41.5 mV differential peak into 50 ohm a side | pulse output, each pin a drain with 50 ohm to vdd, to be AC-coupled (10 pF in the benches) |

The vdd current is the CI run's tx.power_mw divided by vdd. It includes the 50 uA that the bench's ibias source draws from the same supply, and leaves out the controller, which runs as logic in the simulation (see Controller interface and timing).

## Ratings and operating conditions

### Absolute ratings

The ratings rest on the kit's lv MOS models, whose safe operating limits are 1.6 V for VGS, VGD, VGB, VDS, VDB and VSB. No run has stressed the IP beyond its operating range, so no rating beyond that range is given.

| rating | value | basis |
|---|---|---|
| voltage across any terminal pair of any MOS device | at most 1.6 V | the kit's lv MOS models |
| largest device voltage seen in operation | 1.441 V at fast_cold, 1.270 V at tt | vco bench, CI run; 1.437 to 1.445 V over 16 mismatch samples at fast_cold (`make vco-mismatch` on the present circuit, 2026-12-24, schematic) |
| off bank plates of the VCO | 0.986 V at fast_cold | vco bench, CI run |
| varactor gates of the VCO | 1.257 V at fast_cold | vco bench, CI run |
| supply | 1.32 V, the top of the operating range | no run above it |
| pin voltages | vss to vdd | no run drove a pin beyond the rails |
| temperature | 0 to 85 C | no run outside it |
| ESD | none in the IP | the chip's pads must protect every pin |

### Operating conditions

| condition | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V | |
| temperature | 0 | 27 | 85 | C | |
| ibias | | 50 | | uA | every run used 50 uA |
| vtune | 0.1 | vdd / 2 | vdd - 0.1 | V | the tx bench holds vdd / 2 |
| clk frequency | | 120 | | MHz | 50% duty, 50 ps edges in the benches |
| output load | | 50 | | ohm | a side, through 10 pF |

## Electrical characteristics

The figures hold over the four corners, with vtune at vdd / 2 and band and trim as the tx bench's searches set them at each corner (the band nearest 7.7 GHz and the trim code nearest a 1.0 ns envelope). The tx figures come from one record of 16 pulses carrying the word 0x538B at 120 Mpps, with an idle slot either side. Min and max are over the four corners, typ is tt, and the corner of each end is given where it is one corner.

### Transmitter

| parameter | figure | min | typ | max | unit | limit | level | run |
|---|---|---|---|---|---|---|---|---|
| carrier in the gated-off interval, against the pulse | tx.leak_dbc | -110.22 (slow_hot) | -109.51 | -100.54 (fast_cold) | dBc | at most -30 | extracted core | CI run |
| the same, worst of 16 mismatch samples at tt | tx.leak_dbc | | -86.48 | | dBc | at most -25, stretch -40 | extracted core | CI run |
| the measure's floor for the record's baseband | tx.leak_floor_dbc | -114.24 (tt) | -114.24 | -109.10 (fast_cold) | dBc | | extracted core | CI run |
| the interval read by the plain one-period phasor | tx.leak_window_dbc | -58.95 (fast_cold) | -56.23 | -54.59 (slow_hot) | dBc | at most -30, the project's row | extracted core | CI run |
| baseband step after the gate's fall, largest period mean within 1 ns | tx.baseband_fall_mv | 8.07 (slow_hot) | 16.49 | 20.55 (fast_cold) | mV | | extracted core | CI run |
| the same after the gate's rise | tx.baseband_rise_mv | 3.21 (slow_hot) | 7.42 | 7.42 (tt) | mV | | extracted core | CI run |
| pulse amplitude, differential peak into 50 ohm a side | tx.amp_lo_mv, tx.amp_hi_mv | 22.41 (slow_hot) | 35.70 to 36.19 | 41.52 (fast_cold) | mV | 15 to 60 | extracted core | CI run |
| envelope width at half amplitude | tx.width_lo_ns, tx.width_hi_ns | 0.953 (slow_hot) | 1.005 to 1.027 | 1.027 (tt) | ns | 0.8 to 1.2 | extracted core | CI run |
| carrier phase of the 1-pulses less that of the 0-pulses | tx.phase_deg | 179.99 | 179.99 | 179.99 | deg | 170 to 190 | extracted core | CI run |
| amplitude of the 1-pulses against the 0-pulses | tx.imbal_db | 0.009 (slow_hot) | 0.016 | 0.016 (tt) | dB | at most 1, stretch | extracted core | CI run |
| pulses present and carrying their own bit | tx.bits_ok | 16 | 16 | 16 | of 16 | 16 | extracted core | CI run |
| power of the IP's analog blocks over the record | tx.power_mw | 8.69 (slow_cold) | 11.67 | 13.04 (fast_cold) | mW | at most 14 at tt | extracted core | CI run |
| the same with the controller, its power the flow's estimate at the fast corner and default activity | tx.power_mw + flow.power_uw | | 12.46 | | mW | | extracted core and OpenROAD flow | CI run |
| carrier in the chosen band | tx.f_band_ghz | 7.538 (slow_cold) | 7.666 | 7.772 (fast_cold) | GHz | | extracted core | CI run |
| carrier of the drawn core alone, fed from the bias, buffer and driving stages | core.leak_dbc | -117.52 (fast_cold) | -114.48 | -109.72 (slow_hot) | dBc | at most -30 | extracted core | CI run |
| the same, the plain reading | core.leak_window_dbc | -59.27 (fast_cold) | -56.80 | -54.74 (slow_hot) | dBc | at most -30, the project's row | extracted core | CI run |

In the 16 mismatch samples at tt amp_lo_mv runs from 31.55 to 40.82 mV (-1.1 to +1.2 dB about the nominal 35.70), the widths from 0.954 to 1.037 ns, leak_window_dbc from -56.61 to -55.94 dBc, with trim codes 8 and 9 and bits_ok 16 in each (CI run). amp_lo_mv keeps 3.5 dB over 15 mV at slow_hot and amp_hi_mv 3.2 dB under 60 mV at fast_cold at the band the bench picks; over the band's ends and the five crossings of the specification's ranges the amplitude stayed at least 2.1 dB inside 15 to 60 mV on the designs named there (Design review, R12).

### Leakage

The leakage is the carrier that the output still carries in the gated-off interval, from 1.0 ns after the gate falls until the next gate rises, against the pulse's peak. Each tank period's output phasor is taken after the output's running mean over one period, centred on each point, has been removed, so a baseband step or decay under the carrier reads as no carrier. The window starts at the tank's first rising zero crossing at least 1.0 ns after the gate's 50% fall and ends half a period before the next gate's 10% point, as its running mean looks that far.

At nominal the carrier left is below what the simulation resolves. tx.leak_dbc lies within 1 dB of the measure's own floor for the record's baseband at slow_hot and slow_cold, 4.7 dB over it at tt and 8.6 dB over it at fast_cold (CI run), and at tt it moved 3.2 dB when reltol was divided by 10 (Design review, R9 at the carrier measure's level), at about 0.1 uV of carrier on a 36 mV pulse. The figures are therefore upper bounds. Under mismatch the quad's cancellation becomes visible: the 16 fixed-seed samples at tt read -100.00 to -86.48 dBc (CI run).

The cancellation's budget is shown by adding an uncancelled coupling from bp into a outside the core, on the core bench at tt (cancellation run). Above the floor the carrier rises 19.9 dB a decade of coupling: 1 fF reads -40.6 dBc, 10.6 dB under the row, which is reached at 3.4 fF. Without the dummies SC and SD the schematic core reads -70.9 dBc, against -118.9 dBc with them, so the dummies buy about 48 dB for 0.39 dB of pulse amplitude; one switch left uncancelled stands where 0.03 fF of skew puts the extracted core. The drawn core's extracted coupling from bp and bn is 0.877 fF into a and into b each, matched on each net, and none into mp, mn or the driver's gates (Design review, R14), so the layout's residue is at most the equivalent of 0.2 aF.

| core bench at tt | skew bp to a (fF) | core.leak_dbc | core.leak_floor_dbc | core.amp_mv |
|---|---|---|---|---|
| extracted core | 0 | -114.48 | -114.20 | 31.30 |
| extracted core | 0.01 | -80.50 | -114.21 | 31.30 |
| extracted core | 0.03 | -71.01 | -114.24 | 31.30 |
| extracted core | 0.1 | -60.56 | -114.33 | 31.29 |
| extracted core | 0.3 | -51.04 | -114.60 | 31.29 |
| extracted core | 1 | -40.65 | -111.30 | 31.28 |
| schematic core, with SC and SD | 0 | -118.88 | -118.62 | 37.19 |
| schematic core, without SC and SD | 0 | -70.92 | -119.28 | 38.92 |

![cancellation](cancellation.png)

The output also carries a baseband transient at each gate edge, content below 1 GHz: after the fall the largest period mean within 1 ns is 8.1 to 20.5 mV over the corners (0.36 to 0.49 of the pulse peak), after the rise 3.2 to 7.4 mV (0.14 to 0.23; CI run). The model takes the step at the fall as the sample of the carrier that a and b hold when the switches open, restored through their resistors and passed by the driver. The transient recovers through the load's AC coupling. The bench loads each output with 10 pF in series with 50 ohm to ground, so the recovery's time constant is near 1 ns. The plain one-period phasor, which reads the slope of that recovery as carrier, gives -58.9 to -54.6 dBc (leak_window_dbc); with 100 pF of coupling the same reading on the core bench falls from -56.5 to -82.8 dBc while the carrier reading moves 0.22 dB (Design review, T4). A load with a different coupling therefore sees the same carrier and a different baseband recovery.

### VCO

| parameter | figure | min | typ | max | unit | limit | level | run |
|---|---|---|---|---|---|---|---|---|
| lowest frequency over bands and vtune | vco.f_lo_ghz | 6.698 (slow_hot) | 6.738 | 6.804 (fast_cold) | GHz | at most 7.2 | schematic | CI run |
| highest frequency over bands and vtune | vco.f_hi_ghz | 8.467 (slow_cold) | 8.527 | 8.559 (fast_cold) | GHz | at least 8.2 | schematic | CI run |
| least overlap of adjacent bands | vco.overlap_mhz | 189.7 (slow_cold) | 384.4 | 474.4 (fast_cold) | MHz | at least 0 | schematic | CI run |
| start-up from the supply ramp to 90% of the settled swing, ibias rising beside the supply | vco.startup_ns | 3.19 (fast_cold) | 4.54 | 7.06 (slow_hot) | ns | at most 10 | schematic | CI run |
| tank swing, differential, over bands and vtune | | | 266 to 434 | | mV | | schematic | CI run |
| switch level vsw | vco.vsw_v | 0.160 (slow_cold) | 0.195 | 0.229 (fast_cold) | V | | schematic | CI run |

The frequencies, swings and power come from runs that start at the operating point, with the varactor bias settled; start-up and the device voltages from runs that start with a 1 ns supply ramp from zero, with ibias rising from 0 to 50 uA over the same 1 ns. At the crossings that push the band's ends furthest the ends lie 1.4% inside 7.2 GHz (slow MOS with fast passives, 1.08 V, 0 C) and 1.3% inside 8.2 GHz (fast MOS with slow passives, 1.08 V, 0 C) (Design review, F1).

### Spectrum (model figures)

The spectrum run drives the model with 160 seeded random words back to back at 120 Mpps and takes the power spectral density of the power into both 50 ohm loads in 1 MHz, over 1 us Hann segments. The mask line is -41.3 dBm/MHz. These are model figures, not transistor figures. They were made on 7b10a1f's model, before its tuning fit and new leakage terms, and have not been run again.

| parameter | tt | slow_hot | fast_cold | unit |
|---|---|---|---|---|
| peak density in 1 MHz (psd_peak_dbm_mhz) | -59.12 | -62.67 | -59.01 | dBm/MHz |
| margin under -41.3 dBm/MHz (psd_margin_db) | 17.82 | 21.37 | 17.71 | dB |
| frequency of the peak (peak_ghz) | 7.680 | 7.546 | 7.760 | GHz |
| 10 dB bandwidth (bw_10db_ghz) | 1.455 | 1.461 | 1.495 | GHz |
| 10 dB band, low and high end | 6.923 to 8.378 | 6.805 to 8.266 | 7.009 to 8.504 | GHz |
| total output power (power_dbm) | -31.22 | -34.54 | -30.81 | dBm |

### Model

The real-number model (model/tyrgate_model.sv) has tyrgate's pins (vdd, vss, ibias, vtune and outp, outn as reals) and the controller's RTL inside it, and runs in Icarus on a fixed time step (2 ps for the records, 4 ps in the controller's testbench). Its equations follow the signal path:

| stage | equation | parameters |
|---|---|---|
| VCO | phase' = 2 pi f, f = F_b / sqrt(1 + X_b t), tank = A sin(phase), A = A_b + B_b t, t = tanh((vtune - vdd/2 - c) / w), b the band code | F_BAND0_HZ to F_BAND3_HZ, TUNE_BAND0 to 3, TANK_BAND0_V to 3, TANK_TUNE0_V to 3, VAR_CENTRE_V, VAR_WIDTH_V |
| pulse_gen | gate rises GATE_DELAY_S after clk's rise when fire is latched, with linear edges; width GATE_WIDTH_S + TRIM_STEP_S (trim - TRIM_REF) from its 10% rise to its 50% fall; pend PEND_FROM_FALL_S after the chain's fall in every cycle, q = pol Q_DELAY_S later | GATE_*, TRIM_*, PEND_FROM_FALL_S, Q_DELAY_S |
| quad | on = A G_on sin(phase + phi_on); a - b = s m + (1 - e) A G_off sin(phase + phi_off), e(t) the switches' envelope, which starts at the gate's 10% point at the earliest | ENV_*, ON_*, OFF_* |
| commutator and turn-off | m = e s on + (1 - e) h; h = (1 - k) s on from the pulse's middle to SAMPLE_DELAY_S after the gate's 50% fall, then h' = -h / tau_r; s = +1 while q is high, and q's move swaps a and b under a held m | SAMPLE_DELAY_S, INJECTION (k), RESTORE_TAU_S (tau_r) |
| driver | d = one pole at f_p of -G (e s on + beta (1 - e) h + s (1 - e) off), beta its gain to the held baseband over its gain to the carrier | DRIVER_GAIN, DRIVER_POLE_HZ, BASEBAND_GAIN (beta) |
| output coupling | out = d + rho y + residue, tau_o y' = d - y; rho = R / 50 ohm, tau_o = 10 pF (R + 50 ohm), R the driver's output resistance a side; residue A G_d sin(phase + phi_d), which does not follow q | OUT_RATIO, OUT_TAU_S, DIRECT_* |
| clock feedthrough | out += a triangle 2 FEED_EDGE_S wide from each clk fall and rise, peak FEED_FALL_V and FEED_RISE_V; outp = out / 2, outn = -out / 2 | FEED_FALL_V, FEED_RISE_V, FEED_EDGE_S |

benches/model.py takes every parameter at the corner from transistor runs that are not the record it is compared with. Sixteen tuning runs, 7 ns each from the operating point, hold vtune at 0.1 V, 0.3 V, vdd/2 and vdd - 0.1 V in each band with the core held off, and give f and A, fitted over all sixteen with c and w shared by the bands; the band nearest 7.7 GHz at vdd/2 is chosen as tx's band search chooses it. One core run drives the core and its real neighbours (the buffers, bias, pulse_gen, pol_drv, their wire loads, the supply network and the output loads) from an ideal carrier source at the tank's frequency, amplitude and common mode, with six pulses of trim codes 0, 5, 10, 15, 10, 5 and both signs, then two idle slots. From it come the trim, the gate's timing and width line, pend and q, the quad's and the driver's gains at the pulse centre, the restore's time constant and the share held at turn-off (from a - b after each fall), the output coupling (from the driver's output resistance in an ac run), the driver's gain to the held baseband, the steady residue 2.0 to 0.75 ns before each next rise, split by the sign q holds, and the clock's feedthrough around the idle slots' clock edges, read over the steady carrier there. No term is fitted to the output in the windows that the leakage reads.

The balanced quad's carrier lies under the simulator's floor, so the agreement row reads the leakage with 0.03 fF from bp to a, added by the bench outside the IP in the core run the model takes its terms from and in the transistor record it is compared with. The skew's carrier then reaches the model only through the core run's steady residue, and the model's record reads it within 0.39 dB of the transistors' at every corner (CI run). The nominal comparison, with no skew, compares two readings at the floor and is printed under no row by `make model-floor` (model floor run), as its second core run and second record a corner do not fit CI's budget.

| figure | tt | slow_hot | slow_cold | fast_cold | unit | limit |
|---|---|---|---|---|---|---|
| model.leak_dbc, with the skew | -70.67 | -69.43 | -69.55 | -71.21 | dBc | |
| the transistors' leak_dbc in the same bench, with the skew | -70.90 | -69.48 | -69.81 | -71.60 | dBc | |
| model.agree_db | 0.23 | 0.04 | 0.26 | 0.39 | dB | at most 3 |
| the model's leak_floor_dbc and the transistors', with the skew | -116.16, -114.29 | -112.24, -111.85 | -113.06, -109.58 | -117.50, -106.56 | dBc | |
| model.nominal_leak_dbc, no skew (model floor run) | -104.69 | -112.41 | -106.88 | -111.22 | dBc | |
| the transistors' nominal leak_dbc (model floor run) | -109.32 | -113.48 | -108.99 | -99.32 | dBc | |
| model.agree_floor_db (model floor run) | 4.63 | 1.07 | 2.11 | 11.90 | dB | under no row |
| model.leak_window_dbc | -57.04 | -56.74 | -56.42 | -57.56 | dBc | |
| transistors' tx.leak_window_dbc in the same bench | -55.27 | -53.95 | -54.23 | -57.90 | dBc | |
| model.baseband_fall_mv | 16.19 | 7.44 | 7.74 | 19.17 | mV | |
| transistors' baseband_fall_mv in the same bench | 16.50 | 9.04 | 9.16 | 20.54 | mV | |
| model.baseband_rise_mv | 7.03 | 6.72 | 5.29 | 8.45 | mV | |
| transistors' baseband_rise_mv in the same bench | 7.42 | 3.21 | 5.57 | 6.78 | mV | |
| model.amp_lo_mv | 34.76 | 22.17 | 23.68 | 39.30 | mV | |
| restore at a and b, restore_tau_ns | 0.109 | 0.125 | 0.121 | 0.097 | ns | |
| output coupling, out_tau_ns | 0.99 | 1.14 | 1.01 | 0.89 | ns | |

The model's baseband step at the fall lies within 0.6 dB of the transistors' at tt and fast_cold and 1.5 to 1.7 dB under it at the slow corners (CI run), and the model has no term of its own for the step at the rise (Design review, U2). Against the transistors' tuning at tt the model's frequency is 0.48 to 0.94% high at vtune 0.2 V and within -0.05 to +0.16% at 1.0 V over the four bands (a scratch bench of the model bench's tuning runs and fit, 2026-12-23, schematic VCO). The model warns when vtune leaves 0.1 V to vdd - 0.1 V or vdd moves more than 1% from the vdd it was fitted at.

### Not measured

These have no figure yet, and none is given.

| item | state |
|---|---|
| the output spectrum on transistors | not measured, the spectrum above being the model's |
| the controller's power at its operating activity | not measured, the flow's figure below being at its default activity; the total in the Transmitter table uses that figure |
| the earliest first word after power-up, and the time the whole IP takes to settle after the supply ramp | not measured (see Reset and start-up; Design review, F4) |
| phase noise and frequency drift of the free-running VCO | not measured |
| supply rejection, and behaviour with ibias away from 50 uA | not measured |
| output return loss | not measured |
| area of the whole IP | not measured, as only the core (70.4 by 82.1 um, 5779 um2) is drawn and the controller placed (3529 um2 of cells) |

## Band and trim codes

band[1:0] switches two capacitor banks across the tank, band0 about 39 fF and band1 twice that, and switches the tail current with them, since the lower bands carry more capacitance and loss. Band 00 is the highest range. Within a band the frequency rises with vtune, steeply up to about 0.6 V and nearly flat over the top half of vtune's reach. The tx bench chose band 10 at every corner.

| band[1:0] | tail current | tt, vtune 0.1 V | tt, vtune 0.6 V | tt, vtune 1.1 V | slow_hot, 0.1 to 0.98 V | fast_cold, 0.1 to 1.22 V |
|---|---|---|---|---|---|---|
| 00 | 0.74 mA | 7.583 GHz | 8.506 GHz | 8.527 GHz | 7.677 to 8.499 GHz | 7.546 to 8.556 GHz |
| 01 | 0.96 mA | 7.275 GHz | 8.067 GHz | 8.085 GHz | 7.317 to 8.006 GHz | 7.278 to 8.164 GHz |
| 10 | 1.15 mA | 6.982 GHz | 7.675 GHz | 7.691 GHz | 6.981 to 7.578 GHz | 7.018 to 7.803 GHz |
| 11 | 1.38 mA | 6.738 GHz | 7.352 GHz | 7.366 GHz | 6.706 to 7.230 GHz | 6.799 to 7.500 GHz |

The frequencies come from the tuning run (schematic), five vtune points a band from 0.1 V to vdd - 0.1 V, each from a run that starts at the operating point, so the varactor bias is settled. The tail currents are the design values of the VCO's netlist. The band ends agree with the vco bench's f_lo and f_hi in the CI run to within 0.12%.

trim[3:0] switches four binary-weighted capacitors onto the pulse generator's delay chain, and each code lengthens the gate by 45 to 60 ps over the corners. Stepped through codes 0 to 15 one a pulse (trim bench, CI run), the gate width rises 52.3 ps a code at tt, 60.4 ps at slow_hot, 59.0 ps at slow_cold and 44.6 ps at fast_cold, from 0.578, 0.837, 0.866 and 0.425 ns at code 0, and no code lies further from the line through codes 0 and 15 than 0.18, 0.19, 0.26 and 0.11 of a code (trim.trim_inl_lsb, at most 0.5 by the project's row). The tx bench's trim search reads codes 0 and 15 on two pulses each and picks the code nearest a 1.0 ns envelope on the line between them. The code is chosen at the supply and temperature of use. A code chosen at 1.32 V and held while the supply falls to 1.08 V gives pulses longer than 1.2 ns at slow MOS and 0 C.

| corner | trim code chosen | shortest and longest envelope (ns) |
|---|---|---|
| tt | 9 | 1.005, 1.027 |
| slow_hot | 3 | 0.953, 0.979 |
| slow_cold | 3 | 0.971, 1.007 |
| fast_cold | 13 | 0.959, 1.004 |

The codes and widths are from the CI run, none clamped (trim_clamped 0); at slow_hot the line through codes 0 and 15 puts 1.0 ns between codes 3 and 4, and a search that read codes 0, 5, 10 and 15 chose 4 there (1.038 and 1.041 ns, the clean-clone CI run of 7de50db). At the five crossings of the specification's ranges tx chose codes 7, 8, 11, 7 and 7 (Design review, T7).

## Controller interface and timing

### Handshake and word order

The controller holds two registers, a hold register and a shifter, so one word can wait while the previous one is sent. ready is high while the hold register is empty. The chip places a word on data[15:0] and raises load, and the controller takes the word at the first falling edge of clk that finds load high and ready high. ready then falls. The word passes from the hold register to the shifter at the falling edge that finds the shifter empty, and ready rises again at that edge. load must be high at one falling edge for each word, since a load still high when ready returns is taken as the next word.

The word goes out LSB first, data0 in the first pulse. A 1 is sent with q high, and its carrier is opposite in sign to a 0's. Words loaded while the previous word is being sent follow it with no idle slot. Bit 0's pulse begins at the third rising edge of clk after the falling edge that took the word, when the shifter was empty.

### Timing

Every register of the controller moves on clk's falling edge, away from pend, where the polarity driver takes pol 1.2 to 1.5 ns after clk's rise. For each bit the controller sets pol one cycle ahead of fire. The polarity driver takes pol at pend in the slot before the pulse, so q holds the bit through its pulse. The pulse generator's fire latch is open while its buffered clock is low and closes six inverter delays after clk's rise, and a latched fire raises the gate at that rise.

| event | timing | source |
|---|---|---|
| load, data and rst_n's release, from the chip | launched 0.2 to 2.0 ns after clk's rise, taken at the next fall | the flow's constraints |
| ready, to the chip's rising-edge registers | settled 2.0 ns before clk's rise, held 0.2 ns past it | the flow's constraints |
| fire, to the fire latch | settled 0.2 ns before clk's rise, held 0.5 ns past it | the flow's constraints |
| pol, to the polarity driver | settled 0.6 ns after clk's rise, held until 2.5 ns after it | the flow's constraints |
| clk's rise to the gate's 10% point | 0.174 (fast_cold), 0.250 (tt), 0.389 ns (slow_hot, slow_cold) | tx records at the four corners, on the design before the VCO's resizing, which leaves pulse_gen as it was |
| clk's rise to pend | 1.20 to 1.21 (fast_cold), 1.27 to 1.28 (tt), 1.40 to 1.46 ns (slow) | the same records |
| pol's last change to pend, at the chosen code | 5.27 to 5.53 ns | tx.pol_setup_ns, CI run |
| the same at trim codes 0 and 15 | at least 4.69 ns (fast_cold, code 0) | tx.pol_setup_code0_ns and code15_ns, CI run |
| pend to pol's next change | 2.78 (slow_cold) to 3.05 ns (fast_cold) | tx.pol_hold_ns, CI run |

clk's rise is taken at the bench's clock source, which drives clk through 50 ohm, at its 50% point. The two delays from the records are read off the record's gate and pend against that source's edges.

### Reset and start-up

rst_n low clears the controller at once, with the hold register empty, ready high, and pol and fire low. It also holds the fire latch's output low and sets the polarity driver's q low, so no pulse is sent during reset. rst_n is released like a data input, 0.2 to 2.0 ns after clk's rise.

After a 1 ns supply ramp from zero, with ibias rising beside it, the tank reaches 90% of its settled swing in 3.19 to 7.06 ns (vco bench, CI run, schematic). The bias block answers the size of vdd's rise, not the level of its reference, so a supply that dips and returns restarts the tank more slowly: after a 20 ns dip to 0.5 to 0.8 V at slow_hot (band 00, vtune 0.1 V, ibias falling and returning with vdd) the tank dies and takes 10.7 to 12.0 ns to restart (the reviewer's dip runs, 2026-12-24, schematic; Design review, W2). The buffer's and driver's bias come within 1% of their settled levels later, 8.4 to 14.0 ns and 22.4 to 35.2 ns after the ramp over the four corners, and vsw 67.2 to 127.4 ns after it (bias bench, CI run, schematic), and the varactor bias and the VCO group's current later still: 60 ns after the ramp the frequency at slow MOS with fast passives still read 1.8% under its settled value (Design review, F4). The tx bench starts from the operating point, releases rst_n at 4 ns and has its word taken at clk's first fall, 5.2 ns, while the tank is still starting; the first pulse comes at 26 ns. It does not show how soon after a supply ramp the first word may be loaded. That time is not measured.

### Verification

A self-checking testbench drives the controller inside the real-number model with 75 seeded random words, back to back and with idle gaps, loads while busy and three resets in mid-word, and checks every slot's ready, pulse and sign, the sign demodulated from the model's output. It compared 1116 pulses with no error (ctrl.errors 0, ctrl.checked 1116, CI run). The reset test, on the controller alone from unknown registers, found no unknown or floating output through reset, idle, a word run out and a reset in mid-word (ctrl.unknowns 0, CI run).

Four planted faults, each a patch in tests/faults/ that signoff applies to a copy, are caught in the CI run: the dummies' gates drawn on gate instead of goff, by LVS; the commutator's a input taken from bp, by leakage_core at -4.26 to -3.46 dBc; a load taken while ready is low, by ctrl_bench with 22 errors; bit 3's trim capacitor drawn at bit 2's size, by trim_linearity at 1.28 to 1.91 LSB. The measurement code (benches/measure.py and core.sp's nutmeg lines) has known-answer tests with unequal values in both orders wherever it picks a worst, and 19 planted faults of its own in tests/faults/measure/, every one caught by a test (`make mutations`; Design review, U3).

### Implementation

The controller goes through the kit's stock OpenROAD flow on the sg13g2 standard cells, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, a 120 MHz clock and 5% derating both ways (flow bench, CI run).

| figure | value |
|---|---|
| routing and antenna violations after detailed route | 0 |
| setup slack, slow corner | 0.96 ns |
| hold slack, slow corner | 0.28 ns |
| setup slack, fast corner | 1.66 ns |
| hold slack, fast corner | 0.12 ns |
| standard cells | 220 |
| cell area | 3529 um2 |
| power, report_power at the flow's default activity, fast corner | 793 uW |

The power figure assumes the flow's default switching activity, not the controller's own, at the fast corner. In the transistor benches the controller runs as logic through d_cosim and draws no supply current, so tx.power_mw does not hold it; with this estimate the whole IP takes 12.46 mW at tt (Transmitter, above).

## Core layout

The drawn core holds gate_quad, bpsk_mod and driver in one layout, 70.4 by 82.1 um (5779 um2), drawn by layout/core.py from the kit's PCells and mirrored about its vertical centre line. The four quad switches lie in one row (SA SC | SD SB) with bp and bn above them and a and b below; the commutator forms a second row (S1 S3 | S4 S2) with mp and mn below it; the coupling capacitors, the driver pair, the rsil terminations and the rppd bias resistors follow underneath, with a vss bus under the drivers. a sees bp and bn only through SA and SC, translated copies of one drawing, and b likewise through SD and SB; the bp and bn tracks lie more than 8 um, the extractor's coupling halo, from a, b, mp, mn and the driver's gates. Each device size is in one table at the top of layout/core.py, which stops with the line to edit when a netlist size differs.

The extraction holds capacitance only, so layout/core.py computes the wiring resistance of each segment of the driver's 2.2 mA path from its own shapes, at the kit's typical values (its typical interconnect technology file) and at its high-end values (the Max column of the SG13G2 Process Specification, sections 2.13 and 2.14), both at 27 C, and stops if any exceeds 0.5 ohm at either (layout run). Metal is about a fifth more resistive at 85 C.

| segment, each side | typical (ohm) | high end (ohm) |
|---|---|---|
| vdd pin to the termination's head | 0.020 | 0.024 |
| the termination's far head to the drain's metal3 column (308 via1 and 308 via2 cuts) | 0.210 | 0.343 |
| drain column to the output pin | 0.222 | 0.260 |
| drain to the output pin | 0.265 | 0.476 |
| sources to the vss pin | 0.252 | 0.313 |
| one vss pin to the other | 0.178 | 0.210 |

The benches do not see these resistances. Six of them at their earlier values in the schematic core cost 0.04 dB of amp_mv at tt (Design review, T1); the straps and via fields add about 53 fF from each output to vss, which the extraction does see.

## Curves

![pulses](pulses.png)

One pulse of each sign, pulses 2 (bit 1) and 3 (bit 0) of the tt record, each timed from the tank's first rising zero crossing after its gate's rise, with the gate (the clean-clone CI run of 7de50db, before this round's changes to the record's lead, extracted core; not drawn again). The baseband step after each fall is visible after each pulse.

![leakage](leakage.png)

tx.leak_dbc, the measure's floor tx.leak_floor_dbc and the plain reading tx.leak_window_dbc at the four corners against the -30 dBc limit (the clean-clone CI run of 7de50db, extracted core; drawn by doc/plots.py from that run's tx folders and not drawn again; the present figures are in the Transmitter table).

![spectrum](spectrum.png)

The output's power spectral density at tt, slow_hot and fast_cold against the -41.3 dBm/MHz mask line over 3.1 to 10.6 GHz (spectrum run, model figures).

![tuning](tuning.png)

The VCO's frequency against vtune for each band code at tt, slow_hot and fast_cold, with the varactor bias settled, with the 7.2 and 8.2 GHz lines (tuning run, schematic).

![core layout](core_layout.png)

The drawn core, gate_quad, bpsk_mod and driver in one layout of 70.4 by 82.1 um, with the vss bus under the two driver halves (`make layout-png`, drawn layout).

doc/cancellation.png, in Leakage above, is drawn by `make cancellation`. `make plots` draws these figures from the tx runs that `make test` leaves and from the runs of `make spectrum`, `make tuning` and `make layout-png`, which it makes first.
