# Design failures

Each entry gives what failed, its cause and the fix. Entries marked open are still on signoff/pending or in the review table.

## VCO

**Bands did not overlap.** The first cut left holes of up to 116 MHz between adjacent bands at tt (vco bench). The varactor, biased with its gate on vtune and its source and drain on vss, moved the differential tank capacitance by only 44 fF over vtune's reach, while one bank step was 55 fF. The varactor was re-biased (below) and resized, and the bank step cut to about 40 fF. The bench now reads 260 MHz of overlap at tt.

**Varactor oxide over the model limit.** With the gate on vtune and the channel on vss, the gate reached 1.93 V against the bulk at tt, beyond the 1.6 V VGS and VGB limits of the lv models. The varactor's source and drain now sit on vtune and its gate is AC-coupled from the tank and biased at vdd/2 from an rppd divider, so vgs spans -0.5 V to +0.5 V before the swing. The gate now peaks at 1.45 V at tt and 1.57 V at fast_cold.

**Bank plates held at vdd.** An off bank plate held at vdd through rppd rose to 1.55 V with the coupled swing. Each plate is now held at vdd/2 by an rppd divider from the inverted band bit. The plates peak at 1.13 V at tt, and the divider carries no current when the bank is on.

**Tuning too strong after the re-bias.** The re-biased varactor swung the tank by 110 fF and band 00 reached 10.1 GHz. Its width was halved and the fixed capacitor enlarged, which gives 6.81 to 8.68 GHz at tt.

**Tank drain over the drain-bulk limit at fast_cold (open).** With the centre tap at vdd, a tank node peaks at vdd plus its swing. The tail current was cut from about 1.8 mA to 1.2 mA, but band 00 at vtune's top still peaks at 1.73 V at fast_cold, against 1.6 V. The swing there is set by the coil's parallel loss at 8.7 GHz. An amplitude set per band, or a lower centre-tap level, is the next step.

**Slow start-up in the lowest band at slow_hot (open).** Band 11 at vtune's low end starts in 13.2 ns at slow_hot and settles at only 225 mV differential, so the pair's gain margin over the tank loss is small there. vco_startup is pending.

**The first vco deck did not run.** The plain ngspice deck looped over band codes in its control section and stopped on invalid vectors after the first transient. It was replaced by a command bench that writes one deck a setting and measures with the same period-by-period routine as the transmitter.

## Pulse generator and polarity driver

**Delay chain too corner-sensitive.** A chain of plain inverters moved the pulse width far more than the 4-bit trim could recover. The chain now sets its delay with rppd and cap_cmim, whose spread is smaller than the MOS drive's.

**Polarity outputs crossed apart.** q and qb crossed with unequal skew, so the commutator briefly shorted a to b. The output drivers were resized so both cross near vdd/2.

**Gate edges slow (open).** The quad's gate driver was enlarged, but at slow_hot its edges are still 80 ps and 71 ps. This needs the drawn core's real load before it is tuned further.

**Trim range tight at the corners (open).** At slow_hot code 0 already gives 1.01 ns, and at fast_cold code 15 only 1.11 ns, so the target 1.0 ns sits at the ends of the range.

## Core

**Driver current above the mirror ratio.** The driver draws 2.34 mA a side where the mirror ratio gives 1 mA, because of the narrow-width effect in the unit diode and the driver's higher drain voltage. It was kept for gain; the power row still holds.

**Held sample through the output coupling.** The 10 pF off-chip coupling of the load stretched the decay of the sample held at turn-off. The restore resistors on a and b were cut from 840 ohm to 480 ohm.

**Amplitude short at the slow corners with a 200 ohm source.** With the buffer's source impedance the core gave 11.1 to 11.5 mV at the slow corners in its own bench. The buffer's output impedance must come down to about 100 ohm (open, amplitude_low at the slow corners).

## Benches and tools

**alterparam takes no expression.** ngspice's alterparam accepts a value or a vector reference, so the core bench writes the value into a vector first.

**Control-block parameters.** Parameters used inside a control section need `.csparam`.

**Controller reset in Icarus.** d_cosim passes only changes to Icarus, so a reset held low from time zero was never seen. The tx bench raises rst_n after 4 ns, which gives Icarus an edge.

**Repeated time points in a record.** At slow_hot the tx record held one time three times at a clock breakpoint, and measure.py stopped on it. measure.py now keeps the first of equal times and still fails on a time that goes back. Not rerun at slow_hot yet.

**Operating point failed at slow_cold.** A trim run's operating point failed on the supply node. tx.py now retries such a run from a 1 ns supply ramp with every node at zero, and prints how many runs needed it (ramp_starts). Not rerun at slow_cold yet.
