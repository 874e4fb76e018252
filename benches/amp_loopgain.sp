offset loop gain by voltage injection at the buffer input

.include $ROOT/spice/amp_chain.spice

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
Vcm cm 0 {vdd-0.4}
Rsp cm in_p 50
Rsn cm in_n 50
Rterm in_p in_n 100

* LOOP
* The injection sources carry no DC, so the operating point is the closed loop's. The buffer
* input is a gate, so the return ratio -v(int)/v(test) is the loop gain.
Xchain in_p in_n out_p out_n ctl_p ctl_n bias_ctle bias_lim bias_inj vdd vss amp_chain
Xintegrator out_p out_n int_p int_n bias_int vdd vss offset_integrator
Vtest_p test_p int_p dc 0 ac 0.5
Vtest_n test_n int_n dc 0 ac -0.5
Xbuffer test_p test_n ctl_p ctl_n bias_buf vdd vss offset_buffer

* LOAD
Cslicer_p out_p 0 80f
Cslicer_n out_n 0 80f

* MEASURES
.control
set num_threads=1
op
ac dec 40 0.01 1e10

* GAINS
let loop = -(v(int_p)-v(int_n))/(v(test_p)-v(test_n))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let integrator = (v(int_p)-v(int_n))/(v(xintegrator.avg_p)-v(xintegrator.avg_n))
let averaging = (v(xintegrator.avg_p)-v(xintegrator.avg_n))/(v(out_p)-v(out_n))
let buffer = (v(ctl_p)-v(ctl_n))/(v(test_p)-v(test_n))
let forward = (v(out_p)-v(out_n))/(v(ctl_p)-v(ctl_n))
let integrator_db = db(integrator)
let averaging_db = db(averaging)
let averaging_deg = 180/pi*cph(averaging)
let forward_db = db(forward)
meas ac t_dc_db find loop_db at=0.01
meas ac a_int_db find integrator_db at=0.01
let buffer_db = db(buffer)
meas ac a_buf_db find buffer_db at=0.01
meas ac forward_dc_db find forward_db at=0.01
meas ac crossover_hz when loop_db=0
meas ac loop_deg_c find loop_deg when loop_db=0
let phase_margin_deg = 180 + loop_deg_c
let t_dc = 10^(t_dc_db/20)
let a_int = 10^(a_int_db/20)
print t_dc a_int phase_margin_deg

* POLES
* The integrator pole is where the loop is 3 dB down. The two averaging poles come from the
* -90 degree point of the RC network, where w0^2 = p1*p2 and |H| = 1/(w0*(1/p1+1/p2)).
let edge_db = t_dc_db - 3
meas ac integrator_pole_hz when loop_db=edge_db
meas ac f90_hz when averaging_deg=-90
meas ac averaging_f90_db find averaging_db when averaging_deg=-90
let f_sum = f90_hz/10^(averaging_f90_db/20)
let root = sqrt(f_sum*f_sum/4 - f90_hz*f90_hz)
let averaging_pole1_hz = f_sum/2 - root
let averaging_pole2_hz = f_sum/2 + root
let forward_edge_db = forward_dc_db - 3
meas ac forward_pole_hz when forward_db=forward_edge_db
let pole_ratio = averaging_pole1_hz/crossover_hz
print averaging_pole1_hz averaging_pole2_hz pole_ratio

* STABILITY
* Loop polynomial (1+s/wi)(1+s/w1)(1+s/w2)(1+s/wf) + T_DC = a4 s^4 + a3 s^3 + a2 s^2 + a1 s + a0.
let ti = 1/(2*pi*integrator_pole_hz)
let t1 = 1/(2*pi*averaging_pole1_hz)
let t2 = 1/(2*pi*averaging_pole2_hz)
let tf = 1/(2*pi*forward_pole_hz)
let a4 = ti*t1*t2*tf
let a3 = ti*t1*t2 + ti*t1*tf + ti*t2*tf + t1*t2*tf
let a2 = ti*t1 + ti*t2 + ti*tf + t1*t2 + t1*tf + t2*tf
let a1 = ti + t1 + t2 + tf
let a0 = 1 + t_dc
let routh_first = a3*a2/(a4*a1)
let routh_second = a3*a2*a1/(a4*a1*a1 + a3*a3*a0)
let w = 2*pi*crossover_hz
let model_margin_deg = 180 - 180/pi*(atan(w*ti) + atan(w*t1) + atan(w*t2) + atan(w*tf))
print routh_first routh_second model_margin_deg
.endc

.end
