.subckt wires_core vss a b mp mn gate goff q qb outp outn

* quad to commutator
ca a vss 8f
cb b vss 8f

* commutator to driver
cmp mp vss 8f
cmn mn vss 8f

* gate lines, each across two switches
cgate gate vss 15f
cgoff goff vss 15f

* polarity lines
cq q vss 10f
cqb qb vss 10f

* driver drains to the pad ring
coutp outp vss 20f
coutn outn vss 20f
.ends wires_core
