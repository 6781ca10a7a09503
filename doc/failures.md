# Design failures

Each entry gives what failed, its cause and the fix. Entries marked open are still on signoff/pending or in the review table (doc/design_review.rst).

## VCO

**Bands did not overlap.** The first cut left holes of up to 116 MHz between adjacent bands at tt (vco bench). The varactor, biased with its gate on vtune and its source and drain on vss, moved the differential tank capacitance by only 44 fF over vtune's reach, while one bank step was 55 fF. The varactor was re-biased (below) and resized, and the bank step cut to about 40 fF. The bench now reads 260 MHz of overlap at tt.

**Varactor oxide over the model limit.** With the gate on vtune and the channel on vss, the gate reached 1.93 V against the bulk at tt, beyond the 1.6 V VGS and VGB limits of the lv models. The varactor's source and drain now sit on vtune and its gate is AC-coupled from the tank and biased at vdd/2 from an rppd divider, so vgs spans -0.5 V to +0.5 V before the swing. The gate now peaks at 1.45 V at tt and 1.57 V at fast_cold.

**Bank plates held at vdd.** An off bank plate held at vdd through rppd rose to 1.55 V with the coupled swing. Each plate is now held at vdd/2 by an rppd divider from the inverted band bit. The plates peak at 1.13 V at tt, and the divider carries no current when the bank is on.

**Tuning too strong after the re-bias.** The re-biased varactor swung the tank by 110 fF and band 00 reached 10.1 GHz. Its width was halved and the fixed capacitor enlarged, which gives 6.81 to 8.68 GHz at tt.

**Tank drain over the drain-bulk limit at fast_cold, and slow start-up at slow_hot.** With the centre tap at vdd, a tank node peaks at vdd plus its swing. The tail current was cut from about 1.8 mA to 1.2 mA, but band 00 at vtune's top still peaked at 1.73 V at fast_cold, against 1.6 V; and at that same 1.2 mA band 11 at vtune's low end started in 13.2 ns at slow_hot, against 10 ns, settling at only 225 mV differential. One current cannot serve both: the low bands carry more capacitance for the same coil, so their parallel loss is higher. Three attempts, each one vco run at slow_hot and one at fast_cold (`signoff sim` with a copy of the configuration, 2026-12-22, schematic):

| tail per band 00 / 01 / 10 / 11 (mA) | startup_ns, slow_hot | largest pair voltage, fast_cold |
|---|---|---|
| 1.2 for all (before) | 13.2 | 1.73 V |
| 0.8 / 1.0 / 1.2 / 1.4 | 11.7 | 1.589 V |
| 0.7 / 0.95 / 1.2 / 1.45 | 12.2 | 1.591 V |
| 0.8 / 1.05 / 1.3 / 1.55 | 8.2 | 1.612 V |
| 0.8 / 1.05 / 1.25 / 1.5 (kept) | 9.1 | 1.603 V |
| 0.8 / 1.05 / 1.3 / 1.55 with a 0.35 um varactor | 8.1 | 1.609 V |

The tail is now switched with the band bits (ip/vco.sp). With the band-switched tail the largest swing at fast_cold moved to band 11 at vtune's top, and there the start-up need at slow_hot and the drain-bulk limit at fast_cold leave almost no window for one current. After the later vsw and vbb changes (below) the vco bench reads startup_ns = 9.45 ns at slow_hot and a largest pair voltage of 1.5965 V at fast_cold (vco at all four corners, `signoff sim`, 2026-12-22, schematic): both met, with 0.55 ns and 3.5 mV to spare. Those margins are thin; an amplitude that does not follow the corner, from a lower centre-tap level or an amplitude loop, would widen them.

**The tail's reference mismatch was larger than the start-up and drain-voltage margins (R13).** One 2u/0.26u diode set all 30 tail units, about 5% of tail current per sigma, while start-up at slow_hot and the largest pair voltage at fast_cold moved about 0.25 ns and 2.7 mV per 1% of tail current. The design review's eight mismatch samples gave 7.3 to 11.0 ns and 1.573 to 1.607 V, three of eight over each limit. With the tank noise as a seeded PWL the nominal run read 9.85 ns at slow_hot (band 00, vtune low) and 1.596 V at fast_cold (vco at both corners, `signoff sim`, 2026-12-22, schematic). Cause: the 80u pair's gm was only 1.35 times the tank loss at slow_hot in band 00 (small-signal, from an AC run of that setting), so start-up hung on the tail current, and with the centre tap at vdd a drain peaked at vdd plus a swing that follows the same current. Fix, in three parts: the tail's reference is four separate 1u/1u units at 12.5 uA and the tail is built of the same unit (59, 18 and 33 of them), about 1.1% of tail current per sigma (a 40-sample DC Monte Carlo of the mirror at tt); the pair is 160u, which lifts gm to 1.56 times the loss, and xcfix gives back the capacitance it adds; the centre tap is fed from vdd through 120 ohm of rppd, decoupled by 4 pF, so the tank's level falls by I x 120 ohm as its swing grows. The band currents were cut by 8% (0.74 to 1.38 mA) to keep the swing at tt where it was. The vco bench now reads 3.83 ns at slow_hot and 1.432 V at fast_cold (2026-12-23). With every tail unit 5% wider and then 5% narrower, start-up at slow_hot read 3.57 and 4.21 ns and the largest pair voltage at fast_cold 1.441 and 1.423 V (vco at both corners, scratch copies, 2026-12-23), about 0.065 ns and 1.8 mV per 1% of tail current. Under 16 mismatch samples (`make vco-mismatch`, 2026-12-23) start-up at slow_hot ran 3.70 to 3.95 ns and the largest device voltage at fast_cold 1.427 to 1.436 V. After the chain bias merged (8794caa's design) the same run gave 3.68 to 4.99 ns and 1.425 to 1.436 V.

**Bands did not overlap once the varactor bias had settled.** With the vco bench reading settled frequencies (Benches and tools, below), band 01's top at slow_cold sat 13.7 MHz under band 00's foot and slow_hot kept only 48.9 MHz. Cause: at the slow corners the varactor's 55 fF of tuning left little over the 42 fF band step once its gates sat at their vdd/2 bias, and the ramp runs had hidden it by reading the feet low. Four attempts, each vco at slow_cold and fast_cold (`signoff sim`, scratch copies, 2026-12-23, schematic):

