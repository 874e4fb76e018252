.subckt amp_chain in_p in_n out_p out_n ctle_p ctle_n ctl_p ctl_n ibias_ctle ibias_lim ibias_inj vdd vss
Xctle in_p in_n ctle_p ctle_n ibias_ctle vdd vss ctle
Xlimiter ctle_p ctle_n out_p out_n ibias_lim vdd vss limiter
Xinjector ctl_p ctl_n ctle_p ctle_n ibias_inj vdd vss offset_injector
.ends
