.subckt wires_pulse_gen gate goff pend vss
* gate and goff run side by side to the quad, equal length
cgate gate vss 10f
cgoff goff vss 10f
cpend pend vss 4f
.ends wires_pulse_gen
