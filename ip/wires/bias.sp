* bias nets across the chip, estimated
.subckt wires_bias vss vbt vbb vbd vsw
cvbt vbt vss 10f
cvbb vbb vss 20f
cvbd vbd vss 20f
cvsw vsw vss 20f
.ends wires_bias
