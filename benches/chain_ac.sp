amp chain alone: ctle peaking, ctle and limiter gain, limiter swing

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* BIAS
* Each block takes 20 uA into its ibias pin, from a source with 10 Mohm shunt.
Ictle vdd bias_ctle 20u
Rctle vdd bias_ctle 10meg
Ilim vdd bias_lim 20u
Rlim vdd bias_lim 10meg
Iinj vdd bias_inj 20u
Rinj vdd bias_inj 10meg

* CONTROL
* Both ctl pins are held equal near the offset buffer's output common mode (1.2 V at tt), so the
* injector is balanced and carries its own bias current into the ctle loads.
Vctl_p ctl_p 0 {0.65*vdd}
Vctl_n ctl_n 0 {0.65*vdd}

* STIMULUS
.param vcm={vdd-0.4}
Vcm cm 0 {vcm}
Vp src_p cm dc 0 ac 0.5
Vn src_n cm dc 0 ac -0.5
Rsp src_p in_p 50
Rsn src_n in_n 50
Rterm in_p in_n 100

* CHAIN
Xchain in_p in_n out_p out_n ctle_p ctle_n ctl_p ctl_n bias_ctle bias_lim bias_inj vdd vss amp_chain

* LOAD
* Four StrongARM inputs at 15 fF a side while evaluating (6.5 fF in reset), plus 20 fF of route.
Cslicer_p out_p 0 80f
Cslicer_n out_n 0 80f

* MEASURES
.control
set num_threads=1
op
let ctle_cm_v = (v(ctle_p)+v(ctle_n))/2
let out_cm_v = (v(out_p)+v(out_n))/2
print ctle_cm_v out_cm_v

ac dec 40 1e3 1e10
let ctle_db = db((v(ctle_p)-v(ctle_n))/(v(in_p)-v(in_n)))
let limiter_db = db((v(out_p)-v(out_n))/(v(ctle_p)-v(ctle_n)))
let chain_db = db((v(out_p)-v(out_n))/(v(in_p)-v(in_n)))
meas ac ctle_dc_db find ctle_db at=1e3
meas ac ctle_750_db find ctle_db at=750e6
meas ac limiter_dc_db find limiter_db at=1e3
meas ac chain_dc_db find chain_db at=1e3
meas ac chain_750_db find chain_db at=750e6
let ctle_peaking_db = ctle_750_db - ctle_dc_db
print ctle_peaking_db ctle_dc_db limiter_dc_db chain_dc_db chain_750_db

* SWING
* Vp alone sweeps +-1 V, which is +-0.5 V at the ctle pins, enough to switch the limiter fully.
dc vp -1 1 0.01
let out_diff = v(out_p)-v(out_n)
let limiter_swing_mvppd = 1000*(vecmax(out_diff) - vecmin(out_diff))
print limiter_swing_mvppd
.endc

.end