| band step cmim, varactor width, xcfix | overlap at slow_cold (MHz) | f_lo at fast_cold (GHz) | f_hi at slow_cold (GHz) |
|---|---|---|---|
| 8.2u, 42u, 7.65u (before) | -13.7 | 6.930 | 8.480 |
| 7.6u, 42u, 7.65u | 58.0 | 7.066 | 8.486 |
| 8.2u, 52u, 7.2u | 66.2 | 6.872 | 8.574 |
| 7.9u, 50u, 7.3u | 84.2 | 6.949 | 8.556 |
| 7.9u, 56u, 7.0u (kept) | 127.4 | 6.921 | 8.616 |

Shrinking the step alone pushed f_lo towards 7.2 GHz at fast_cold; a wider varactor widens every band's reach at both ends. The varactor is now 56u, the band step cmim 7.9u (band1 twice it) and xcfix 7.0u.

**Tail gate kicked high at power-up.** With tail units of L = 2u (reference four 1.6u/2u, 0.6% per sigma), vbt rose from 0.484 V at the operating point to 0.567 V just after the 1 ns supply ramp and still averaged 0.518 V from 16 to 20 ns, so at fast_cold the vco group drew 4.19 mA in band 11, against 3.32 mA with the old tail, while the bench read its settled figures (vco at fast_cold, 2026-12-22). Cause: as the tail's drain rises from 0 V into saturation its several pF of gate give up channel charge to vbt, and the reference (about 1 kohm) needed well over 10 ns to remove it through xrbt's 1 kohm and xcbt's 0.94 pF. Fix: L = 1u units (a quarter of the gate), xcbt removed and xrbt cut to one square. vbt now averages within 0.3 mV of its dc value from 16 ns on (fast_cold, band 11, vtune high). The kick still raises the current in the first nanoseconds and so shortens start-up: with vbt held at its dc value, start-up at slow_hot in band 00 at vtune's low end takes 5.63 ns against the bench's 3.83 ns (the old design: 10.24 ns against 9.85 ns).

