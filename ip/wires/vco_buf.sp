* buffer outputs to the quad, estimated
.subckt wires_vco_buf vss bp bn
cbp bp vss 20f
cbn bn vss 20f
.ends wires_vco_buf
