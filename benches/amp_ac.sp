amp chain small-signal gain, ctle peaking and output common mode

.include $ROOT/spice/amp_chain.spice

* SUPPLIES
* The chain has its own supply source, so its power leaves out the bias and the buffer.
Vdd vdd 0 {vdd}
Vdd_chain vdd_chain 0 {vdd}
Vss vss 0 0

* BIAS
* Each block takes 20 uA into its ibias pin, from a source with 10 Mohm shunt.
Ictle vdd bias_ctle 20u
Rctle vdd bias_ctle 10meg
Ilim vdd bias_lim 20u
Rlim vdd bias_lim 10meg
Iinj vdd bias_inj 20u
Rinj vdd bias_inj 10meg
Ibuf vdd bias_buf 20u
Rbuf vdd bias_buf 10meg

* STIMULUS
.param vcm={vdd-0.4}
Vcm cm 0 {vcm}
Vp src_p cm dc 0 ac 0.5
Vn src_n cm dc 0 ac -0.5
Rsp src_p in_p 50
Rsn src_n in_n 50
Rterm in_p in_n 100

* HOLD
* The buffer inputs sit at the integrator common mode, so the injector is balanced
* and carries its own bias current into the ctle loads.
Vhold hold 0 {0.6*vdd}
Xbuffer hold hold ctl_p ctl_n bias_buf vdd vss offset_buffer

* CHAIN
Xchain in_p in_n out_p out_n ctl_p ctl_n bias_ctle bias_lim bias_inj vdd_chain vss amp_chain

* LOAD
* Four StrongARM input pairs at about 15 fF a side each, plus 20 fF of route.
Cslicer_p out_p 0 80f
Cslicer_n out_n 0 80f

* MEASURES
.control
set num_threads=1
op
let ctle_cm_v = (v(xchain.ctle_p)+v(xchain.ctle_n))/2
let out_cm_v = (v(out_p)+v(out_n))/2
let chain_power_mw = -1000*v(vdd_chain)*i(vdd_chain)
print ctle_cm_v out_cm_v chain_power_mw

ac dec 40 1e3 1e10
let ctle_db = db((v(xchain.ctle_p)-v(xchain.ctle_n))/(v(in_p)-v(in_n)))
let limiter_db = db((v(out_p)-v(out_n))/(v(xchain.ctle_p)-v(xchain.ctle_n)))
let chain_db = db((v(out_p)-v(out_n))/(v(in_p)-v(in_n)))
meas ac ctle_dc_db find ctle_db at=1e3
meas ac ctle_750_db find ctle_db at=750e6
meas ac ctle_peak_db max ctle_db
meas ac limiter_dc_db find limiter_db at=1e3
meas ac limiter_750_db find limiter_db at=750e6
meas ac chain_dc_db find chain_db at=1e3
meas ac chain_750_db find chain_db at=750e6
let ctle_peaking_db = ctle_750_db - ctle_dc_db
let residual_loss_db = 5.0 - ctle_peaking_db
let a_chain = 10^(chain_dc_db/20)
print ctle_peaking_db residual_loss_db a_chain

* SWING
* Vp alone sweeps +-1 V, which is +-0.5 V at the ctle pins, enough to switch the limiter fully.
dc vp -1 1 0.01
let out_diff = v(out_p)-v(out_n)
let limiter_swing_mvppd = 1000*(vecmax(out_diff) - vecmin(out_diff))
print limiter_swing_mvppd
.endc

.end
