* tank and control routing of the vco, estimated
.subckt wires_vco vss tp tn vtune band1 band0
ctp tp vss 15f
ctn tn vss 15f
cvtune vtune vss 10f
cband1 band1 vss 5f
cband0 band0 vss 5f
.ends wires_vco
