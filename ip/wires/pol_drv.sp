.subckt wires_pol_drv q qb vss
* q and qb run as a matched pair to the commutator
cq q vss 10f
cqb qb vss 10f
.ends wires_pol_drv