**Start-up rested on a reference that was already running.** With ibias rising from zero beside the 1 ns supply ramp, as from a reference on the same supply, no setting of the vco bench reached 90% of its settled swing within its 11.5 ns runs at any corner (10.3 to 10.4 ns read at the runs' end at slow_hot and fast_cold, against 10 ns; vco, `signoff sim`, 2026-12-24, schematic), and 21 ns scratch runs at slow_hot read 15.92 ns in band 00 at vtune's top, 19.81 ns at its foot and 15.38 ns in band 11 at its foot. The bench's ramp runs had fed ibias from an ideal source that already carried 50 uA at the operating point, so vbt started at its level and even rose over it during the ramp (the kick of the entry above). Cause: the tail's 110 units of 1u/1u, about 1.5 pF of gate, were charged only by the pin's 50 uA through the four reference diodes; at slow_hot vbt read 0.27, 0.38 and 0.54 V at 2, 4 and 10 ns against 0.59 V settled. The tank then grows from noise with an e-folding time of 0.55 to 1 ns at slow_hot, so even with vbt held at its settled level from the start by an ideal source, band 11 at vtune's foot took 5.65 ns there, and the bias has about 2 ns to come up. Attempts, scratch decks of the vco group at slow_hot with a fixed noise seed, and the vco bench for the last two (2026-12-24, schematic):

| tail reference | start-up at slow_hot | note |
|---|---|---|
| pin diodes into vbt (before) | 15.38 ns, band 11 at 0.1 V; 19.81 ns, band 00 at 0.1 V | |
| a x4 copy: nmos 4 x 1u/1u, pmos 2u/0.5u 1:4, 16 tail units at vr | 10.24 ns, band 11 at 0.1 V | tail current 5% low at slow_hot |
| a x8 copy with 1u/0.25u pmos (400 uA) | 9.02 ns, the same | |
| x4 copy with 2u/0.25u pmos and 0.29 pF from kp to vss | 5.03 ns, the same | vbt followed vdd at 120 MHz with 0.45 V/V, against 0.034 before |
| x4 copy and a 2 ns kick, xkn 2u/0.5u | 9.19 ns, band 00 at 0.1 V (vco bench) | swing 47% over settled at fast_cold in the kick |
| x4 copy and a 4 ns kick, xkn 4u/0.5u over 3.9 kohm (kept) | 7.06 ns, the same | |

A pmos of L = 1u in the copy, which would follow vdd less, lost 8% of the tail current at slow_hot to headroom (operating point), and 1.08 V leaves no room to cascode xmk. Fix: the x4 copy and the degenerated 4 ns kick (ip/bias.sp); kg rests at vss, so the kick is off in operation. The vco bench now reads 4.54, 7.06, 6.16 and 3.19 ns at tt, slow_hot, slow_cold and fast_cold, and the largest device voltage 1.441 V at fast_cold (vco, `signoff sim`, 2026-12-24, schematic). The copy's drains follow vdd, so against the old circuit the tail current is 1.1% higher at tt, 5.2% lower at slow_hot and 7.6% higher at fast_cold (band 11, operating point), and the IP draws about 250 uA more.

**The wider pair pulled the bands down.** Doubling the pair's width added about 90 fF across the tank and moved f_hi at slow_hot from 8.48 to 7.57 GHz (vco, 2026-12-22). xcfix was cut from 10.7u to 7.65u square, which puts the band's ends 1.9% and 2.0% inside 7.2 and 8.2 GHz at the worst crossings. The review's two further cases (E1: slow MOS with fast passives and fast MOS with slow passives, both at 1.08 V and 0 C) put them 2.2% and 1.6% inside (vco, `make crossings`, 2026-12-23).

**xm0's feed ran 9% low at the slow corners.** xm0 still serves the pmos mirror's xmn1, so a 1:1 copy of the new reference turned round by a pmos pair feeds it. With pmos of 8u/1u the copy's drain sat at 0.30 V against the reference's 0.59 V at slow_hot, and xm0 got 45.3 uA (operating point). Pmos of 20u/1u give 48.0 uA at slow_hot, 47.6 at slow_cold, 51.0 at tt and 54.2 at fast_cold; vsw moves with it (0.171, 0.155, 0.190 and 0.214 V in the vco bench). Since the chain bias merged, its F leg mirrors the tail reference's own units directly and xm0 is gone.

**The first vco deck did not run.** The plain ngspice deck looped over band codes in its control section and stopped on invalid vectors after the first transient. It was replaced by a command bench that writes one deck a setting and measures with the same period-by-period routine as the transmitter.

## Pulse generator and polarity driver

**Delay chain too corner-sensitive.** A chain of plain inverters moved the pulse width far more than the 4-bit trim could recover. The chain now sets its delay with rppd and cap_cmim, whose spread is smaller than the MOS drive's.

**Polarity outputs crossed apart.** q and qb crossed with unequal skew, so the commutator briefly shorted a to b. The output drivers were resized so both cross near vdd/2.

**Gate edges slow.** The quad's gate driver was enlarged, but at slow_hot its edges were still 80 ps and 71 ps, to be judged on the drawn core's load. On the extracted core they read 82.7 and 74.0 ps with slow MOS and fast passives (pulse_gen, `make crossings`, 2026-12-23), and every width and leakage row holds at the corners and crossings, so the driver stays as it is.

**Trim range tight at the corners.** At slow_hot code 0 already gave 1.01 ns, and at fast_cold code 15 only 1.11 ns, so the target 1.0 ns sat at the ends of the range. At the crossings code 0 gave 0.850, 0.645 and 0.622 ns and code 15 1.486, 1.446 and 1.242 ns (pulse_gen, `make crossings`, 2026-12-23, extracted core). In the clean-clone CI runs of 8794caa and 7b10a1f tx held code 0 at both slow corners with trim_clamped 1 (shortest width 0.956 to 0.981 ns, inside its row). Cause: the chain's fixed capacitors set code 0's width near 1.0 ns at the slow corners, and the 15 codes' span only just covered the corners' spread. Fix: the two fixed chain capacitors went from 4.4u to 3.5u square and the four trim capacitors are about 8% wider (ip/pulse_gen.sp). The trim bench now reads codes 0 and 15 at 0.577 and 1.362 ns at tt (52.3 ps a code), 0.836 and 1.741 ns at slow_hot, 0.865 and 1.750 ns at slow_cold and 0.424 and 1.094 ns at fast_cold (trim, `signoff sim`, 2026-12-23, extracted core), and tx chooses codes 9, 4, 3 and 13 with trim_clamped 0 at the four corners (tx, `signoff sim`, 2026-12-23).

## Core

**Driver current above the mirror ratio.** The driver drew 2.34 mA a side where the mirror ratio gave 1 mA, because of the narrow-width effect in the 1u unit diode and the driver's higher drain voltage. The vbd diode is now one 10u/0.13u finger of the driver's own size; the drain voltage still puts the driver some 40% above the ratio (2.2 mA a side at tt since the driver took 12 bias units, chain bias below).

**Held sample through the output coupling.** The 10 pF off-chip coupling of the load stretched the decay of the sample held at turn-off. The restore resistors on a and b were cut from 840 ohm to 480 ohm.

**Amplitude short at the slow corners: the switch level tracked the threshold.** With the new runner the tx bench read amp_lo_mv = 5.2 mV at slow_cold and 10.0 mV at slow_hot, against at least 15 mV (tx at both corners, `signoff sim` with --samples 0, 2026-12-22, schematic). vsw came from a weak-inversion diode replica and sat at 0.41 V in the slow_cold operating point, so the quad's and the commutator's switches, their gates at vdd = 1.08 V, had only ~0.1 V over their threshold. The core bench at slow_cold, with its carrier source at vsw = 0.41, 0.3, 0.2 and 0.15 V, gave 4.7, 11.1, 16.1 and 17.9 mV, and at 0.2 V it gave 19.0 mV at tt and 20.2 mV at fast_cold, so a fixed low level also flattens the spread over corners. Fix: vsw is now 10 uA from the bias mirror into 20 kohm of rppd, ~0.2 V (ip/bias.sp), and the core bench's carrier sits at 0.2 V. This departs from the architecture's "vsw ~0.3 V from a diode-connected replica"; the second review round read the netlist and found no fault (doc/design_review.rst, V1), and vsw is now set by the chain bias (below).

**Buffer bias still settling at the end of the vco runs.** The vco bench's 20 ns runs start from a supply ramp with the bias inside the bench. vbb's 0.6 pF, charged by 20 uA, took over 20 ns: at tt the buffer's drain was still falling at 20 ns and its swing still growing, so buf_diff_min_mv (154 mV at tt) was read before the buffer was biased. vbb's capacitor is now 0.15 pF.

## Bias and amplitude

**Amplitude spread wider than the window's margins (R12).** tx read amp_lo_mv from 15.6 mV at slow_hot to 43.7 mV at fast_cold, and 15.9 mV with slow MOS and fast resistors at 1.08 V and 85 C, against 15 to 60 mV with 2 dB to spare at each end (18.9 to 47.7 mV). A scratch chain deck (ip/bias.sp, vco, coil, vco_buf and the core held on into 50 ohm, band as tx picks it, ngspice on the kit's corner models, schematic, 2026-12-22) split the 8.7 dB over the four corners and three crossings: the tank 314 to 538 mV differential (4.7 dB, part of it the band choice at fast_cold), the core's gain 0.154 to 0.261 (4.6 dB), the buffer flat. The core loses mostly through its switches' gate drive, which is vdd: the core bench at tt with vdd at 1.08 V lost 2.35 dB, and 2.1 dB of it came back with only the gate and q drives at 1.2 V.

**A constant-gm bias alone made the spread wider.** With the buffer and the driver fed from a long-L rppd beta multiplier (current ~1/(mu R^2)), the chain deck read 17.0 mV at slow_cold and 44.6 mV at fast_cold, 8.4 dB, and with vsw following the supply as below still 8.4 dB. The chain's gain at 7.7 GHz is set by capacitance more than by gm x R, and the kit's slow corners pair slow MOS with high resistors, so 1/R^2 starved them; at 0 C the higher mobility cut the current by another 13%. The same cell at L = 0.13u lost its defining equation to velocity saturation and gave its least current at slow_cold. Fix: each leg now carries G + F - T, G from the constant-gm cell, F a copy of ibias and T = (vdd - Vgs)/R from a 0.13u replica of the switches, which is small where their gate drive is weak; vsw follows T and vdd, 0.16 V at 1.08 V and slow MOS to 0.24 V at 1.32 V and fast MOS. The diodes are now one finger of the devices they bias (2u for the buffer, 10u for the driver), so no narrow-width error enters the ratio. The chain deck then read 21.2 to 38.5 mV over the same seven cases (5.2 dB).

