# Review table

One row for each finding of the plan's design review (doc/design_review.rst). Figures are from the schematic, from `signoff run signoff/tyrgate.toml` or `signoff sim signoff/tyrgate.toml BENCH --corner CORNER` on 2026-12-22, as named.

| finding | test or run | latest result | status |
|---|---|---|---|
| R1 | `make measure-test` (tests/test_measure.py); tx at tt | 15 tests passed (2026-12-22, after the wrdata change); tx at tt prints leak_schematic_dbc = -56.7 dBc from periods wholly inside each window | holds at tt |
| R2 | tx at tt, word's first bit 1 against pol_drv's reset state 0 | bits_ok = 16 (signoff run, tt) | holds |
| R3 | vco at tt, noise x1 and x0.1 in the lowest band | signoff sim vco tt before the tail change: start-up 3.11 ns and 4.17 ns, 1.06 ns apart, against growth tau x ln 10 = 0.96 ns | holds at tt |
| R4 | vco tank and buffer amplitude; tx amp_lo_mv | tt tank 316 to 695 mV differential over bands and vtune, buffer at least 154 mV; tx amp_lo_mv 24.5 mV at tt | tt holds; slow corners pending |
| R5 | vco largest device voltages | tt: tank node 1.59 V, varactor 1.45 V, bank 1.13 V; fast_cold: tank node 1.73 V against the vss bulk | open at fast_cold (pending review-R5-fast-cold) |
| R6 | tx pol set-up margin at pend, trim codes 0 and 15 | tt: 5.04 ns and 5.74 ns; fast_cold 4.78 ns and 5.38 ns | holds |
| R7 | netlist: SC and SD share goff | ip/gate_quad.sp, xsc and xsd gates on goff | holds |
| R8 | CPU table in the README | tx run 9.7 min at tt, vco run 1.3 min | clean-clone .ci/run not run yet |
| R9 | reltol comparison of leak_dbc | not run; belongs to the corners work | pending |
| R10 | tx at tt, leakage after a flip against after no flip | -56.7 dBc after a flip, -57.4 dBc after no flip | holds |
| R11 | pulse_gen at tt, code 0, pulse 1 against pulse 10 | 0.700 ns and 0.700 ns (signoff sim pulse_gen tt) | holds at tt; slow_hot belongs to the corners work |
