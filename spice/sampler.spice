* Ring, clock buffers, slicers, deserialisers and phase detector
.subckt sampler lim_p lim_n band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2
+ fine1 fine0 cdr_en dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout7 eout6 eout5 eout4
+ eout3 eout2 eout1 eout0 clk_div4 iref vdd vss
xring band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ictl
+ ck_p3 ck_p2 ck_p1 ck_p0 ck_n3 ck_n2 ck_n1 ck_n0 iref iscale vring vdd vss ring

* CLOCK BUFFERS
* Stages 1 and 3 carry dummy buffers so that every ring stage sees the same load.
xck0 ck_p0 ck_n0 ck0 ck180 vdd vss clock_buffer
xck1 ck_p1 ck_n1 ck45 ck225 vdd vss clock_buffer
xck2 ck_p2 ck_n2 ck90 ck270 vdd vss clock_buffer
xck3 ck_p3 ck_n3 ck135 ck315 vdd vss clock_buffer

* SLICERS
xsd0 lim_p lim_n ck0 d0 d0b vdd vss strongarm
xse0 lim_p lim_n ck90 e0 e0b vdd vss strongarm
xsd1 lim_p lim_n ck180 d1 d1b vdd vss strongarm
xse1 lim_p lim_n ck270 e1 e1b vdd vss strongarm

* DESERIALISERS
xdiv ck0 clk_div2 clk_div4 vdd vss divider
xdeven d0 e0 ck0 clk_div2 clk_div4 dout6 dout4 dout2 dout0 eout6 eout4 eout2 eout0 vdd vss
+ deserializer
xdodd d1 e1 ck180 clk_div2 clk_div4 dout7 dout5 dout3 dout1 eout7 eout5 eout3 eout1 vdd vss
+ deserializer

* PHASE DETECTOR
xpd d0 e0 d1 e1 ck0 cdr_en ictl iscale vring vdd vss bbpd
.ends sampler
