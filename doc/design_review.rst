Design review
=============

The plan was reviewed before any circuit existed, by reading the requirements and the plan
and working concrete cases through it. Nothing was simulated in the review itself. A second
reading of the plan added case S1. Each case below held for the plan, and the plan carries
its fix. doc/review.md gives the latest result of each test.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A non-causal band-pass and envelope smear each output edge by about 110 ps, and the
       leakage window ended at the next gate's mid-swing crossing, so a correct circuit read
       -12 to -28 dBc. Pulse 16 had no window end.
     - serious
     - Demodulate against the tank period by period, use only periods wholly inside the
       window, end it at the next gate's 10% crossing, end pulse 16's where a 17th gate
       would rise.
     - measure.py known-answer cases; tx leak figure
   * - R2
     - The delay chain sat behind the clock gate, so bit 0 was never taken and the unreset
       polarity flop could sit at mid-rail. bits_ok read 15.
     - serious
     - Chain runs from the ungated clock, pol_drv and the fire latch reset from rst_n, the
       word's first bit differs from the reset state.
     - tx function_typ
   * - R3
     - Silent devices in transient: the VCO started from round-off, tens of time constants
       late, and a tank that never started passed "90% of settled" at once.
     - serious
     - Seeded tank noise current sized from .noise, gain margin of 2.5 at slow_hot in the
       lowest band, a 0.2 V floor before start-up counts.
     - vco start-up at noise x1 and x0.1
   * - R4
     - The tank amplitude was budgeted at twice what a current-switched pair gives, so the
       chain came out at 12 to 15 mV.
     - serious
     - Tank about 0.28 V a side, buffer gain 0.3, chain budget 33 mV.
     - vco tank and buffer amplitudes; tx amp_lo_mv
   * - R5
     - With the centre tap at vdd the tank peaks at vdd + A, and the varactor oxide saw
       about 1.7 V, beyond the models' 1.6 V limits.
     - serious
     - Swing of at most 0.3 V a side at fast_cold; varactors AC-coupled with an rppd bias.
     - vco largest device voltages at fast_cold
   * - R6
     - Bridge and cosim delays of 1 ns put pol after pend.
     - serious
     - Controller launches on clk's falling edge; bridge and cosim delays set; tx prints the
       set-up margin.
     - tx pol margins at trim codes 0 and 15; flow slack rows
   * - R7
     - Separate held-off gates for the two dummies leave about -50 dBc uncancelled.
     - serious
     - One shared goff net from a replica of the gate driver.
     - netlist; tx leakage
   * - R8
     - A 1 ps maximum step, five trim runs and every corner and sample made CI several
       CPU-hours.
     - serious
     - 2 ps maximum step, band from one VCO run, trim from at most three short runs, one
       record per corner and sample.
     - CPU table in the README; .ci/run wall time
   * - R9
     - -55 dBc of 30 mV is near the error reltol 1e-4 allows.
     - moderate
     - Tighten tolerances until leak_dbc at tt moves by less than 1 dB with reltol / 10.
     - reltol comparison (with the corners work)
   * - R10
     - The sample held on a and b at turn-off was inverted by the next polarity flip and
       passed into the window at -35 to -43 dBc.
     - serious
     - Restore on a and b with R.C of at most 0.15 ns.
     - tx leakage after a flip against after no flip
   * - R11
     - Trim caps switched at their bottom plate floated in idle and made the first pulse
       about 1.5 ns wide at slow_hot.
     - serious
     - Trim switches on the signal side of each cap; the chain toggles every cycle.
     - pulse_gen width of pulse 1 against pulse 10, code 0
   * - P1
     - Off band-bank plates floated and swung below vss.
     - minor
     - Plates held by rppd (later at vdd/2, see doc/failures.md).
     - vco largest device voltages
   * - P2
     - vsw had no source.
     - minor
     - Diode-connected replica in bias, decoupled.
     - netlist
   * - P3
     - q and qb could flip before the quad gate had fallen at fast_cold.
     - minor
     - pol_drv is clocked by pend, after the gate is below vsw + Vth.
     - pulse_gen q margin
   * - P4
     - bits_ok of at least 16 passed a stray extra pulse.
     - minor
     - Count only expected slots, subtract any pulse in an idle slot, anchor the sign at the
       modulator.
     - measure.py cases
   * - P5
     - The tank capacitance ratio left no room for band overlap.
     - minor
     - Design for a ratio of 1.6 or more.
     - vco overlap
   * - S1
     - The two leakage rows judge the figure that the transmitter bench prints, and that bench
       ran on the schematic core, so both rows could pass although the specification asks
       for the extracted core.
     - serious
     - Until the core is drawn and extracted the bench prints its leakage as
       leak_schematic_dbc, so the two rows have no figure and stay on the pending list.
     - tx at tt prints leak_schematic_dbc only; leakage and leakage_mismatch pending
