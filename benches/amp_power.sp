amp chain and offset loop power, block by block

* SUPPLIES
* Each leaf has its own supply source. The wiring is that of amp_chain and the closed loop.
Vdd vdd 0 {vdd}
Vdd_ctle vdd_ctle 0 {vdd}
Vdd_lim vdd_lim 0 {vdd}
Vdd_inj vdd_inj 0 {vdd}
Vdd_int vdd_int 0 {vdd}
Vdd_buf vdd_buf 0 {vdd}
Vss vss 0 0

* BIAS
Ictle vdd bias_ctle 20u
Rctle vdd bias_ctle 10meg
Ilim vdd bias_lim 20u
Rlim vdd bias_lim 10meg
Iinj vdd bias_inj 20u
Rinj vdd bias_inj 10meg
Iint vdd bias_int 20u
Rint vdd bias_int 10meg
Ibuf vdd bias_buf 20u
Rbuf vdd bias_buf 10meg

* STIMULUS
Vcm cm 0 {vdd-0.4}
Rsp cm in_p 50
Rsn cm in_n 50
Rterm in_p in_n 100

* LOOP
* The injector draws its current through the ctle loads, so it is read at its own ground
* source, less the 20 uA of its bias diode.
Xctle in_p in_n ctle_p ctle_n bias_ctle vdd_ctle vss ctle
Xlimiter ctle_p ctle_n out_p out_n bias_lim vdd_lim vss limiter
Xinjector ctl_p ctl_n ctle_p ctle_n bias_inj vdd_inj vss_inj offset_injector
Vss_inj vss_inj 0 0
Xintegrator out_p out_n int_p int_n bias_int vdd_int vss offset_integrator
Xbuffer int_p int_n ctl_p ctl_n bias_buf vdd_buf vss offset_buffer

* LOAD
Cslicer_p out_p 0 80f
Cslicer_n out_n 0 80f

* MEASURES
.control
set num_threads=1
op
let injector_power_mw = 1000*v(vdd)*(i(vss_inj) - 20e-6)
let ctle_power_mw = -1000*v(vdd)*i(vdd_ctle) - injector_power_mw
let limiter_power_mw = -1000*v(vdd)*i(vdd_lim)
let integrator_power_mw = -1000*v(vdd)*i(vdd_int)
let buffer_power_mw = -1000*v(vdd)*i(vdd_buf)
print ctle_power_mw limiter_power_mw injector_power_mw integrator_power_mw buffer_power_mw
.endc

.end
