.subckt bias vdd vss ibias vbt vbb vbd vsw
* bias: 50 uA from ibias into one diode; mirrors for the vco tail (vbt), the buffer (vbb),
* the driver (vbd) and the switch level (vsw). rppd is about 260 ohm/sq, cap_cmim 1.5 fF/um2.

* reference diode, also the vco tail gate: same L as the tail (48u/0.26u), so 24x gives ~1.2 mA
xm0 ibias ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* ~1 kohm (4 sq) into 0.94 pF: a 160 MHz pole keeps the diode's noise and the tail's kickback off vbt
xrbt ibias vbt vss rppd w=0.5u l=2u b=0
xcbt vbt vss cap_cmim w=25u l=25u

* pmos mirror, 10 uA a leg: 0.4u against the 2u diode takes a fifth of 50 uA
xmn1 pg ibias vss vss sg13_lv_nmos w=0.4u l=0.26u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
* L = 0.5u for output resistance, so the legs hold their current over their different diode levels
xmp0 pg pg vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* two units: 20 uA for the buffer's diode
xmp1 vbb pg vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.87p ad=0.58p ps=6.58u pd=4.58u
* one unit each: 10 uA for the driver's diode and for the switch level
xmp2 vbd pg vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp3 vsw pg vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* buffer bias: 20 uA in a 0.5u/0.13u diode; each 10u/0.13u buffer half mirrors it 20x, ~0.4 mA
xmbb vbb vbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* 0.6 pF holds vbb against the RF the buffer gates couple back through their 10 kohm feeds
xcbb vbb vss cap_cmim w=20u l=20u

* driver bias: 10 uA in one 1u/0.13u diode; the driver's pair is sized from it for ~1 mA a side
xmbd vbd vbd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcbd vbd vss cap_cmim w=20u l=20u

* switch level: 10 uA in a 64u diode runs it in weak inversion, so vsw sits near threshold
* (0.41 V in the slow_cold operating point) and the quad's switches see vdd - vsw of drive;
* 2.4 pF holds it against the RF
xmsw vsw vsw vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=9.28p ad=9.28p ps=72u pd=72u
xcsw vsw vss cap_cmim w=40u l=40u

* supply decoupling beside the mirrors, 0.6 pF
xcdd vdd vss cap_cmim w=20u l=20u
.ends bias