**Amplitude at the band's top short of 2 dB at slow_hot.** With the driver at 9 bias units, tx at slow_hot read amp_lo_mv 19.65 mV at 7.7 GHz but 19.13 mV in band 01 at 7.98 GHz, 17.18 mV in band 00 at vtune's top (8.51 GHz) and, with 12 units, 18.11 mV in band 00 at vtune's foot (7.92 GHz), against 18.9 mV for 2 dB over 15 mV (scratch copies of tx with the band and vtune fixed, `signoff sim`, extracted core, 2026-12-23). Band 00 carries the smallest tail current and the highest frequency, so the chain there has the least to work with. Fix: the driver takes 14 bias units instead of 9, about 1.5 dB more gain at every corner; with the replica change below, tx power at tt rose from 9.18 to 11.33 mW (limit 14). Band 00 at slow_hot then reads 19.33 mV at vtune's foot and 20.67 mV at its top (8.51 GHz), slow_cold 19.11 mV at the foot, and the largest amplitude, fast MOS with slow passives in band 11 at vtune's foot (6.62 GHz), 43.08 mV against 47.7 mV for 2 dB under 60 mV (same kind of runs, 8794caa's design; doc/design_review.rst, R12).

**The switch replica's mismatch was amplified by the subtraction (review E2).** T came from one pair of 2u/0.13u fingers, about 5.4 mV of threshold spread each, and G + F - T multiplies T's error by T'/Ipc, 1.3 at tt; a 40-sample DC mismatch run of the reviewer's chain deck put the chain current's spread at 11.5% (one sigma) at tt, 4.9% with the replica ideal. Fix: the replica is eight fingers with its resistor four times as wide, the same current density and the same T out of the mirror (16 units against 7), for about 0.35 mW.

**Chain bias did not start in the vco bench.** In the first cut of G + F - T the reference's start-up pull-up was a 0.15u/20u pmos (under 1 uA) and 35 pmos leg fingers hung on the reference's own mirror gate. From the vco bench's 1 ns supply ramp the reference had not started by the end of its 20 ns runs; with G at zero F - T was negative, the buffer drew nothing, and buf_diff_min_mv read 10.8 mV at tt (vco, `signoff sim`, 2026-12-22, schematic). Fix: the start-up node is pulled up by a copy of T (about 12 uA, present as soon as vdd is), the legs mirror a separate sum node pc so the reference's mirror carries only itself, and the pmos units are 2u/0.5u. The reference now runs within about 4 ns of the ramp (bias bench at tt).

## Benches and tools

**alterparam takes no expression.** ngspice's alterparam accepts a value or a vector reference, so the core bench writes the value into a vector first.

**Control-block parameters.** Parameters used inside a control section need `.csparam`.

**Results lost between analyses in the bias deck.** `let const.name = ...` from another plot failed unless the vector already existed in the const plot, and meas lines printed their own `name = value` pairs as figures. The bias deck now creates its results in the const plot first and finds the last time outside 1% with vector operations.

**Controller reset in Icarus.** d_cosim passes only changes to Icarus, so a reset held low from time zero was never seen. The tx bench raises rst_n after 4 ns, which gives Icarus an edge.

**Repeated time points in a record.** At slow_hot the tx record held one time three times at a clock breakpoint, and measure.py stopped on it. measure.py now keeps the first of equal times and still fails on a time that goes back. The slow_hot record has run through since (tx at slow_hot, `signoff sim`, 2026-12-22).

**Operating point failed at slow_cold, and its retry spoiled the record.** A trim run's operating point failed on the supply node at slow_cold. A first fix retried such a run from a 1 ns supply ramp with every node at zero (uic). In the next `signoff run` (CI, 2026-12-22) that retry left the bias capacitors uncharged: vsw's 2.4 pF fed by 10 uA needs about 100 ns, so the slow_cold record ran unbiased and read amp_lo_mv = 1.23 mV and bits_ok = 11. Cause of the failed operating point: the pulse generator's trim capacitors hang on transmission gates, and behind an off gate a node is held only by leakage, and at slow_cold that operating point did not converge; with rshunt it does. Fix: every bench deck now sets rshunt = 10 Gohm (benches/runner.py), which holds such nodes without loading any real one, and the ramp retry is gone; a failed operating point now fails the bench.

