Design review
=============

The project's one review table. Each case is a fault found by a review, with its severity, the
fix the project carries, the test or run that must show it fixed, and that run's latest result.

- R1 to R11, P1 to P5: the plan's review, before any circuit existed, by reading the
  specification and the plan and working cases through it (nothing was simulated in it).
  S1 came from a second reading of the plan.
- R12 to R16 and V1: the second round, on the built circuit (the plan's review document,
  second round).
- D1 to D9: a review of the changes that followed (the chain bias, the VCO's tail and
  centre-tap feed, the drawn core), by one reviewer who read the specification, the plan, the
  changed netlists and layout/core.py, and worked cases by hand. Its full report was lost when
  the machine it ran on was shut down; D1 to D9 are its findings as they were summarised at the
  time, and each claim was then checked against the run named in the last column.
- F1 to F4: a review of the model, the vco bench's split into settled and supply-ramp runs and
  the VCO's resizing, by a fresh reviewer who read the specification, the plan, the changed
  files and the stored runs, ran the vco bench at four crossings and at fast_cold, two 60 ns
  runs at slow_fastpass_cold, and the model's fit and Icarus records on stored block runs
  (2026-12-23). It did not run the model bench at the slow corners, the tx bench after the
  resize, an AC run of the pair's gain or the vco bench under mismatch.
- E1 to E4: a second review of the same changes, by a fresh reviewer who read the specification,
  the plan, the plan's earlier rounds, doc/failures.md, the changed netlists and layout/core.py
  (not the benches, their results or the README), and ran its own decks: a chain deck of bias,
  vco (with a coil written from the plan), vco_buf and the core switched on into 50 ohm, without
  wire loads, at the corners and crossings and four more cases; 40-sample DC mismatch runs; the
  bias's loop gain and start-up; a Magic extraction of the core at 8 um and 30 um halos.

