amp chain with the offset loop closed: settled state, residual, range and high-pass corner

.include $ROOT/spice/amp_chain.spice

* SUPPLIES
* The integrator and buffer have their own supply sources so their power can be read.
Vdd vdd 0 {vdd}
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
* Both inputs at the TX common mode, with a DC offset source split across the two sides.
Vcm cm 0 {vdd-0.4}
Vos_p src_p cm dc 0 ac 0.5
Vos_n src_n cm dc 0 ac -0.5
Rsp src_p in_p 50
Rsn src_n in_n 50
Rterm in_p in_n 100

* LOOP
* limiter out -> integrator in, int -> buffer in, buffer out -> ctl, all _p to _p.
Xchain in_p in_n out_p out_n ctl_p ctl_n bias_ctle bias_lim bias_inj vdd vss amp_chain
Xintegrator out_p out_n int_p int_n bias_int vdd_int vss offset_integrator
Xbuffer int_p int_n ctl_p ctl_n bias_buf vdd_buf vss offset_buffer

* LOAD
* Four StrongARM input pairs at about 15 fF a side each, plus 20 fF of route.
Cslicer_p out_p 0 80f
Cslicer_n out_n 0 80f

* SETTLING
* The transient starts from int_p 50 mV above and int_n 50 mV below the settled state.
.ic v(int_p)={0.6*vdd+0.05} v(int_n)={0.6*vdd-0.05}

* MEASURES
.control
set num_threads=1

op
let int_p_v = v(int_p)
let int_n_v = v(int_n)
let int_diff_mv = 1000*(v(int_p)-v(int_n))
let ctl_cm_v = (v(ctl_p)+v(ctl_n))/2
let out_cm_v = (v(out_p)+v(out_n))/2
let integrator_power_mw = -1000*v(vdd_int)*i(vdd_int)
let buffer_power_mw = -1000*v(vdd_buf)*i(vdd_buf)
print int_p_v int_n_v int_diff_mv ctl_cm_v out_cm_v integrator_power_mw buffer_power_mw

ac dec 40 10 1e9
let gain = db((v(out_p)-v(out_n))/(v(in_p)-v(in_n)))
meas ac midband_db find gain at=10e6
let edge_db = midband_db - 3
meas ac highpass_corner_hz when gain=edge_db rise=1
let a_chain = 10^(midband_db/20)
print a_chain
set a_chain = "$&a_chain"

* 30 mV at the ctle pins needs 60 mV at the source, because of the 50 ohm divider.
alter vos_p dc=0.03
alter vos_n dc=-0.03
op
let residual_30mv_uv = 1e6*(v(out_p)-v(out_n))/$a_chain
let int_diff_30mv_mv = 1000*(v(int_p)-v(int_n))
print residual_30mv_uv int_diff_30mv_mv

alter vos_n dc=0
dc vos_p -0.2 0.2 0.002
let input_mv = 1000*(v(in_p)-v(in_n))
let residual_mv = 1000*(v(out_p)-v(out_n))/$a_chain
meas dc range_low_mv find input_mv when residual_mv=-1 cross=1
meas dc range_high_mv find input_mv when residual_mv=1 cross=last
let range_low = abs(range_low_mv)
let range_high = abs(range_high_mv)
let injector_range_mv = range_low
if range_high < range_low
  let injector_range_mv = range_high
end
print injector_range_mv

alter vos_p dc=0
alter vos_n dc=0
tran 0.2u 400u
let int_error = v(int_p)-v(int_n)
meas tran int_error_start find int_error at=0
meas tran overshoot_mv min int_error from=0 to=400u
meas tran settle_1pct_us when int_error=0.001 fall=1
let overshoot_mv = -1000*overshoot_mv
let settle_1pct_us = 1e6*settle_1pct_us
print overshoot_mv settle_1pct_us
.endc

.end