**The record took twice the time points of its step.** A 184 ns tx record took 162,000 time points at a 2 ps largest step, while the trim runs of the same blocks ran at the step. Two causes, found by counting points per ns in scratch copies of the record (tt, 2026-12-22): trrandom, the tank noise, put a breakpoint every 10 ps for the whole record; and any XSPICE device (here the controller's bridges) makes ngspice cut trtol from 7 to 1, which let the truncation error hold the step at 0.9 to 2.5 ps (at a 4 ps largest step), with 15% of the steps rejected. The noise now stops once start-up is under way (a seeded waveform, benches/runner.py), and every deck sets xtrtol = 7, ngspice's own override, so the record runs at the step like the all-analog runs. The record took 89,500 points after both (tx at tt, schematic core). A gate-level copy of the controller in XSPICE primitives was tried first in place of d_cosim and gave no gain, because the cause was the XSPICE device itself.

**A longer step moved the figures.** With the record's largest step at 3 ps, leak_schematic_dbc moved from -57.9 to -64.8 dBc and width_lo_ns from 0.96 to 1.00 ns; at 4 ps amp_lo_mv fell 2.7% (tx at tt, `signoff sim`, 2026-12-22). The record, band search and trim runs keep 2 ps.

**Settled runs read a tank still growing under mismatch.** After the tail's reference became a x4 copy, 2 of the 16 mismatch samples at slow_hot stopped the vco bench with the frequency moving 0.13% within the settled window, and a third read no start-up, since some setting's median swing stayed under 0.2 V (`make vco-mismatch`, 2026-12-24, schematic). Cause: the settled runs grew the tank from the seeded noise alone, and in band 00 at vtune's foot at slow_hot, with the tail 5% lower than before, sample 1's swing was 163 mV at 7.5 ns, where the window starts, and 221 mV at 11 ns. Fix: a settled run starts the tank with a 0.1 ns, 1 mA current pulse across it (benches/vco.py); the nominal run at slow_hot then drifts 65 ppm in the window, against 230 ppm, and all 16 samples run through, with 6.77 to 8.55 ns of start-up (the runs of `make vco-mismatch` at slow_hot, 2026-12-24, schematic).

**One noise realization started the VCO late.** A first seeded waveform in place of trrandom in the vco bench started band 00 at vtune = 0.1 V in 8.0 ns at tt, against 5.5 ns with trrandom and 5.4 to 6.0 ns with three other seeds of the same waveform (scratch copies of that run, 2026-12-22). The growth constant was the same; the early seed of that realization was about a hundred times weaker. The vco bench keeps trrandom, which repeats one sequence in every run; only tx, whose figures do not depend on when the tank started, uses the waveform that stops.

**The pulse generator bench stopped at its first step on the extracted core.** With the drawn core as its load, benches/pulse_gen.sp stopped with 'timestep too small' at 1e-14 s on vss (tt, `signoff sim`, 2026-12-22). The deck had no rshunt, unlike the command benches, and the trim capacitors behind off transmission gates float. It now sets rshunt = 10 Gohm too.

**The planted dummy-gate slip was not caught on the extracted core.** With the dummies' gates joined to the active gate in the schematic and in the layout, the schematic core read leak_dbc = +9.1 dBc at tt, but the extracted core read -39 to -44 dBc at the four corners (`signoff run signoff/core.toml`, faults check, 2026-12-22): the pulse and the leakage both fell by about 75 dB, and the row is their ratio. The core's circuit fault is now the commutator's a input taken from bp, which leaves the pulse and carries the carrier ungated (-2.2 to -3.0 dBc).

**The vco bench read its frequencies before the varactor bias had settled.** Each vco run was 20 ns from a 1 ns supply ramp, its frequency read from 16 to 20 ns. The varactor gates, AC-coupled from the tank and fed from their vdd/2 bias through about 42 kohm, then still sat 0.20 to 0.33 V above the level they hold in a run from the operating point, and were falling, so each band's foot read 0.5 to 3.1% low while its top moved by under 0.05%: f_lo read low and every overlap high. A 300 ns ramp run of band 00 at vtune's foot at slow_cold read 7.745 GHz from 16 to 20 ns and 7.944 GHz from 280 to 300 ns, still rising with a time constant of about 125 ns towards 7.989 GHz; from the operating point the same setting reads 7.987 GHz. The ramp runs against the same settings from the operating point, 30 ns read from 20 to 30 ns (scratch copies of the bench's decks, 2026-12-23, schematic):

| corner | f_lo, band 11 at vtune's foot (GHz) | f_hi, band 00 at vtune's top (GHz) | overlap (MHz) |
|---|---|---|---|
| tt | 6.795 / 6.848 | 8.551 / 8.550 | 244.5 / 181.9, band 11's top to band 10's foot |
| slow_hot | 6.704 / 6.784 | 8.519 / 8.516 | 165.4 / 49.3, band 10's top to band 01's foot |
| slow_cold | 6.690 / 6.818 | 8.482 / 8.480 | 174.4 / -12.1, band 01's top to band 00's foot |
| fast_cold | 6.898 / 6.929 | 8.591 / 8.592 | 310.5 / 274.8, band 11's top to band 10's foot |

Fix (benches/vco.py): each setting runs twice. An 11.5 ns run from the operating point, the oscillation grown from the same seeded noise, gives the frequencies, the amplitudes, the swing and the power from 7.5 ns on; that window reads within 0.03% of the 20 to 30 ns one, and the bench fails if the frequency moves by more than 0.1% from the window's first half to its second (f_drift_ppm, at most 129 ppm over the corners). An 11.5 ns ramp run gives start-up, to 90% of the first run's amplitude, and with the first the largest device voltages; it ends 0.5 ns past the start-up row's 10 ns, so a start-up that misses the row reads as missed. Start-up, the device voltages and vsw read as before. The tuning bench reads the same settled runs: band 10 at vtune = vdd/2 at tt now reads 7.652 GHz, against 7.534 GHz before (`make tuning`, 2026-12-23). power_mw rose from 6.38 to 11.46 mW at tt, as the driver's bias, which settles 31 ns after the ramp (bias bench), is now settled. The vco bench now reads f_lo 6.849, 6.786, 6.820 and 6.930 GHz, f_hi 8.550, 8.515, 8.480 and 8.592 GHz and overlap 181.3, 48.9, -13.7 and 274.4 MHz at tt, slow_hot, slow_cold and fast_cold (vco at the four corners, `signoff sim --samples 0`, 2026-12-23, schematic), with 8% more time points than before. At slow_cold band 01's top, 7.975 GHz, then sat 13.7 MHz under band 00's foot, 7.989 GHz, so vco_bands was missed there; the VCO section gives the fix.

**The pulse generator bench stopped at its first step with a third pulse generator.** With the trim sweep's pulse_gen and its core added, benches/pulse_gen.sp stopped at fast_cold with 'timestep too small' at 0.6 fs on vss, and at slow_hot and slow_cold it ran past its 10 minutes (pulse_gen, `signoff sim`, 2026-12-23). The same deck ran without the third core, and with klu it ran with it. With klu and xtrtol = 7 it ran, but took 404, 516, 438 and 427 s of CPU at tt, slow_hot, slow_cold and fast_cold, against 375, 387 and 346 s for the deck of two pulse generators, and the pulse_gen bench, which no row had read before, would then have run at four corners in CI with its fault. Fix: the sweep has a deck of its own, benches/trim.sp, one pulse generator with its wire load and a core as its load, fire held high and no controller, 137 ns long; it takes 81 s of CPU at tt and reads trim_inl_lsb = 0.150 there (trim, `signoff sim`, 2026-12-23, extracted core), and benches/pulse_gen.sp is as it was. Its first cut stopped at 137.4 ns, before code 15's pulse fell at slow_hot and slow_cold (1.81 and 1.83 ns wide), so the clean-clone CI run of 7de7bf6 failed trim_linearity there with no value; the deck now runs to 139.5 ns and reads 0.182 and 0.267 LSB at those corners (CI run of 7b10a1f).

**The trim sweep read code 8 short at slow_cold.** In the first cut of the sweep each trim bit changed 3 ns before its pulse's clock edge, as in tx's trim run, and code 8 read 1468.0 ps against 1480.0 ps with the sweep's pins held at code 8; codes 7 and 15 agreed within 2.5 ps (slow_cold, ngspice on the bench's run deck, 2026-12-23). Cause: 3 ns before the edge is only 1.2 ns after the clock's fall, while n3 is still rising through xr2, so bit 3's capacitor was switched in partway through the rise. Holding code 15 through the idle gap, so that no capacitor is first switched in from its operating point, gave back only 2.7 ps. Fix: each code now changes 5.5 ns before its edge, after the last pulse has ended and before the clock falls, so the chain's whole rise runs on the new code. Codes 0, 7, 8 and 15 of the sweep now read within 0.2 ps of the same codes held static at slow_cold, and trim_inl_lsb there rose from 0.247 to 0.269. tx's own trim run (benches/tx.py, and the model bench's core run, which shares it) moved its codes 3 ns before the edge until 2026-12-23; it now moves them 5.5 ns before the edge too, and reads each code on two pulses, as pulses of one code spread by about a trim step in a record. Reading codes 0, 5, 10 and 15 twice made each tx run's trim run 134 s long and the clean-clone CI run 228 CPU-minutes in one of two runs of the same commit, over the 200 allowed; it now reads codes 0 and 15 twice (83 s), and the codes chosen at tt, slow_cold and fast_cold did not move.

**The trim deck stopped at its last point.** With the chain's capacitors resized, the trim deck stopped with 'timestep too small' at 139.5 ns at tt and fast_cold, on vss, after its last pulse had been measured (trim, `signoff sim`, 2026-12-23). Cause: the deck's end fell exactly on the start of the clock's last fall, a breakpoint. The deck now ends at 139.3 ns, after code 15's fall at every corner (1.75 ns at slow_cold, rising 135.7 ns in).

**The leakage rows read the output coupling's recovery, not carrier.** A one-period phasor reads the slope of a baseband decay as carrier: the core bench at tt read core.leak_dbc -55.04 dBc with the bench's 10 pF output coupling and -81.43 dBc with 100 pF, and 16 mismatch samples moved tx.leak_dbc by under 1.5 dB, so no row saw the quad's cancellation (the plan's review document, third round, T4). The datasheet's "sample held at the driver's input, tau 0.81 to 0.92 ns" was the 10 pF coupling's recovery into 50 ohm and the driver's output. Fix: benches/measure.py takes off each point's centred running mean over one tank period before taking a period's phasor, so a decay reads as no carrier (a 20 mV decay after a 36 mV pulse reads -96 to -119 dBc for tau 0.5 to 2 ns, and a -60 dBc tone on it -60 +- 0.12 dB, tests/test_measure.py). The window's last period must end half a period before the next rise, as its running mean looks that far. The old reading stays printed as leak_window_dbc, held by a project row at -30 dBc; the core bench does the same in nutmeg. A first cut fitted a cubic jointly with the carrier inside each period; it misread the pulse's edges (1.06 dB of imbalance and a width 0.17 ns long on a trapezoid whose right answers are 0 dB and 1.0 ns) and was dropped.

**The core bench's baseband mean reached past its window.** The first nutmeg cut of the removal kept the window reading's last period, which ends at the next gate's rise, but each sample's centred mean looks half a period further: the known-answer deck (tests/cases/carrier_measure.sp) read a -60 dBc tone on a 20 mV decay as -58.63 dB at one tone phase, from means taken past the record's end. Fix: the removed reading's last period ends half a period before the next rise, as in measure.py; the tone now reads -59.96 and -59.95 dB at two phases, and decays of 0.5, 1 and 2 ns read -96.3, -105.1 and -118.5 dBc.

**The core's leakage reads the removal's own floor.** Fed from the bias, the buffer and pulse_gen's and pol_drv's stages, the core reads core.leak_dbc -108.7 to -115.8 dBc over the four corners, and leak_floor_dbc (what the removal reads from the output's baseband alone) lies within 0.4 dB of it at each corner (`signoff sim signoff/core.toml core --samples 0`, 2026-12-23, extracted core). Cause: a one-period centred mean leaves T^2/24 of a decay's second derivative, whose slope the period phasor reads; removing the mean a second time read -123.7 and -123.1 dBc with 10 and 100 pF at tt (one phase offset, the deck's first cut, its record read in numpy outside the repository). The figure is 79 dB inside its row and moves 0.22 dB between 10 and 100 pF over the three offsets, so the definition stands; a limit near -110 dBc would need the second pass.

**The core bench's window took in the next pulse's onset.** core.sp timed each gate's rise at half height and started its window at the fall plus 1 ns, while measure.py times the rise at 10% of vdd and starts at the first tank rise after the fall plus 1 ns; the window's last period therefore reached the next pulse's carrier from its 10% point, and a two-pulse known-answer deck of core.sp's own measurement (tests/cases/core_measure.sp) read a decay case at -78.6 dBc against -80.1 (the plan's review document, fourth round, U3). Fix: core.sp now uses measure.py's definitions; on the extracted core at tt leak_residue_dbc moved from -112.51 to -128.15 dBc and leak_dbc from -112.17 to -114.53, amp_mv by 0.01% (`signoff sim signoff/core.toml core --corner tt --samples 0`, 2026-12-23).

**The digital benches ran at the RF step.** benches/trim.sp, which the trim_linearity row runs at the four corners and its planted fault at four more, took 91 s of CPU at tt, and benches/pulse_gen.sp, which no row reads and `signoff run` does not run, took 361 s at tt by hand, though neither carries a carrier: `.tran 2p` with no largest step sets that step to the print step, 2 ps, and pulse_gen.sp also ran without klu and with the bridges' trtol of 1 (`signoff sim`, 2026-12-23). Fix: klu and xtrtol = 7 in pulse_gen.sp, and a largest step of 5 ps there and 10 ps in trim.sp, where the truncation error sets the step on the edges. Against the 2 ps decks at tt: widths and delays within 0.3%, trim_inl_lsb 0.184 against 0.185, the gate's 10-90% edges 1.2% and 1.7% slower at 5 ps (3.6% at 10 ps); pulse_gen took 2.5 minutes at 5 ps and 1.7 at 10 ps on a loaded machine, the trim deck under one.

**A longer record step, a higher gear order and trapezoidal integration each failed the record's tolerances.** Retried on the carrier measure with 0.03 fF from bp to a, where leak_dbc is resolved (Design review, U6): 2.5 ps held every figure at tt but moved width_lo_ns 1.25% at fast_cold; 3 ps lost 1.1 to 1.2% of amplitude at both corners; `maxord` 3 or 4 gave the same figures as gear's second order, so ngspice stays at order 2; trapezoidal integration at 3 ps held the row figures but moved baseband_rise_mv from 7.27 to 1.98 mV and leak_window_dbc 0.77 dB; reltol 2e-4 left the Newton iterations at 3.0 a point. Cause: the record's cost is device evaluation, 89% of its CPU, at three Newton iterations a time point whatever reltol, and its pulses' widths and amplitudes are extremes over 16 carrier phases, which the integrator's phase and damping errors move. The record keeps 2 ps; the cut came from its lead (Design review, U6).

## Core layout

**Driver outputs open in the first extraction.** The first `signoff extract signoff/core.toml core` (2026-12-22) found outp and outn open from the driver's drains and the termination. The metal2 riser from the termination's far end met the drain bar only at a corner, and the port label sat 0.07 um off the metal. The riser now overlaps the drain bar and carries the label.

**Gate strap contacts too near the strap's ends.** The kit's DRC deck (`signoff run --only drc`, 2026-12-22) found four Cnt.d errors, GatPoly enclosure of Cont under 0.07 um. The driver's poly strap stopped 0.3 um inside the diffusion's ends, which left 0.025 um of poly beyond the outer fingers' contacts. The strap now stops 0.2 um inside.

**Gain lost to the drawn wiring.** The first extraction gave the core 1.0 to 1.4 dB less gain than its schematic without wire loads (core bench, `signoff sim signoff/core.toml core --samples 0` with and without `--schematic`, 2026-12-22): -13.55 against -12.54 dB at tt and -17.04 against -15.64 dB at slow_hot. Removing the extracted capacitors of one net pair at a time from that tt netlist showed where it goes: mp and mn about 0.5 dB, gp and gn about 0.5 dB (mostly the coupling caps' bottom plates to the substrate), a and b 0.15 dB, outp and outn 0.1 dB. The mp/mn and bp/bn tracks were narrowed from 1.0 to 0.6 um and spaced 2.2 um apart, which cut the mp to mn capacitance from 2.4 to 1.45 fF and gave back under 0.1 dB (-13.48 dB at tt, -16.98 dB at slow_hot, `signoff run signoff/core.toml`). The rest is the plates and the switches' own bars (open: the transmitter's amplitude at slow_hot has not yet been run on the extracted core).

**The driver's current returned through thin metal1 bars.** Each driver side's 2.2 mA left through one 0.5 um metal1 bar about 22.6 um long to a side spine, and vss was pinned on the left spine only, so outp's sources saw 5.2 ohm and outn's 11.8 ohm (the plan's review document, third round, T1). In the schematic core those resistances cut amp_mv from 20.582 to 16.802 at tt, -1.76 dB, and unbalanced the leakage of the two flip states by 3.3 dB (core bench, scratch copy, 2026-12-23). Cause: no path was sized for its current, and the extraction holds capacitance only, so no bench saw it. Fix: each source strip is strapped in metal1 and metal2 into a 3 um vss bus under both drivers, pinned under each, the drains rise to a metal3 plate, and layout/core.py computes each high-current path's wiring resistance from its shapes and stops above 0.5 ohm (0.252 ohm a side now with the diffusion contacts, which a review found left out of the first count; Core layout in the README). The straps add about 29 fF from each output to vss, -0.09 dB on the extracted core.

**The two faults' layout builds removed each other's file.** In a clean-clone run of .ci/run (2026-12-23) both of core.toml's planted faults failed to build, so neither counted as caught: the kit's PCell library writes a preprocessed module to a fixed name in the temporary folder and deletes it while it loads, and the two faults' builds ran at once and deleted each other's (FileNotFoundError on via_stack_code_pre.py). Fix: layout/core.py loads the library with a temporary folder of its own; three builds at once then ran clean.

**The terminations' far heads were left out of the path budget.** Each termination's far head reached the drain's metal3 column through 9 via1 and 9 via2 cuts and a 4 um metal3 run, 2.25 ohm at typical and 4.73 ohm at the kit's high-end values in the 2.2 mA path, and no printed line counted it; drain to pin read 0.519 ohm at high end (the plan's review document, fourth round, U4). Cause: only the paths drawn for current were printed, at typical values alone. Fix: a via field of 308 via1 and 308 via2 cuts from the head to a 6 um metal3 column, drain strips 0.23 um longer (25 cuts each) and the output pin on the middle of the drain plate; layout/core.py prints every segment of the path at typical and high-end values (the Max column of the kit's SG13G2 Process Specification, sections 2.13 and 2.14) and stops above 0.5 ohm at either. Metal4 over the drain plate was tried on paper and dropped: through 20-ohm via3 cuts it cost more than the 3.3 um of metal3 it bypassed.

## Model

**The model's envelope spilled into the leakage window.** The first model record at tt read leak_dbc = -46.8 dBc against the transistors' -56.43 dBc (the model bench, `signoff sim signoff/tyrgate.toml model --corner tt --samples 0`, 2026-12-23, extracted core). Its worst pulse was not the turn-off tail but the window's last period, just before the next gate's 10% point. Cause: the switches' conduction envelope was given the gate's own edge, 72 ps, centred on the output's half point, which the block run puts only about 20 ps after the gate's 10% point once the driver pole's delay is taken off, so the envelope began to rise before the gate reached 10% of vdd. Below that point the switches' vgs is negative and the transistors pass nothing. Fix: the envelope starts at the gate's 10% point at the earliest, so its edge is at most twice its delay from there (benches/model.py). The same record then read -55.85 dBc.

**The model's polarity flip did not follow the trim.** The model placed pend, where pol_drv takes pol and q flips, at the block run's mean delay after the clock, an average over codes 0 to 15, while the transistors' pend follows the trimmed chain's fall, 12 to 17 ps before the gate's 50% fall at every code. At fast_cold with the bench's trim of 13 the model's q moved 0.8 ps after the fall, against 0.20 to 0.23 ns in the transistors, and at trim 15 it moved 79 ps before the fall, inside the pulse: width_lo read 1.000 ns against 1.092 ns with pend at the trim's own time (Icarus records on the stored block runs, Design review, F2). Leakage did not move, so agree_db could not show it. Fix: pend is carried as an offset from the chain's fall (PEND_FROM_FALL_S), and the chain's timing is computed from the trim code in every cycle.

**The trim code's offset wrapped.** At slow_hot the model's gate never fell before the next clock edge, and measure.py stopped with "its leakage window lies outside the record" (the model bench at slow_hot, 2026-12-23). Cause: the width was GATE_WIDTH_S + TRIM_STEP_S * (trim - TRIM_REF), and a 4-bit unsigned trim less an integer is an unsigned difference in SystemVerilog, so code 0 less the default reference 7 gave about 4.3e9 codes. Fix: both are converted to reals before the subtraction, and the bench passes the reference code with the width it measured there.

**The model's off residue read the next pulse's onset once the baseband was removed.** After measure.py began removing each period's baseband content, the model bench at tt read model.leak_dbc -69.32 dBc against the transistors' -108.28 dBc, agree_db 38.96 dB (`signoff sim signoff/tyrgate.toml model --corner tt --samples 0`, run folder model-base-tt, 2026-12-23, extracted core). Cause: the off residue was read over each window's last ns, whose last periods' running means reach half a period past them, into the next clock's rise and the next gate's onset, and the last pulse's window ran past the end of the core run; OFF_GAIN read 4e-5 against about 1e-9. The held sample was also fitted to the output's period means 0.6 to 1.8 ns after each fall of a run of the same blocks, where the leakage is read, so the agreement compared a fit with its own data (Design review, third round, T3). Fix: the steady residue is read 2.0 to 0.75 ns before each next rise of a core run on a carrier source, and the turn-off terms come from a - b (the restore's time constant and the share held), the output coupling from the driver's output resistance in an ac run, and the clock's feedthrough from two idle slots of that run (benches/model.py).

**A band stepped inside a tuning run left the tank 10% high.** A first tuning run per vtune stepped the band every 3 ns, as tx's band search does, and read band 2 at vtune 0.6 V at 438.9 mV where a run started in band 2 from the operating point reads 403.2 mV; the frequencies agreed within 0.5 MHz (scratch runs of benches/model.py's tuning runs at tt, 2026-12-23, schematic VCO). Cause: the banks' plates are biased through about 31 kohm and were still moving 2 ns after the step. Fix: each band and vtune runs 7 ns from its own operating point.

**The core run's clock feedthrough does not predict the record's, so model_agreement is missed.** Under the baseband-free carrier measure the transistors' leak_dbc is the carrier read around the clock's fall in the gated-off windows, not the turn-off tail: around their 16 clock falls the transistor records read 0.010 to 0.182 uV at tt, 0.003 to 0.024 uV at slow_hot, 0.016 to 0.091 uV at slow_cold and 0.007 to 0.322 uV at fast_cold, while the two quiet clock falls of the model bench's core run, on an ideal carrier source, read 0.218 and 0.233, 0.076 and 0.080, 0.010 and 0.017, and 0.033 and 0.049 uV (model bench, run folders model-new-tt and model-new-corners, 2026-12-23, extracted core). The model carries the core run's figure, so agree_db is about 3 dB at tt and 4 to 14 dB elsewhere. The old core run with the VCO read 0.008 to 0.121 uV at tt, near the record; hanging the ideal source from vdd, as the coil's centre tap hangs the tank, and moving the trim pins' changes away from the clock's fall each changed the core run's figure by less than 1.5 dB. These are 0.2 to 0.3 uV at most, under ngspice's vntol of 1 uV and far under reltol times the outputs' 1.1 V. Open: the coupling path is not found, and the row reads a figure at the simulator's floor. The three recorded attempts: the old held-sample model with the off residue read over each window's last ns (agree_db 38.96 dB at tt); the leakage terms from the core run on a carrier source (3.00, 4.51, 4.04 and 13.59 dB); the same with the source hung from vdd and the trim pins moved away from the clock's fall (each core-run figure within 1.5 dB of the second attempt's). On the merged design the clean-clone CI run of 7de50db read 6.18, 1.58, 4.20 and 9.41 dB, with the transistors' tx.leak_dbc moving 3.2 dB between reltol 1e-4 and 1e-5 at tt (doc/design_review.rst, R9 at the carrier measure's level), so model_agreement stood on signoff/pending. Closed by reading the row on a stated skew (below).

**On the skew, the model read the steady carrier as clock feedthrough.** With 0.03 fF from bp to a in the core run and in the record, the model bench at tt read model.leak_dbc -64.49 dBc against the transistors' -70.94 dBc, agree_db 6.45 dB (`signoff sim signoff/tyrgate.toml model --corner tt --samples 0`, 2026-12-23, extracted core). The model's carrier in the window sat at the transistors' 10.0 uV but doubled to 20.7 uV at each clock fall. Cause: the clock's feedthrough was read as the largest carrier phasor around each quiet clock edge of the core run's idle slots, and there the skew's steady carrier, 10 uV, read as a kick of 36 uV. Fix: the feedthrough is read over the steady carrier, the median phasor of the idle slots' periods clear of every clock edge (benches/model.py, with a known answer on a 10 uV carrier in tests/test_model.py); the same parameters with the feedthrough so read gave -70.7 dBc in the model's record, and the bench then read agree_db 0.23, 0.08, 0.08 and 0.32 dB at tt, slow_hot, slow_cold and fast_cold.