- T1 to T7: the third round (the plan's review document, third round), on the signed-off
  design; T7 gathers its minor points. G1 to G7: a review of the repairs, by one fresh reviewer
  who read the specification, the architecture and a one-page plan of the repairs, and ran its
  own decks and scripts: the extracted core alone at tt with the core bench's stimulus and 5,
  10 and 20 pF of output coupling, at reltol 1e-4 and 1e-5; synthetic signals through
  measure.py (tones at and near the tank frequency, ramps, phase steps, bursts at the window's
  end, fast baseband steps, gated carriers with slow edges); the trim bench at three crossings;
  the driver's contact count from the drawn layout. It did not run a whole-IP record, the
  model bench, mismatch samples or the core bench with real sources, which was not built yet.
- U1 to U6: the fourth round (the plan's review document, fourth round), on the repairs as they
  landed, by one reviewer who read them and tried the measure's tests by mutation. U1 and U2
  wait for the spectrum's work and stand on signoff/pending; U3 to U6 are taken up here.
- W1: the VCO's start-up with ibias rising beside the supply ramp. W2 to W4: a review of its fix
  by one fresh reviewer who read the specification, the plan, a one-page note of the change and the
  changed netlists, and ran its own decks of the VCO group (schematic, 2026-12-24): start-up after
  ramps of 1 to 20 ns and after supply dips, device voltages in the kick, the operating point over
  the supply, AC from the supply to vbt, a 40-sample DC mismatch run at tt. It did not run the bias
  bench, mismatch at the slow corners or in transient, or the tail's noise.

Figures name their run. "Schematic" means every block from its netlist; "extracted core"
means the quad, commutator and driver from the drawn core's Magic extraction, the rest from
the schematic. `signoff sim` runs are `signoff sim CONFIG BENCH --corner C --samples 0` unless
samples are named. "CI run" is the clean-clone .ci/run of commit 8794caa (2026-12-23, extracted core);
"CI run 2" is the clean-clone .ci/run of commit 7b10a1f (2026-12-23), after the VCO's resizing, with
the model, the controller's benches, the flow and the trim row. "CI run 3" is the clean-clone .ci/run
of commit 7de50db (2026-12-23), after the carrier measure, the core's vss bus, the core bench's real
sources, the model's tuning fit and the trim's re-centring. "CI run 4" is the clean-clone .ci/run of
commit 50fa5df (2026-12-23), after the records' cost cut, the model's agreement on the skew, the
measure's new tests and the layout's path budget. "CI run 7" and "CI run 8" are two clean-clone .ci/run
runs of commit 08054a9 (2026-12-24), after the VCO tail's reference was copied x4 with a power-up
kick (W1); CI run 8 ran on a slower machine, and the figures read from CI run 7 (tx and vco at the
four corners, the bias rows, the model's agreement) came out the same in it. "CI run 9" is the clean-clone .ci/run of 76ac0c7 on the slower machine,
documents only on top of 08054a9, with every signoff figure equal to CI run 8's.
The runs named `make crossings, 2026-12-23`, `make vco-mismatch` of 2026-12-23 and the band-end
tables were made on 8794caa's design, before the VCO's resizing and the vco bench's settled runs (F1, doc/failures.md);
`make crossings` was run again on 0ef688a's design ("crossings run 2", below and in R12 and F1),
the other two were not.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 24 14 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - R1
     - A non-causal band-pass and envelope smear each output edge by about 110 ps, and the
       leakage window ended at the next gate's mid-swing crossing, so a correct circuit read
       -12 to -28 dBc. Pulse 16 had no window end.
     - serious
     - Demodulate against the tank period by period, use only periods wholly inside the
       window, end it at the next gate's 10% crossing, end pulse 16's where a 17th gate
       would rise.
     - measure.py known-answer cases (`make measure-test`); tx leak figure
     - 29 tests of measure.py passed (CI run 3). The carrier reading's last period now ends
       half a period before the next rise, as its running mean looks that far (T4, G2); the
       plain reading keeps the old end. tx at tt, extracted core: leak_dbc -111.09 dBc,
       leak_window_dbc -56.10 dBc (CI run 3). Holds.
   * - R2
     - The delay chain sat behind the clock gate, so bit 0 was never taken and the unreset
       polarity flop could sit at mid-rail. bits_ok read 15.
     - serious
     - Chain runs from the ungated clock, pol_drv and the fire latch reset from rst_n, the
       word's first bit differs from the reset state.
     - tx bits_ok at every corner
     - 16 at tt, slow_hot, slow_cold, fast_cold (CI run) and at the five crossings
       (`make crossings`, 2026-12-23), extracted core. Holds.
   * - R3
     - Silent devices in transient: the VCO started from round-off, tens of time constants
       late, and a tank that never started passed "90% of settled" at once.
     - serious
     - Seeded tank noise current sized from .noise, gain margin of 2.5 at slow_hot in the
       lowest band, a 0.2 V floor before start-up counts.
     - vco start-up at noise x1 and x0.1
     - Noise x1 against x0.1: 2.46 and 3.23 ns at tt, 0.77 ns apart against growth tau x
       ln 10 = 0.71 ns; 3.52 and 4.75 ns at slow_hot, 1.23 ns apart against 1.01 ns (vco, CI
       run 2). The plan's gain margin of 2.5 is not met: pair gm against tank loss at slow_hot is 1.56 in
       band 00 and 1.49 in band 11 at vtune's low end (small-signal AC run of the bench's
       setting, 2026-12-23, schematic, before the varactor grew from 42u to 64u); see D4. Start-up
       holds with 5.6 ns to spare at the corners (4.42 ns at slow_hot, CI run 2).
   * - R4
     - The tank amplitude was budgeted at twice what a current-switched pair gives, so the
       chain came out at 12 to 15 mV.
     - serious
     - Tank about 0.28 V a side, buffer gain 0.3, chain budget 33 mV.
     - vco tank and buffer amplitudes; tx amp_lo_mv
     - Superseded by R12 (amplitude over corners); see R12.
   * - R5
     - With the centre tap at vdd the tank peaks at vdd + A, and the varactor oxide saw
       about 1.7 V, beyond the models' 1.6 V limits.
     - serious
     - Swing of at most 0.3 V a side at fast_cold; varactors AC-coupled with an rppd bias;
       since R13, the centre tap fed through 120 ohm.
     - vco largest device voltages at fast_cold
     - vmax_device_v 1.416 V at fast_cold, varactor 1.247 V (vco, CI run 2); 1.427 to
       1.436 V under 16 mismatch samples on the design before the VCO's resizing (R13). Holds.
   * - R6
     - Bridge and cosim delays of 1 ns put pol after pend.
     - serious
     - Controller launches on clk's falling edge; bridge and cosim delays set; tx prints the
       set-up margin.
     - tx pol margins at trim codes 0 and 15; flow_setup_slow and flow_hold_fast
     - pol_setup at trim codes 0 and 15 at least 4.78 ns (fast_cold, code 0; tx, CI run) and
       at least 4.91 ns at the five crossings (`make crossings`, 2026-12-23). The flow, with pol
       held to settle by 0.6 ns after clk's rise and not to move before 2.5 ns after it and a 5%
       derate: setup slack 0.96 ns at slow, hold slack 0.12 ns at fast, and the pol paths 3.9 ns
       of setup and 2.4 ns of hold slack at slow (`signoff sim signoff/tyrgate.toml flow`,
       2026-12-23). Holds.
   * - R7
     - Separate held-off gates for the two dummies leave about -50 dBc uncancelled.
     - serious
     - One shared goff net from a replica of the gate driver.
     - netlist; tx leakage
     - ip/gate_quad.sp: xsc and xsd gates on goff; the drawn core's LVS matches it
       (`signoff run signoff/core.toml`, 2026-12-23). The model's block runs put the steady
       off residue that follows the commutator 109 to 123 dB under the on gain, and the part
       that does not 96 to 122 dB under it, over the four corners (model bench, CI run 2).
       Holds.
   * - R8
     - A 1 ps maximum step, five trim runs and every corner and sample made CI several
       CPU-hours.
     - serious
     - 2 ps maximum step, band from one VCO run, trim from one short run, one record per
       corner and sample.
     - CPU table in the README; .ci/run wall time
     - Whole .ci/run on a clean clone: 1289 s wall on 8 cores, 150 CPU-minutes (CI run);
       with the model, the controller's benches, the flow and the trim row 1312 s wall and
       152 CPU-minutes (CI run 2).
       Holds.
   * - R9
     - -55 dBc of 30 mV is near the error reltol 1e-4 allows.
     - moderate
     - Keep reltol 1e-4 and show that leak_dbc at tt moves by less than 1 dB with
       reltol / 10.
     - tolerance table (below)
     - leak_dbc moved 0.02 dB with reltol / 10 and 0.18 dB with a 0.5 ps step at the new
       settings (tx at tt, schematic core, 2026-12-22, table below), on the plain reading.
       At the carrier measure's level (T4) it moves 3.2 dB with reltol / 10 and a 1 ps step:
       the nominal figure sits at the simulator's floor, about 0.1 uV (section below); every
       other figure holds. Open at the new level, recorded; see G1.
   * - R10
     - The sample held on a and b at turn-off was inverted by the next polarity flip and
       passed into the window at -35 to -43 dBc.
     - serious
     - Restore on a and b with R.C of at most 0.15 ns.
     - tx leakage after a flip against after no flip
     - leak_flip_dbc against leak_noflip_dbc at the crossings: -58.07 / -57.26,
       -56.76 / -55.74, -56.76 / -57.23, -58.19 / -58.41, -55.16 / -55.25 dBc
       (`make crossings`, extracted core, 2026-12-23), on the plain reading. On the carrier
       reading the flip states read -111.09 / -111.93 dBc at tt, at the floor (CI run 3);
       the plain reading holds its -30 dBc project row. Holds.
   * - R11
     - Trim caps switched at their bottom plate floated in idle and made the first pulse
       about 1.5 ns wide at slow_hot.
     - serious
     - Trim switches on the signal side of each cap; the chain toggles every cycle.
     - pulse_gen width of pulse 1 against pulse 10, code 0
     - Equal to 0.01 ps at the five crossings (0.850, 0.645, 0.622, 0.877, 0.772 ns;
       `make crossings`, 2026-12-23). Holds.
   * - P1
     - Off band-bank plates floated and swung below vss.
     - minor
     - Plates held by rppd at vdd/2.
     - vco largest device voltages
     - vmax_bank_v 1.049 V at fast_cold (vco, CI run) and at most 1.068 V at the crossings
       (`make crossings`, 2026-12-23). Holds.
   * - P2
     - vsw had no source.
     - minor
     - Set by the chain bias (ip/bias.sp), decoupled; see V1.
     - netlist; bias bench
     - vsw 0.159 to 0.232 V at the crossings (bias bench, `make crossings`). Holds.
   * - P3
     - q and qb could flip before the quad gate had fallen at fast_cold.
     - minor
     - pol_drv is clocked by pend, after the gate is below vsw + Vth.
     - pulse_gen q margin
     - q_margin_ns 0.485, 0.201, 0.307, 0.488 and 0.306 ns at the crossings
       (`make crossings`, 2026-12-23). Holds; thinnest at fast MOS with slow passives, 1.32 V.
   * - P4
     - bits_ok of at least 16 passed a stray extra pulse.
     - minor
     - Count only expected slots, subtract any pulse in an idle slot, anchor the sign at the
       modulator (since R16, at a - b of the same periods).
     - measure.py cases
     - test_missing_pulse_and_stray_pulse_count_against passes (`make measure-test`). Holds.
   * - P5
     - The tank capacitance ratio left no room for band overlap.
     - minor
     - Design for a ratio of 1.6 or more.
     - vco overlap
     - overlap_mhz 213.0 to 272.8 MHz at the crossings (`make crossings`, 2026-12-23). Holds.
   * - S1
     - The two leakage rows judged the figure that the transmitter bench printed on the
       schematic core, so both rows could pass although the specification asks for the
       extracted core.
     - serious
     - The rows stayed pending until the core was drawn; tx now simulates the extracted core
       (signoff/tyrgate.toml's core cell has its layout) and prints leak_dbc from it.
     - leakage and leakage_mismatch on the extracted core
     - leak_dbc -54.31 to -58.63 dBc at the four corners and -56.07 dBc worst of 16 samples,
       extracted core (CI run). Holds.
   * - R12
     - The amplitude window did not hold the corner spread: amp_lo_mv 15.6 mV at slow_hot
       and 15.9 mV with slow MOS and fast passives, against 15 mV; 16 samples at tt spanned
       -1.0 to +2.0 dB.
     - serious
     - Buffer and driver biased from G + F - T (ip/bias.sp): a constant-gm reference on
       rppd, a copy of ibias, less a replica of the switches' gate drive; reference diodes
       of several units at L = 1u (doc/failures.md, "Bias and amplitude").
     - tx at every corner and the three crossings; tx at the band's ends; 16 samples at tt
     - Crossings (`make crossings`, extracted core, 2026-12-23): amp_lo_mv 24.35 to 39.31 mV,
       amp_hi_mv at most 40.82 mV. Band ends: 19.11 to 43.08 mV, 2.1 and 2.9 dB inside
       (tables below). Corners (CI run 2): 24.39 to 38.79 mV, amp_hi_mv at most 39.88 mV.
       16 samples at tt (CI run 2): 31.82 to 39.96 mV, -1.1 to +0.9 dB about the nominal.
       Crossings run 2 (`make crossings` on 0ef688a's design, extracted core, 14 min wall):
       amp_lo_mv 25.12 to 39.44 mV, amp_hi_mv at most 40.93 mV, every row met at the five
       crossings. Holds, at least 2.1 dB inside at every run; the band ends are not repeated
       on the resized VCO.
   * - R13
     - The VCO's switched tail left less margin than its own reference mismatch: 3 of 8
       samples over 10 ns of start-up at slow_hot, 3 of 8 over 1.6 V at fast_cold.
     - serious
     - Tail reference of four 1u/1u units and the tail built of the same unit; pair 160u;
       centre tap fed through 120 ohm of rppd (doc/failures.md, "VCO").
     - `make vco-mismatch`: 16 samples at slow_hot and fast_cold
     - slow_hot start-up 3.68 to 4.99 ns; fast_cold largest device voltage 1.425 to 1.436 V
       (`make vco-mismatch` on 8794caa's design, schematic, 2026-12-23, 49 min wall, 5590 s
       CPU). Before the chain bias merged the same run gave 3.70 to 3.95 ns and 1.427 to
       1.436 V; the wider start-up spread came with the merge, its cause not isolated.
       Holds, 5.0 ns and 164 mV to spare, on that design; not repeated after the VCO's
       resizing (the varactor 42u to 64u, F1).
   * - R14
     - The drawn core could undo the cancellation: an uncancelled femtofarad from bp or bn
       into a, b, mp, mn, gp or gn costs about -33 dBc.
     - serious
     - Drawn so that each of those nets sees bp and bn equally within 0.2 fF (layout/core.py).
     - sensitivity run; extracted couplings; core and tx leakage on the extracted core
     - 1 fF bp to a moves core.leak_dbc from -55.6 to -39.5 dBc; couplings equal to the
       extractor's last digit (tables below). Extracted leakage on the carrier reading:
       core.leak_dbc -108.67 to -115.83 dBc, tx.leak_dbc -100.23 to -115.18 dBc at the four
       corners, -87.53 dBc in the worst of 16 mismatch samples (CI run 3). Holds.
   * - R15
     - A 184 ns record took 162,000 time points at a 2 ps step: the noise source's 10 ps
       breakpoints and the XSPICE bridges' trtol of 1.
     - serious
     - Noise as a seeded PWL that stops at 4 ns; xtrtol = 7; klu; one trim run of four codes.
     - tolerance and CPU tables (below, README)
     - One tx run at tt 2.05 times cheaper (518 s to 253 s CPU), every figure inside R9's
       tolerances (table below). Short of the three-times aim.
   * - R16
     - bits_ok and phase_deg could not see an inverted polarity.
     - serious
     - Each pulse's phase is taken against (a - b) of the same periods and must lie within
       90 deg of the design's 130 deg (the driver's inversion and delay) for a 1, of the
       opposite for a 0; sign_error_deg is printed.
     - measure.py known-answer case with the output inverted
     - test_inverted_output_reads_no_bit passes: bits_ok 0, sign_error_deg 180. The older
       test_inverted_output_reads_the_same_phase_difference asserted phase_deg 180 only, the
       old definition's answer; its expectation changed with the definition (below).
       sign_error_deg at most 14.4 deg at the corners (CI run) and 12.5 deg at the
       crossings.
   * - V1
     - vsw moved from 0.3 V (a diode replica) to 0.2 V (an IR drop); reviewed by reading
       the netlist: no fault. The plan's review asked for vsw at every corner and the pulse
       generator bench on the same level.
     - minor
     - vco bench prints vsw_v at every corner; benches/pulse_gen.sp at 0.2 V.
     - vco vsw_v; bias bench vsw_v
     - vsw_v 0.195, 0.165, 0.160, 0.229 V at tt, slow_hot, slow_cold, fast_cold (vco, CI
       run); 0.159 to 0.232 V at the crossings (bias bench). Holds.
   * - D1
     - G + F - T could over-subtract at fast MOS and high supply, where T is largest: the
       reviewer's hand estimate put amp_lo_mv at 13 to 20 mV there.
     - serious (claimed)
     - None needed: not shown.
     - tx at fast_cold and at fast MOS with slow passives, 1.32 V
     - amp_lo_mv 39.31 mV at fast MOS with slow passives, 1.32 V (`make crossings`,
       2026-12-23); 38.18 mV at fast_cold (CI run). Not shown as a fault.
   * - D2
     - The buffer's bias could lose headroom at slow MOS, hot, with low resistors.
     - moderate (claimed)
     - None needed: not shown.
     - tx and vco at slow MOS with fast passives
     - amp_lo_mv 24.35 mV, vco buf_diff_min_mv 188.8 mV, vbb 0.875 V (`make crossings`,
       slow MOS with fast passives, 2026-12-23). Not shown as a fault.
   * - D3
     - A 2 ps step had not been shown converged for the record.
     - moderate
     - Run the record at 1 ps and 0.5 ps.
     - tolerance table (below)
     - leak_dbc -57.93 / -58.07 / -58.11 dBc at 2 / 1 / 0.5 ps, amplitudes within 1.0%.
       Holds.
   * - D4
     - The plan's gain margin of 2.5 at slow_hot (R3) is not met: 1.56 and 1.49.
     - moderate
     - Open: start-up is met with 5 ns to spare under mismatch; a wider pair costs tuning
       range (doc/failures.md). On signoff/pending as review-gm.
     - small-signal gm against loss at slow_hot; `make vco-mismatch`
     - 1.56 (band 00) and 1.49 (band 11), 2026-12-23. Open.
   * - D5
     - The off bank plates at fast_cold could reach the 1.6 V limit.
     - moderate (claimed)
     - None needed if shown below the limit.
     - vco vmax_bank_v at fast_cold and fast MOS with slow passives
     - vmax_bank_v 1.068 V at fast MOS with slow passives, 1.32 V (`make crossings`,
       2026-12-23) and 1.049 V at fast_cold (vco, CI run). Not shown as a fault.
   * - D6
     - The tank noise stops at 4 ns, perhaps before the tail's current is up at a slow
       corner, so the tank could still be in its start-up when the word is loaded.
     - moderate
     - tx fails a record whose tank holds under 0.9 of its amplitude at the load and prints
       tank_settled_share.
     - tx tank_settled_share at every corner
     - 0.9995 to 0.9998 at the crossings (`make crossings`, 2026-12-23). Holds.
   * - D7
     - The trim search's code for 1.0 ns is read off a line through four codes; outside their
       range it would be extrapolated.
     - minor
     - np.interp holds the end code; tx prints trim_clamped (1 where 1.0 ns lies outside codes
       0 to 15).
     - tx trim_clamped at every corner
     - 0 at the five crossings (`make crossings`, 2026-12-23); 1 at slow_cold (CI run,
       shortest width 0.981 ns) and at slow_cold in band 00 at vtune's foot (band-end run),
       where code 0 gives 1.002 ns. Holds: the widths stay in
       their rows; the trim range is tight at the slow end (doc/failures.md).
   * - D8
     - Headroom of the current-source devices is thin at 1.08 V with the centre tap's drop.
     - moderate (claimed)
     - None needed if the runs at 1.08 V hold.
     - vco and tx at slow_hot, slow_fastpass, fast_hot_low
     - start-up at most 3.44 ns and amp_lo_mv at least 24.35 mV at the 1.08 V
       crossings (`make crossings`, 2026-12-23). Not shown as a fault.
   * - D9
     - The plan's budgets (architecture) predate the chain bias and the VCO's centre-tap feed.
     - minor
     - doc/failures.md and the netlists' comments carry the changes; the README's results
       give the figures.
     - reading
     - Open: on signoff/pending as plan-budgets; no figure depends on it.
   * - E1
     - The VCO's low end at slow MOS with fast passives and 1.08 V: f_lo 7.212 GHz at 85 C and
       7.249 GHz at 0 C in the reviewer's deck (its own coil, no wire loads); the ends' combined
       spare, 2.4%, cannot hold the ~2% at each end that doc/failures.md claimed.
     - moderate
     - Run the vco bench, with the wire loads, at the two cases the reviewer named; keep them as
       corners of benches/crossings.toml.
     - vco at slow_fastpass_cold and fast_slowpass_low (`make crossings`)
     - With the bench's wire loads f_lo reads 7.040 GHz at slow MOS with fast passives,
       1.08 V, 0 C, and f_hi 8.332 GHz at fast MOS with slow passives, 1.08 V, 0 C
       (`make crossings`, 2026-12-23): 2.2% and 1.6% inside. Holds; the top end is thinner.
   * - E2
     - The switch replica T (two 2u/0.13u fingers) carries about 5.4 mV of threshold spread,
       which G + F - T amplifies 1.3 times at tt: the chain current's spread was 11.5% (one
       sigma, 40-sample DC run), about +-0.7 dB of amplitude per sigma.
     - minor
     - T's replica eight fingers and its resistor four times as wide, at the same current
       density (ip/bias.sp); the buffer's one-finger diode stays.
     - tx under 16 mismatch samples at tt (CI run)
     - tx, 16 samples at tt (CI run): amp_lo_mv -1.1 to +0.9 dB about the nominal, against
       -1.0 to +1.3 dB with the two-finger replica (16 samples, `signoff sim`, 2026-12-23,
       with the driver at 9 units). The reviewer's DC run was not repeated. Holds as a
       narrower spread.
   * - E3
     - The buffer's and driver's bias settle 13 to 16 ns after the supply ramp, behind F, which
       waits for ibias to charge the tail's gates; the bias start-up figure read the reference
       alone.
     - minor
     - The bias bench prints each output's start-up (startup_vbb_ns, startup_vbd_ns) with the
       tail connected; tx loads its word after the tank has settled and reads every pulse.
     - bias bench at every corner
     - startup_vbb_ns 10.7 ns and startup_vbd_ns 27.4 ns at tt, 8.4 to 14.0 ns and 22.4 to
       35.2 ns over the four corners (CI run 8); the crossings below. Holds as printed figures.
   * - E4
     - Documents lag the netlists: the plan's bias, coil and VCO rows and its power budget;
       doc/failures.md's xm0 entry and vsw review note; comments in vco.sp, vco_buf.sp and
       layout/core.py.
     - minor
     - doc/failures.md and the three comments corrected; the plan's architecture document is
       outside the project and stands on signoff/pending (plan-budgets).
     - reading
     - Comments and doc/failures.md corrected (2026-12-23). The plan's rows open.
   * - F1
     - The resized VCO (varactor 56u, xcfix 7.0u) read f_lo = 7.2216 GHz at slow MOS with fast
       passives, 1.08 V and 0 C (slow_fastpass_cold), over 7.2 GHz; the band's two ends span
       1.169 across the two crossings that push them, against 1.139 needed.
     - serious
     - Varactor 64u and xcfix 7.3u, which centre the ends between the two crossings; the crossings
       stay outside CI (`make crossings`) and are listed here.
     - vco at the five crossings
     - slow_fastpass_cold f_lo 7.102 GHz (1.4% inside), fast_slowpass_low f_hi 8.306 GHz (1.3%),
       slow_fastpass f_lo 7.045 GHz, fast_slowpass f_hi 8.334 GHz, every vco row met at each
       (`signoff sim benches/crossings.toml vco`, scratch copy, 2026-12-23, schematic), and
       the same in crossings run 2, where fast_hot_low reads 6.846 and 8.556 GHz. Holds with
       1.3% at the tightest end.
   * - F2
     - The model placed pend, where q flips, at the core run's mean delay after the clock, while
       the transistors' pend follows the trimmed chain's fall; at trim 15 the model's q flipped
       79 ps before the gate's fall, and width_lo read 1.000 against 1.092 ns.
     - moderate
     - pend is carried as an offset from the chain's fall (PEND_FROM_FALL_S), computed from the
       trim code in every cycle.
     - model bench; model record at trim 15
     - pend from the fall -16.9 ps at tt and -12.8 ps at fast_cold, q 0.34 and 0.23 ns after it
       (model fit on the stored block runs, 2026-12-23); the CI run's model rows below.
   * - F3
     - The settled runs are not quite settled: at slow_fastpass_cold band 11 at vtune 0.1 V reads
       7.22161 GHz at 7.5 to 11.5 ns and 7.21609 GHz at 50 to 60 ns (-0.076%, still moving), which
       the bench's 0.1% drift check cannot see.
     - minor
     - None: the tail moves f_lo by under 0.1%, against 1.3% or more to spare at the crossings.
     - reading
     - Open, minor.
   * - F4
     - After the supply ramp the vco group's current still rises at 60 ns (4.1 mA at 7.5 to
       11.5 ns, 7.2 mA at 50 to 60 ns, 8.74 mA settled) and the varactor gate still falls; no row
       reads how long power-up takes, and doc/failures.md's 31 ns for the driver's bias is not the
       whole story.
     - minor
     - None yet; the datasheet gives the power-up settling time as not measured.
     - a long supply-ramp run at each corner (not run)
     - Open, minor.
   * - T1
     - Each driver side's 2.2 mA returned through one 0.5 um metal1 bar to a side spine, and
       vss was pinned on one spine only: 5.2 and 11.8 ohm, which the capacitance-only
       extraction cannot see; on the schematic core they cost 1.76 dB and unbalanced the sides.
     - serious
     - Sources strapped in metal1 and metal2 into a 3 um vss bus under both drivers, joined
       spine to spine and stacked to metal5 between them, pinned under each driver; drains to
       a metal3 plate and column; layout/core.py computes each high-current path's wiring
       resistance from its shapes and the kit's typical sheet, via and contact resistances and
       stops above 0.5 ohm.
     - the printed resistances; amp at tt before and after
     - `make layout` (2026-12-23): sources to vss 0.252 ohm a side (0.117 of it the diffusion
       contacts, G5), drain to pin 0.296, rsil to vdd 0.020, vss pin to vss pin 0.178 ohm.
       Core bench at tt, schematic core, scratch copy: amp_mv 20.582 without wiring, 20.478
       with all six paths at their values before the contacts were counted (-0.044 dB; about
       -0.08 dB scaled to the present figures, not run), 16.802 with the old 5.2 and 11.8 ohm.
       Extracted core (capacitance only): 17.991 before, 17.808 mV after the redraw, -0.09 dB,
       from the straps' 29 fF more to vss. DRC, LVS and leakage_core clean, the layout slip
       caught (CI run 3). Holds.
   * - T2
     - Every figure is taken on the flat top of the tuning curve: at tt in band 10 Kvco falls
       from 2.55 to 0.03 GHz/V over vtune's reach, and a vtune source tied to vdd/2 hides
       -0.79 GHz/V of supply pushing.
     - serious
     - The varactor is re-centred with the modes, where the wake's frequency step depends on it.
     - a band-ends run outside CI
     - Open: signoff/pending, review-T2.
   * - T3
     - The model ignored vtune and vdd (7.667 GHz at vtune 0.1 V against the transistors'
       6.987 GHz), and its leakage terms were fitted to the windows of a run of the same blocks
       where the agreement row reads.
     - serious
     - f(band, vtune) and the tank amplitude fitted from sixteen 7 ns tuning runs at the corner;
       warnings outside the fitted vtune and vdd; leakage terms from a core run on a carrier
       source and from the circuit's time constants (the restore at a and b, the driver's
       output resistance with the 10 pF coupling), none from the compared windows.
     - the model at vtune 0.2 and 1.0 V against the transistors at tt; agree_db at the four
       corners
     - Model against transistors at tt (a scratch bench running the model bench's tuning runs
       and fit, `signoff sim`, 2026-12-23, schematic VCO): +0.48 to +0.94% at vtune 0.2 V,
       -0.05 to +0.16% at 1.0 V over the four bands (band 10: 7.161 against 7.119 GHz, 7.677
       against 7.679 GHz); the tank amplitude +2.3 to +2.7% and -1.4 to -2.9%. agree_db 6.18, 1.58, 4.20 and 9.41 dB at tt, slow_hot, slow_cold, fast_cold (CI
       run 3): missed, because both leakages then sat at the simulator's floor (T4, G1). Read on
       the skew since (U5): 0.23, 0.04, 0.26 and 0.39 dB (CI run 8), met.
   * - T4
     - A one-period phasor read the slope of the output coupling's recovery as carrier: the
       core bench read -55.04 dBc with 10 pF and -81.43 dBc with 100 pF, and 16 mismatch
       samples moved tx.leak_dbc by under 1.5 dB.
     - serious
     - measure.py and the core bench take off each point's centred running mean over one tank
       period before demodulating; the old reading stays printed as leak_window_dbc with a
       project row at -30 dBc in both configurations; the baseband at each gate edge and the
       measure's own floor (leak_floor_dbc) are printed.
     - known-answer tests; the core bench at 10 and 100 pF; the 16 samples' spread; R9's
       check at the new level
     - 29 known-answer tests of measure.py and 7 of the core bench's nutmeg code pass (CI run
       3): a 20 mV decay after a 36 mV pulse reads -96.3, -105.1 and -118.5 dBc for tau 0.5,
       1 and 2 ns, a -60 dBc tone on it -59.88 to -59.98 dB. Core bench at tt: -112.17 dBc with
       10 pF and -111.95 dBc with 100 pF (0.22 dB; the old reading -56.53 and -82.80 dBc;
       scratch copy, `signoff sim`, 2026-12-23). Four corners and the 16 samples below ("T4
       and G1"). The new figure sits at the simulator's floor. Fixed as a measure; see G1.
   * - T5
     - The core bench, which the locked core row reads, fed the core from ideal sources: the
       carrier through 200 ohm at vsw, 40 ps gate edges, vbd an ideal 183 uA copied from tt,
       vsw fixed at 0.2 V.
     - moderate
     - The bias block itself makes vbb, vbd and vsw from 50 uA; the buffer drives bp and bn
       through its real output network from a tank-like source; gate and goff come from a copy
       of pulse_gen's output stages and q, qb from pol_drv's output inverters, with the undrawn
       blocks' wire loads.
     - core.leak_dbc at the four corners with the real sources
     - core.leak_dbc -112.17, -108.67, -108.94 and -115.83 dBc at tt, slow_hot, slow_cold and fast_cold, each within 0.4 dB of its leak_floor_dbc; leak_window_dbc -56.53, -54.62, -55.65 and -58.80 dBc (CI run 3, extracted core); vsw 195, 165, 160 and 229 mV and vbd 553, 590,
       608 and 502 mV at tt, slow_hot, slow_cold, fast_cold, from the bias block (scratch runs
       of the same deck, 2026-12-23). Both planted faults caught (CI run 3). The copied gate
       stages give 61 and 53 ps edges at tt against pulse_gen's 72 to 83 ps, as their inputs
       are clean 40 ps edges. Holds.
   * - T6
     - The burst power-down's hazards: the tank's common-mode step at wake, the driver's gate
       coupling, the timing logic's clock asleep, the ibias reference counted apart.
     - serious
     - Built with the modes.
     - the modes bench's first-pulse, frequency-settling and sleep figures
     - Open: signoff/pending, mode-burst.
   * - T7
     - The minor points of the third round: the trim search read one pulse a code and held
       code 0 at both slow corners; the power row left the controller out; fire's hold in the
       flow's constraints did not describe pulse_gen's latch; the controller's bench checks
       the RTL against the model's idealised latch and pend.
     - minor
     - The chain's fixed capacitors 4.4u to 3.5u square and the trim capacitors 8% wider, so
       the reach spans the corners; each code read on two pulses (codes 0 and 15 since CI run 3, for CI's CPU budget, the same codes chosen at tt, slow_cold and fast_cold), its pins moved 5.5 ns before
       its edge; the datasheet adds the flow's controller power to tx.power_mw, labelled; fire
       held 0.5 ns past clk's rise, as the latch closes six inverters after it. The bench's
       idealised latch is left as it is.
     - tx trim_clamped at the corners and crossings; the flow's slack
     - trim codes 9, 4, 3 and 13 at tt, slow_hot, slow_cold, fast_cold, trim_clamped 0 (CI run 3);
       7, 8, 11, 7 and 7 at slow_fastpass, fast_slowpass, fast_hot_low, slow_fastpass_cold and
       fast_slowpass_low, trim_clamped 0 (tx at each, `signoff sim benches/crossings.toml`,
       2026-12-23). Flow: no violation, slack 0.96 (setup) and 0.28 (hold) at slow, 1.66 and 0.12 at fast ns (CI run 3). Total power at tt
       12.14 mW with the controller's 0.79 mW, the flow's estimate at its fast corner and
       default activity. The idealised latch: open, minor.
   * - G1
     - At nominal the new leak_dbc reads what the removal leaves of the bench's coupling
       recovery and the simulator's floor, not the circuit's carrier: the core alone at tt
       read leak_dbc within 0.4 dB of leak_floor_dbc, and -103.1, -114.0 and -120.4 dBc with
       5, 10 and 20 pF of output coupling. model.agree_db compares two such floors.
     - serious
     - leak_dbc is quoted with leak_floor_dbc beside it, as an upper bound where the two lie
       within a few dB; model_agreement is read on a stated skew (U5). A second
       pass of the running mean was tried on the tx record at tt: -110.5 against -111.0 dBc for
       one pass, so there the floor is the simulator's (R9 below), not the measure's.
     - the R9 check at the new level; leak_floor_dbc at the corners
     - tx leak_dbc moved 3.2 dB between reltol 1e-4 and 1e-5 at tt (below); the core bench,
       fed from real sources, moved 0.22 dB between 10 and 100 pF and 0.001 dB with reltol / 10
       (T4). Open: the carrier left at nominal is below what ngspice resolves in the whole-IP
       record.
   * - G2
     - The carrier reading's last period ends half a period before the next rise, as its
       running mean looks that far, and the first cut of the window reading ended there too: a
       -30 dBc burst confined to the last 0.15 ns read -36.4 dBc.
     - minor
     - leak_window_dbc keeps the window's old end at the next rise, with a test of a -40 dBc
       burst in the last 0.25 ns (reads -40.00). For leak_dbc no fix: the switches cannot pass
       carrier before the gate crosses vsw plus a threshold, after its 10% point.
     - tests/test_measure.py
     - Passes (CI run 3). Holds.
   * - G3
     - leak_floor_dbc understates the measure's error for a baseband step faster than a period:
       a 5 mV step with a 30 ps edge 3 ns after the fall, with no carrier, reads -27.9 dBc while
       the floor prints -42.7 dBc.
     - minor
     - None: the floor is stated as holding for baseband slower than about 0.3 ns; the records'
       recovery has a time constant near 1 ns.
     - the reviewer's synthetic case
     - Open, minor.
   * - G4
     - The edge baseband figures include the gated carrier's own mean over a period at its
       edges: up to 3.1 mV at the fall with no baseband at all and 150 ps edges.
     - minor
     - None: the figure is the period mean the plan defines; the records' 7 to 17 mV are well
       above it.
     - the reviewer's synthetic case
     - Open, minor.
   * - G5
     - layout/core.py left the diffusion contacts (17 ohm a cut) out of the source and drain
       paths, about 0.117 ohm a path.
     - minor
     - The contacts of each strip are counted from the PCell's shapes.
     - `make layout`
     - 0.252 and 0.296 ohm, under 0.5 (2026-12-23). Fixed.
   * - G6
     - The locked core row still read the plain one-period phasor.
     - minor
     - The core bench takes off the running mean in nutmeg, as measure.py does (T5's change).
     - core.leak_dbc against leak_window_dbc
     - Fixed (T4, T5).
   * - G7
     - tx.power_mw leaves the controller out, as it runs through d_cosim and draws no supply
       current.
     - minor
     - The datasheet gives the total with the flow's estimate beside tx.power_mw; the locked
       row's figure stays tx.power_mw.
     - doc/datasheet.md
     - 12.14 mW at tt with the controller's estimate, under 14 mW. Holds.
   * - U1
     - BPSK sends the data as it comes, so a constant or periodic word puts lines at fc +- n x
       120 MHz: 0xFFFF repeated on the model at tt gives about -43.6 to -40.6 dBm at 7.663 GHz
       against -41.3 dBm/MHz, and -62.3 and -68.5 dBm at 1.183 and 1.577 GHz against -85.3 dBm
       in 1 kHz in the GPS bands.
     - serious
     - Whiten the data with a scrambler restarted at each frame, long enough that the GPS-band
       lines stay 6 dB under their limit. Not built yet.
     - `make spectrum` with constant, alternating and random words
     - Open, on signoff/pending (review-U1).
   * - U2
     - The sample that a and b hold at each turn-off puts content below 3.1 GHz, never checked:
       random words on the model at tt, at the loads, peak at -76.85 dBm/MHz at 1.316 GHz against
       -75.3; the model has no rise-edge term; the EU's generic limits are exceeded below 1.6 GHz
       and in three other segments.
     - serious
     - A smaller turn-off sample in the circuit, the rise term in the model, every segment of
       both masks at the loads. Not built yet.
     - the spectrum's segment margins at tt, slow_hot and fast_cold and three carriers
     - Open, on signoff/pending (review-U2).
   * - U3
     - Each of seven changes to measure.py passed all 29 of its tests (leak_dbc from the first
       pulse, width_hi_ns as the least, leak_tail as the least, baseband_rise_mv doubled or read
       before the rise, RESIDUE_SPAN_NS or PHASE_SPAN_NS doubled), and core.sp's own measurement
       in nutmeg had no known answer.
     - serious
     - Unequal tone bursts, widths and baseband steps in both orders for every worst; a two-pulse
       ngspice deck that runs core.sp's measurement lines, cut from core.sp at test time, on
       behavioural sources with known answers; core.sp's window and rise on measure.py's
       definitions (doc/failures.md, Benches and tools). Each change is a patch in
       tests/faults/measure/, applied to a copy by tests/mutations.py.
     - `make mutations`: every patch must fail a test
     - 19 of 19 caught, the seven above and twelve in core.sp's measurement (`make mutations` on
       408cec9, 2026-12-23; the list below). 87 tests pass (CI run 8).
   * - U4
     - Each termination's far head reached metal3 through 9 via1 and 9 via2 cuts and about 0.5
       ohm of metal3, in the 2.2 mA path, and no printed line counted it; drain to pin was 0.52
       ohm at the kit's high-end values.
     - serious
     - A via field of 308 via1 and 308 via2 cuts from the head to a 6 um metal3 column, drain
       strips with 25 cuts each, the output pin on the drain plate; layout/core.py prints every
       segment at typical and high-end values and stops above 0.5 ohm at either.
     - layout/core.py's printout; DRC, LVS and the core's faults
     - Largest segment 0.265 ohm typical (drain to pin) and 0.476 ohm high end (the same); the
       far head 0.210 and 0.343 ohm (`make layout`, 2026-12-23, the table below). DRC, LVS and
       both faults clean, core.leak_dbc -114.48 to -109.72 dBc (CI run 8).
   * - U5
     - The model's agreement compared two simulator floors: both leak_dbc figures at -100 to
       -116 dBc, agree_db 6.18, 1.58, 4.20 and 9.41 dB, moving 3 dB with reltol.
     - serious
     - The row reads the agreement with 0.03 fF from bp to a added by the benches outside the
       IP, in the model bench's transistor record and in the core run the model takes its
       terms from; the clock feedthrough is read over the steady carrier (doc/failures.md,
       Model). The nominal comparison is printed under no row by `make model-floor`.
     - agree_db at the four corners; agree_floor_db beside it
     - agree_db 0.23, 0.04, 0.26 and 0.39 dB at tt, slow_hot, slow_cold and fast_cold (CI run 8);
       agree_floor_db below.
   * - U6
     - CI's cost sat at its ceiling: a clean-clone .ci/run of 333ffdb took 1843 s and 203
       CPU-minutes on 8 cores, tx's twenty runs 60% of it, so the modes' bench (about 40
       CPU-minutes) cannot fit under 200.
     - serious
     - Profiled (`make profile`); the band search's and trim run's lead cut to 8 ns, the
       record's word taken at the first clock fall, the digital decks' step left to the
       truncation error, the controller's bench at a 4 ps model step; a longer record step,
       higher gear orders, trapezoidal integration and a looser reltol tried and rejected (the
       study below).
     - three clean-clone runs' CPU, at most 150 CPU-minutes
     - CI runs 4, 5 and 6 (50fa5df, d02d9ea, 9cda2b8): 169.3, 154.3 and 149.9 CPU-minutes,
       25.2, 23.0 and 22.3 minutes of wall time; runs 5 and 6 carry the controller's 4 ps step.
       CI run 7 (08054a9, after W1's fix): 189.7 CPU-minutes, 28.4 minutes; CI run 8, the same
       commit on a slower machine: 428.5 CPU-minutes, 64.5 minutes. tx at tt before and after
       W1's fix, side by side: 798 and 814 s (`signoff sim`, 2026-12-24). CI run 9 (76ac0c7,
       documents only on top of 08054a9, the slower machine): 365.6 CPU-minutes, 55.9 minutes.
       Not held: ci-budget on signoff/pending.
   * - W1
     - With ibias ramped, the tail's 1.5 pF gate charged from 50 uA: start-up 15.4 to
       19.8 ns at slow_hot.
     - serious
     - ibias copied x4 into the tail's reference; 4 ns power-up kick.
     - vco startup_ns
     - 3.19 to 7.06 ns (CI runs 7 and 8).
   * - W2
     - A 20 ns supply dip to 0.5 to 0.8 V at slow_hot (band 00, vtune 0.1 V) kills the tank;
       it restarts in 10.7 to 12.0 ns, as the kick answers the size of vdd's rise.
     - major
     - None yet: a kick set by vr's level is taken up with the burst power-down's wake.
     - the reviewer's dip runs
     - Open, review-W2 on signoff/pending.
   * - W3
     - The copy's drains follow vdd: tail current 5.1% per 100 mV at tt (2.2% before), 5.3%
       low at slow_hot, 7.5% high at fast_cold; swing at slow_hot -0.75 dB.
     - minor
     - None: a 1u pmos lost 8% at slow_hot to headroom, and 1.08 V leaves no room to cascode.
     - tx amp_lo_mv at slow_hot
     - 22.41 mV, 3.5 dB over 15 mV (tx, signoff sim, 4dfe8e0; CI run 8).
   * - W4
     - Tail current mismatch 1.83% (one sigma, 40 samples at tt) against 1.20% before.
     - minor
     - None: no row reads the tail current under mismatch.
     - `make vco-mismatch`
     - 16 samples a corner (the runs of `make vco-mismatch`, 2026-12-24): start-up 6.77 to
       8.55 ns at slow_hot, 3.05 to 3.72 ns at fast_cold; device voltage at most 1.445 V.

U6: the records' cost
---------------------

Where one tx run and one model run spend their time (`make profile` on d02d9ea, 2026-12-24,
extracted core, the two benches side by side on an otherwise idle machine; ngspice's rusage for
each transient, read by benches/profile.py). Every transient runs at its largest
step, 2 ps, about 500 time points a ns in every part of the slot, 550 to 800 a ns while the tank's
seed noise runs; 89% of the CPU is device evaluation (the matrix load), at three Newton iterations
a time point.

.. list-table::
   :header-rows: 1

   * - Bench, transient
     - ns
     - Time points
     - Points a ns: lead-in, gate on, the ns after the fall, the rest of the window
     - CPU (s)
   * - tx, band search
     - 24.0
     - 13,227
     - 551 over the whole run
     - 13.2
   * - tx, trim run (codes 0 and 15, twice each)
     - 43.5
     - 23,002
     - 803, 539, 560, 512
     - 58.8
   * - tx, record
     - 167.7
     - 85,341
     - 548, 500, 500, 502
     - 225.4
   * - model, sixteen tuning runs
     - 16 x 7.0
     - 75,287 in all
     - 672 over each run
     - 74.6 in all
   * - model, core run on the skew
     - 76.8
     - 38,591
     - 510, 500, 500, 503
     - 84.9
   * - model, transistor record on the skew
     - 167.7
     - 85,341
     - as tx's record
     - 218.8

Before the cut the record was 176.0 ns (89,532 points; a lead-in of 34.6 ns before the first
gate), the trim run 51.8 ns (27,180) and the band search 28.0 ns (15,227), 352 s of CPU for one tx
run at tt on a quiet machine (`signoff sim`, 2026-12-23).

The study: tx at tt and fast_cold with 0.03 fF from bp to a added outside the IP, where leak_dbc
is resolved (scratch copies of benches/tx.py that read the setting from the environment, `signoff
sim signoff/tyrgate.toml tx`, 2026-12-23, extracted core, four to eight runs on the machine at
once). The step rows hold band and trim at the search's choice (band 10; trim 9 at tt, 13 at
fast_cold) and compare the record alone with its 2 ps run; the lead rows run the whole bench.
R9's tolerances: leak_dbc within 1 dB, amplitudes and widths within 1%, phase within 1 deg, band
frequency within 0.2%. Points and CPU are the record's, then the trim run's and the band search's.

.. list-table::
   :header-rows: 1

   * - Corner, setting
     - leak_dbc (dBc)
     - amp_lo / amp_hi (mV)
     - width_lo / width_hi (ns)
     - phase (deg)
     - band f (GHz)
     - Time points
     - CPU (s)
     - Verdict
   * - tt, today: 2 ps, 12 ns lead, word taken at the second clock fall
     - -70.94
     - 35.52 / 35.98
     - 1.004 / 1.027
     - 179.99
     - 7.667
     - 89,532; 27,180; 15,227
     - 288; 102; 18
     - reference
   * - tt, 8 ns lead for the band search and trim run, word taken at the first clock fall
     - -70.90 (+0.05)
     - +0.01% / -0.03%
     - +0.03% / 0.00%
     - 0.00
     - 0.00%
     - 85,341; 23,002; 13,227
     - 280; 83; 19
     - kept
   * - tt, record at 2.5 ps
     - -70.88 (+0.06)
     - -0.51% / -0.42%
     - +0.01% / +0.10%
     - +0.01
     - (held)
     - 71,955
     - 222
     - inside at tt, but see fast_cold
   * - tt, record at 3 ps
     - -70.93 (+0.01)
     - -1.21% / -1.14%
     - -0.25% / +0.23%
     - +0.01
     - (held)
     - 60,862
     - 206
     - rejected, amplitude
   * - tt, record at 3 ps, gear order up to 3
     - the same as 3 ps
     - -1.21% / -1.14%
     - -0.25% / +0.23%
     - +0.01
     - (held)
     - 60,862
     - 205
     - rejected: ngspice stays at order 2
   * - tt, record at 4 ps, gear order up to 4
     - -70.90 (+0.04)
     - -2.62% / -2.60%
     - -0.48% / +0.45%
     - +0.01
     - (held)
     - 50,533
     - 195
     - rejected, amplitude
   * - tt, record at 3 ps, trapezoidal
     - -70.90 (+0.04)
     - +0.30% / -0.09%
     - +0.23% / -0.58%
     - +0.01
     - (held)
     - 60,088
     - 201
     - rejected: baseband_rise_mv 7.27 to 1.98 mV, leak_window_dbc -0.77 dB
   * - tt, record at 2 ps, reltol 2e-4
     - -70.94 (0.00)
     - 0.00% / 0.00%
     - 0.00% / 0.00%
     - 0.00
     - (held)
     - 89,531
     - 267
     - no gain: 3.0 iterations a point
   * - fast_cold, today
     - -71.70
     - 38.34 / 38.85
     - 0.961 / 1.006
     - 179.99
     - 7.772
     - 89,534; 27,182; 15,224
     - 300; 96; 18
     - reference
   * - fast_cold, 8 ns lead, word taken at the first clock fall
     - -71.64 (+0.06)
     - -0.03% / +0.01%
     - +0.07% / 0.00%
     - 0.00
     - 0.00%
     - 85,343; 23,004; 13,224
     - 290; 90; 16
     - kept
   * - fast_cold, record at 2.5 ps
     - -71.65 (+0.05)
     - -0.39% / -0.43%
     - +1.25% / -0.54%
     - +0.01
     - (held)
     - 71,960
     - 226
     - rejected, width_lo
   * - fast_cold, record at 3 ps
     - -71.68 (+0.02)
     - -1.11% / -1.09%
     - -0.30% / +0.12%
     - +0.02
     - (held)
     - 61,343
     - 221
     - rejected, amplitude

Each pulse's width and peak move by about 20 ps and 0.5% from pulse to pulse with the carrier's
phase at the gate's edges, and width_lo and amp_lo are the least of 16, so a step that shifts the
simulated carrier's phase moves them more than the step's own error would. The record's CPU falls
more slowly than its points (3 ps: 32% fewer points, 23% less CPU), as the Newton iterations a
point rise from 3.0 to 3.3.

Kept: the band search's and trim run's lead cut from 12 to 8 ns (the tank reaches 90% in 3.1 to
4.4 ns at the corners), and the record's word taken at the first clock fall, while the tank starts,
so the first pulse comes 8.3 ns sooner; the record's settling check now reads the tank over the
slot before the first pulse. Together 8% fewer time points a tx run. The plain decks that carry no
carrier were held at the RF step by `.tran 2p` without a largest step: benches/trim.sp (91 s at
tt, run at four corners and four more for its fault) now runs with a 10 ps largest step, and
benches/pulse_gen.sp (361 s at tt), which no row reads and `signoff run` does not run, with klu,
xtrtol = 7 and a 5 ps one (doc/failures.md, Benches and tools). The controller's bench runs the
model at a 4 ps step, 32 samples a carrier period (48 s against about 100 s at tt, errors 0 and
1116 slots checked as before, its planted slip still caught). Not tried: fewer tuning runs in the model bench (the fit
of f and A over bands and vtune needs its sixteen points), and a kick in place of the seed noise
(the vco bench keeps trrandom, doc/failures.md). The model bench now runs one core run and one
transistor record on the skew; the nominal comparison, a second of each, runs under `make
model-floor` outside CI (U5).

U3: the measurement's planted faults
-------------------------------------

Each patch of tests/faults/measure/ (its first line says it is a deliberate test bug) applied to a
copy of benches/ and tests/, and the whole suite run there (`make mutations` on 408cec9,
2026-12-23). The unchanged copy passed its 87 tests. Against the tests before this round the seven
measure.py patches (a to g) each survived.

.. list-table::
   :header-rows: 1

   * - Patch
     - Planted fault
     - Result
     - First test that failed
   * - a
     - measure.py: leak_dbc from the first pulse
     - caught
     - test_tone_bursts_read_the_worst_pulse_in_both_orders[1]
   * - b
     - measure.py: width_hi_ns as the least
     - caught
     - test_widths_in_both_orders[0]
   * - c
     - measure.py: leak_tail_dbc as the least
     - caught
     - test_tail_reads_the_worst_pulse_in_both_orders[0]
   * - d
     - measure.py: baseband_rise_mv doubled
     - caught
     - test_baseband_step_at_the_rise_in_both_orders[0]
   * - e
     - measure.py: baseband_rise_mv read in the 1 ns before the rise
     - caught
     - test_baseband_step_at_the_rise_in_both_orders[0]
   * - f
     - measure.py: RESIDUE_SPAN_NS doubled
     - caught
     - test_residue_reads_the_last_ns_in_both_orders[0]
   * - g
     - measure.py: PHASE_SPAN_NS doubled
     - caught
     - test_phase_reads_the_central_half_ns
   * - h
     - core.sp: leak_dbc from the first pulse
     - caught
     - test_tones_read_the_worst_pulse[1]
   * - i
     - core.sp: baseband_rise_mv doubled
     - caught
     - test_tones_baseband_at_each_edge[0]
   * - j
     - core.sp: leak_tail_dbc from the first pulse
     - caught
     - test_tones_read_the_worst_pulse[1]
   * - k
     - core.sp: baseband_rise_mv read in the 1 ns before the rise
     - caught
     - test_tones_baseband_at_each_edge[0]
   * - l
     - core.sp: residue span doubled
     - caught
     - test_tones_read_the_worst_pulse[0]
   * - m
     - core.sp: phase span doubled
     - caught
     - test_phase_over_the_central_span
   * - n
     - core.sp: leak_floor_dbc from the first pulse
     - caught
     - test_decay_reads_its_known_residue_and_floor[1]
   * - o
     - core.sp: amp_mv from the first pulse
     - caught
     - test_tones_read_the_least_and_largest_pulse[1]
   * - p
     - core.sp: leak_dbc over the first phase offset only
     - caught
     - test_tones_read_the_worst_pulse[0]
   * - q
     - core.sp: the rise timed at half height
     - caught
     - test_tones_baseband_at_each_edge[0]
   * - r
     - core.sp: the window from fall + 1 ns, not the tank's next rise
     - caught
     - test_decay_reads_its_known_residue_and_floor[0]
   * - s
     - core.sp: the window read at quarter-period steps
     - caught
     - test_growing_tone_reads_at_the_last_whole_period

core.sp's measurement now takes measure.py's definitions of the window (from the tank's first
rising zero crossing at least 1 ns after the gate's 50% fall, in whole periods) and of the rise
(the gate's 10% point). Three differences stay, as the core bench's carrier is an ideal source at a
known fc and its demodulation runs on that phase rather than on the tank's crossings: its pulse
peak and edge baseband are the largest over quarter-period positions, so they read at or above
measure.py's tank-aligned periods; its phase is the plain phasor over four periods from 0.25 ns
after the rise; its gate_width_ns is the gate's own 10% to 50% span, not the envelope's
half-amplitude width. The figures at tt before and after the change: leak_dbc -112.17 and -114.53,
leak_residue_dbc -112.51 and -128.15, baseband_rise_mv 9.17 and 11.77 (now read from the 10%
point), amp_mv 31.370 and 31.374 dBc and mV (`signoff sim signoff/core.toml core --corner tt
--samples 0`, 2026-12-23, extracted core before the far-head via fields).

U4: every segment of the 2.2 mA path
-------------------------------------

layout/core.py's printout (`make layout` on 408cec9, 2026-12-23), each side; typical values from
the kit's typical interconnect technology file, high-end values from the Max column of the
SG13G2 Process Specification, sections 2.13 and 2.14, both at 27 C. "Before" is the previous
drawing, its unprinted segments computed from its geometry.

.. list-table::
   :header-rows: 1

   * - Segment
     - Before, typical / high end (ohm)
     - Now, typical / high end (ohm)
   * - vdd pin to the termination's head
     - 0.020 / 0.024
     - 0.020 / 0.024
   * - the termination's far head to the drain column
     - 2.247 / 4.734 (9 via1, 9 via2, 4 um of metal3), not printed
     - 0.210 / 0.343 (308 via1, 308 via2)
   * - drain column to the output pin
     - 0.486 / 0.569 (2 um of metal3), not printed
     - 0.222 / 0.260 (6 um of metal3)
   * - drain to the output pin
     - 0.296 / 0.519
     - 0.265 / 0.476
   * - sources to the vss pin
     - 0.252 / 0.313
     - 0.252 / 0.313
   * - one vss pin to the other
     - 0.178 / 0.210
     - 0.178 / 0.210

The limit applies to each segment; in series from the vdd pin to the output pin they add to 0.452
ohm at typical and 0.627 at high end, beside the termination's 50 ohm. Drain to pin has the least
margin at high end: the contacts and the one-cut-wide drain strips alone take 0.472 ohm. The
extraction after the change: a and b see 0.877 fF of bp and of bn each, as before, and mp, mn and
the driver's gates none; each output's capacitance to vss rose from 46.7 to 52.8 fF, about -0.02
dB of amplitude. core.leak_dbc before and after at tt, slow_hot, slow_cold and fast_cold: -112.17,
-108.67, -108.94, -115.83 and -112.13, -108.61, -108.89, -115.80 dBc; amp_mv 31.37, 25.27, 25.15,
29.78 and 31.29, 25.20, 25.09, 29.72 mV (`signoff run signoff/core.toml` on each drawing, core.sp's
measurement before U3's change).

U5: the model's agreement on the skew
-------------------------------------

0.03 fF from bp to a, added by the benches outside the IP, in the model bench's core run and in its
transistor record (CI run 4, extracted core), and the nominal comparison with no skew (`make
model-floor` on 408cec9, 2026-12-23). All in dBc except agree_db and agree_floor_db (dB).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - model leak_dbc, skew
     - -70.67
     - -69.42
     - -69.70
     - -71.23
   * - transistors' leak_dbc, skew
     - -70.90
     - -69.50
     - -69.78
     - -71.55
   * - agree_db (the row, at most 3)
     - 0.23
     - 0.08
     - 0.08
     - 0.32
   * - transistors' leak_floor_dbc, skew
     - -114.36
     - -112.91
     - -109.58
     - -106.95
   * - model leak_dbc, nominal
     - -104.69
     - -112.41
     - -106.88
     - -111.22
   * - transistors' leak_dbc, nominal
     - -109.32
     - -113.48
     - -108.99
     - -99.32
   * - transistors' leak_floor_dbc, nominal
     - -114.31
     - -113.07
     - -109.70
     - -108.01
   * - agree_floor_db (under no row)
     - 4.63
     - 1.07
     - 2.11
     - 11.90

On the skew the transistors' leakage stands 38 to 45 dB over their measure's floor. The first run on
the skew read 6.45 dB at tt: the model's clock feedthrough had taken the skew's steady carrier in
the core run's idle slots for a kick at each clock edge (doc/failures.md, Model). The model bench
takes its trim from the core run's codes, 14 at fast_cold where tx's search chose 13 in the same CI
run; the nominal records at fast_cold read -99.32 dBc at code 14 and -99.72 at code 13.

T4 and G1: leakage at the corners, old and new
----------------------------------------------

"Old" is the leakage row as it read before the baseband removal (CI run 2, 7b10a1f's design);
"new" is CI run 3, with leak_window_dbc, the same plain reading on the new design, beside it.
tx is the whole IP (extracted core, the rest schematic); core is the core bench, which before
T5 fed the core from ideal sources and now from the bias, the buffer and copies of the driving
stages. All figures in dBc.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - tx.leak_dbc, old
     - -56.51
     - -56.01
     - -55.61
     - -58.85
   * - tx.leak_dbc, new
     - -111.09
     - -115.18
     - -111.14
     - -100.23
   * - tx.leak_floor_dbc
     - -114.17
     - -114.89
     - -111.45
     - -109.75
   * - tx.leak_window_dbc
     - -56.10
     - -57.57
     - -55.61
     - -58.73
   * - core.leak_dbc, old
     - -55.04
     - -51.81
     - -52.89
     - -57.47
   * - core.leak_dbc, new
     - -112.17
     - -108.67
     - -108.94
     - -115.83
   * - core.leak_floor_dbc
     - -112.04
     - -108.45
     - -108.58
     - -115.64
   * - core.leak_window_dbc
     - -56.53
     - -54.62
     - -55.65
     - -58.80

The 16 mismatch samples at tt (CI run 3): leak_dbc -103.97 to -87.53 dBc, a spread of 16.4 dB,
against -57.03 to -56.30 dBc (0.7 dB) for the old reading in CI run 2; their leak_floor_dbc
-113.21 to -96.41 dBc, so in the worst sample the carrier stands about 9 dB over the floor;
leak_window_dbc -56.87 to -55.83 dBc; amp_lo_mv 31.56 to 39.68 mV, widths 0.954 to 1.032 ns,
bits_ok 16 in each. So mismatch now shows in the leakage row, where the quad's cancellation
leaves about -88 dBc; at nominal the carrier is under what the record resolves.

The baseband at the gate's edges in the tx records (CI run 3): the largest period mean within
1 ns after the rise is 7.27, 4.51, 5.97 and 6.54 mV (0.20, 0.19, 0.23 and 0.17 of the pulse
peak) and after the fall 15.26, 6.46, 9.21 and 16.85 mV (0.43, 0.27, 0.36 and 0.43) at tt,
slow_hot, slow_cold and fast_cold.

R9 at the carrier measure's level
---------------------------------

tx at tt, the same design, at the bench's settings and with reltol 1e-5 and a 1 ps largest step
(scratch copy of the bench, `signoff sim`, 2026-12-23, schematic core before the vss bus):

.. list-table::
   :header-rows: 1

   * - Setting
     - leak_dbc
     - leak_floor_dbc
     - leak_window_dbc
     - amp_lo / amp_hi (mV)
     - width_lo / width_hi (ns)
     - band f (GHz)
   * - reltol 1e-4, 2 ps
     - -111.04
     - -114.37
     - -56.19
     - 35.85 / 36.31
     - 1.004 / 1.027
     - 7.6673
   * - reltol 1e-5, 1 ps
     - -107.88
     - -114.64
     - -56.33
     - 36.01 / 36.52
     - 1.006 / 1.026
     - 7.6852

leak_dbc moves 3.2 dB, outside R9's 1 dB: at nominal the figure sits at the simulator's floor,
about 0.1 uV of carrier on 36 mV pulses, under ngspice's vntol of 1 uV, and 3 to 7 dB over the
measure's own floor. Every other figure stays inside R9's tolerances (amplitudes +0.45% and
+0.58%, widths +0.2% and -0.1%, leak_window_dbc 0.14 dB; the band frequency +0.23%, from the
halved step of the band search). The core bench, with ideal carrier timing and no controller,
moved 0.001 dB with reltol / 10 (T4).

R9, R15 and D3: tolerances and cost of one tx run
--------------------------------------------------

tx at tt on the schematic core (before the core was drawn), `signoff sim` in scratch copies of
the bench, 2026-12-22. "Old" is the record as it stood (trrandom noise over the whole record,
bridges at trtol 1, two trim runs); "new" is what the bench now runs (noise as a seeded PWL to
4 ns, xtrtol = 7, klu, one trim run of four codes). CPU is the run's user time. The tolerances
are R9's: leak_dbc within 1 dB, amplitudes and widths within 1%, phase within 1 deg, band
frequency within 0.2%.

.. list-table::
   :header-rows: 1

   * - Setting
     - leak (dBc)
     - amp_lo / amp_hi (mV)
     - width_lo / width_hi (ns)
     - phase (deg)
     - band f (GHz)
     - CPU (s)
   * - old, 2 ps
     - -57.94
     - 28.33 / 28.89
     - 0.967 / 1.018
     - 180.02
     - 7.7154
     - 518
   * - old, 2 ps, reltol / 10
     - -57.95
     - 28.65 / 29.20
     - 0.961 / 1.017
     - 179.97
     - 7.7193
     - 973
   * - new, 2 ps
     - -57.93
     - 28.43 / 28.98
     - 0.960 / 1.018
     - 180.01
     - 7.7068
     - 253
   * - new, 2 ps, reltol / 10
     - -57.95
     - 28.53 / 29.03
     - 0.960 / 1.018
     - 179.97
     - 7.7138
     - 416
   * - new, 1 ps
     - -58.07
     - 28.68 / 29.24
     - not kept
     - not kept
     - not kept
     - not kept
   * - new, 0.5 ps
     - -58.11
     - 28.71 / 29.24
     - 0.962 / 1.016
     - not kept
     - not kept
     - not kept

New against old: leak 0.01 dB, amplitudes +0.35% and +0.31%, widths -0.7% and 0.0%, phase
0.01 deg, band frequency -0.11%: inside every tolerance. New with reltol / 10: leak 0.02 dB,
amplitudes +0.35% and +0.17%, band frequency +0.09%. The old setting's own reltol / 10 moved
amp_lo by 1.1%, just outside 1%. The record fell from 161,979 to 89,533 time points. A 3 ps
step was tried and rejected (leak -64.8 dBc, width_lo 1.00 ns; doc/failures.md), and the VCO's
frequency runs keep their own 2 ps step. The cost fell 2.05 times, short of the three-times aim.

R12: band ends, crossings and mismatch
--------------------------------------

The band's ends: tx with the band and vtune fixed (scratch copies of the bench that read both
from the environment, `signoff sim ... tx --corner C`, extracted core, 2026-12-23, the design as
committed in 8794caa). vtune at 0.1 V and at vdd - 0.1 V lie beyond 7.2 and 8.2 GHz, so these
runs bracket the band the specification asks for; band 00 at vtune's foot is where the tank is
smallest. Every run read bits_ok 16. 2 dB inside 15 to 60 mV is 18.9 to 47.7 mV.

.. list-table::
   :header-rows: 1

   * - Corner, band, vtune
     - f (GHz)
     - amp_lo / amp_hi (mV)
     - leak_dbc
     - width_lo / width_hi (ns)
   * - tt, 11, 0.1 V
     - 6.89
     - 36.01 / 36.63
     - -55.02
     - 0.972 / 1.022
   * - tt, 00, vdd - 0.1 V
     - 8.54
     - 28.02 / 28.85
     - -57.76
     - 0.974 / 1.030
   * - slow_hot, 00, 0.1 V
     - 7.92
     - 19.33 / 19.43
     - -55.65
     - 0.981 / 0.986
   * - slow_hot, 01, vdd / 2
     - 7.98
     - 22.97 / 23.57
     - -54.77
     - 1.009 / 1.067
   * - slow_hot, 00, vdd - 0.1 V
     - 8.51
     - 20.67 / 21.13
     - -55.78
     - 0.956 / 1.015
   * - slow_cold, 00, 0.1 V
     - 7.98
     - 19.11 / 19.65
     - -55.71
     - 1.002 / 1.035 (trim_clamped 1)
   * - fast_cold, 11, 0.1 V
     - 6.95
     - 38.46 / 39.74
     - -57.52
     - 0.945 / 1.010
   * - fast MOS, slow passives, 1.32 V, 0 C; 11, 0.1 V
     - 6.62
     - 41.51 / 43.08
     - -55.16
     - 0.974 / 1.041

Before the driver took 14 bias units the same kind of run read 17.18 mV at slow_hot in band 00
at vtune's top and 18.11 mV (with 12 units) at its foot (doc/failures.md). The smallest
amplitude now has 2.1 dB to spare (slow_cold, band 00, vtune's foot), the largest 2.9 dB.

The crossings (`make crossings`, benches/crossings.toml, extracted core, 2026-12-23, 8794caa's
design; the core bench's column from a rerun of that bench alone after its driver reference
moved to 183 uA): every row met. The run took 14.5 min wall and 4640 s CPU, six at a time on
8 cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow MOS, fast passives, 1.08 V, 85 C
     - fast MOS, slow passives, 1.32 V, 0 C
     - fast MOS, 1.08 V, 85 C
     - slow MOS, fast passives, 1.08 V, 0 C
     - fast MOS, slow passives, 1.08 V, 0 C
   * - tx amp_lo_mv / amp_hi_mv
     - 24.35 / 24.70
     - 39.31 / 40.82
     - 30.75 / 31.48
     - 24.93 / 25.31
     - 31.85 / 32.96
   * - tx leak_dbc (tail / residue)
     - -57.26 (-57.26 / -90.40)
     - -55.74 (-55.74 / -90.58)
     - -56.76 (-56.76 / -91.32)
     - -58.19 (-58.19 / -88.85)
     - -55.16 (-55.16 / -93.82)
   * - tx width_lo_ns / width_hi_ns
     - 0.966 / 1.024
     - 0.935 / 0.986
     - 0.951 / 1.006
     - 0.983 / 1.037
     - 1.006 / 1.036
   * - tx phase_deg, bits_ok, sign_error_deg
     - 180.08, 16, 12.5
     - 180.14, 16, 0.9
     - 179.99, 16, 9.3
     - 180.04, 16, 9.1
     - 179.97, 16, 7.8
   * - tx power_mw, band, trim, trim_clamped
     - 11.33, 11, 4, 0
     - 11.05, 01, 6, 0
     - 12.36, 10, 9, 0
     - 9.54, 11, 4, 0
     - 9.10, 01, 5, 0
   * - tx pol_setup at codes 0 / 15 (ns)
     - 5.34 / 5.98
     - 4.91 / 5.72
     - 4.97 / 5.59
     - 5.37 / 6.01
     - 5.12 / 5.92
   * - vco f_lo / f_hi (GHz), overlap (MHz)
     - 7.055 / 8.776, 238.4
     - 6.567 / 8.360, 238.7
     - 6.923 / 8.601, 272.8
     - 7.040 / 8.737, 247.1
     - 6.574 / 8.332, 213.0
   * - vco startup_ns, vmax_device_v, vmax_bank_v
     - 3.23, 1.162, 0.818
     - 3.18, 1.402, 1.068
     - 3.44, 1.165, 0.836
     - 2.74, 1.172, 0.834
     - 3.42, 1.152, 0.867
   * - core leak_dbc, gain_db
     - -54.44, -18.13
     - -54.47, -10.81
     - -55.19, -15.80
     - -55.87, -17.86
     - -53.61, -14.18
   * - pulse_gen width code 0 / code 15 (ns)
     - 0.850 / 1.486
     - 0.645 / 1.446
     - 0.622 / 1.242
     - 0.877 / 1.509
     - 0.772 / 1.560
   * - bias startup_ns, vsw_v
     - 92.8, 0.163
     - 99.5, 0.232
     - 82.1, 0.179
     - 93.0, 0.159
     - 116.1, 0.175

The three crossings that the issue named stand first; the last two are the reviewer's cases
for the VCO's ends (E1). The 16 mismatch samples at tt are in the CI run (R12's row above).

R14: sensitivity and extracted couplings
----------------------------------------

Sensitivity: the core bench at tt with 1 fF added from bp to a (a scratch copy, schematic,
2026-12-22) moved core.leak_dbc from -55.6 to -39.5 dBc, and 2 fF to -34.2 dBc: about 16 dB for
the first femtofarad, so a 0.2 fF imbalance leaves the residue some 30 dB under the turn-off
tail. Extracted capacitance of each net to bp and to bn (`signoff extract signoff/core.toml
core`, build/extracted/core.spice, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Net
     - to bp (fF)
     - to bn (fF)
     - difference (fF)
   * - a
     - 0.877
     - 0.877
     - 0.000
   * - b
     - 0.877
     - 0.877
     - 0.000
   * - mp
     - 0
     - 0
     - 0
   * - mn
     - 0
     - 0
     - 0
   * - gp (xdrv_gp)
     - 0
     - 0
     - 0
   * - gn (xdrv_gn)
     - 0
     - 0
     - 0

Zero means no capacitor between the two nets in the extraction: Magic's coupling halo is
8 um, and the script keeps mp, mn, gp and gn farther than that from bp and bn metal. The
extracted leakage is set by the turn-off tail (leak_tail_dbc equals leak_dbc) while the steady
residue is 32 to 40 dB under it (crossings table above, and the CI run).

R16: the changed expectation
----------------------------

tests/test_measure.py's test_inverted_output_reads_the_same_phase_difference asserted that an
output inverted after the quad still reads phase_deg 180: under the old definition each sign's
pulses were compared only with their own mean, so the inversion was invisible and the test held
that answer. With the sign now taken against (a - b) of the same periods, the same case is
test_inverted_output_reads_no_bit and expects bits_ok 0 and sign_error_deg 180; phase_deg, a
difference between the two signs, still reads 180, and the test keeps that assertion.
