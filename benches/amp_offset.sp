amp chain input-referred offset with the offset loop settled and with it held open

* SUPPLIES
Vdd vdd 0 {vdd}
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
* Both inputs at the TX common mode and no data, so the loop cancels offset and nothing else.
Vcm cm 0 {vdd-0.4}
Vin_p src_p cm dc 0 ac 0.5
Vin_n src_n cm dc 0 ac -0.5
Rsp src_p in_p 50
Rsn src_n in_n 50
Rterm in_p in_n 100

.include $ROOT/spice/amp_chain.spice

* LOOP
* Rclose is a wire while the loop is closed. For the open-loop reading it is altered to 1 Tohm
* and Rhold ties both ctl pins to the settled ctl common mode instead.
Xchain in_p in_n out_p out_n ctl_p ctl_n bias_ctle bias_lim bias_inj vdd vss amp_chain
Xintegrator out_p out_n int_p int_n bias_int vdd vss offset_integrator
Xbuffer int_p int_n buffer_p buffer_n bias_buf vdd vss offset_buffer
Rclose_p buffer_p ctl_p 1m
Rclose_n buffer_n ctl_n 1m
Vhold hold 0 {0.6*vdd}
Rhold_p hold ctl_p 1e12
Rhold_n hold ctl_n 1e12

* LOAD
Cslicer_p out_p 0 80f
Cslicer_n out_n 0 80f

* MEASURES
.control
set num_threads=1
ac lin 1 10e6 10e6
let a_chain = mag((v(out_p)-v(out_n))/(v(in_p)-v(in_n)))
print a_chain
set a_chain = "$&a_chain"

op
let offset_residual_mv = abs(1000*(v(out_p)-v(out_n))/$a_chain)
let ctl_cm = (v(ctl_p)+v(ctl_n))/2
let int_diff_mv = 1000*(v(int_p)-v(int_n))
print offset_residual_mv int_diff_mv
set ctl_cm = "$&ctl_cm"

alter vhold dc=$ctl_cm
alter rclose_p = 1e12
alter rclose_n = 1e12
alter rhold_p = 1m
alter rhold_n = 1m
op
let raw_offset_mv = 1000*(v(out_p)-v(out_n))/$a_chain
print raw_offset_mv
.endc

.end
