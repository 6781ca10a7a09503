.subckt ctrl_io vdd vss clk rst_n load data15 data14 data13 data12 data11 data10 data9 data8
+ data7 data6 data5 data4 data3 data2 data1 data0 ready pol fire

* the model card ctrl_core (d_cosim) is written by the deck, which knows where the build is
* bridge delays and edges are set here because the xspice defaults are 1 ns

* inputs
aread [clk rst_n load data15 data14 data13 data12 data11 data10 data9 data8
+ data7 data6 data5 data4 data3 data2 data1 data0]
+ [dclk drst_n dload d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] ctrl_read
.model ctrl_read adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* controller
actrl [dclk drst_n dload d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [dready dpol dfire] ctrl_core

* outputs
adrive [dready dpol dfire] [ready pol fire] ctrl_drive
.model ctrl_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p

.ends ctrl_io
