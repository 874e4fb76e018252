* nitideye receiver slice
.subckt rx_slice in_p in_n band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2
+ fine1 fine0 cdr_en dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout7 eout6 eout5 eout4
+ eout3 eout2 eout1 eout0 clk_div4 sd iref vdd vss
xfe in_p in_n lim_p lim_n sd iref ibias_dac vdd vss front_end
xsamp lim_p lim_n band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ cdr_en dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout7 eout6 eout5 eout4 eout3 eout2
+ eout1 eout0 clk_div4 ibias_dac vdd vss sampler
.ends rx_slice
