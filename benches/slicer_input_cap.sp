StrongARM slicer: input capacitance per side in reset and in evaluation, and clock pin charge
* SUPPLIES
Vdd vdd 0 {vdd}

* STIMULUS
* One slicer held in reset (clk low), one held in evaluation (clk high) after it decided in_p > in_n.
* A 1 mV AC source at 750 MHz on in_p gives the capacitance from the imaginary part of its current.
* The common mode is the amp chain's output at ss, the lowest of the corners.
.param vcm={vdd-0.56}
Vclk_low clk_low 0 0
Vclk_high clk_high 0 {vdd}
Vrp_src rp_src 0 DC {vcm+0.05} AC 1m
Vrn rn 0 {vcm-0.05}
Vep_src ep_src 0 DC {vcm+0.05} AC 1m
Ven en 0 {vcm-0.05}
Vrp_sense rp_src rp 0
Vep_sense ep_src ep 0
* A third slicer's clock pin driven rail to rail, for the charge a clock buffer delivers
Vck_src ck_src 0 PWL(0 0 1n 0 1.04n {vdd} 3n {vdd} 3.04n 0)
Vck_sense ck_src ck 0
Vcp cp 0 {vcm+0.05}
Vcn cn 0 {vcm-0.05}

* DEVICES UNDER TEST
Xreset rp rn clk_low q_reset qb_reset vdd 0 strongarm
Xeval ep en clk_high q_eval qb_eval vdd 0 strongarm
Xclock cp cn ck q_clock qb_clock vdd 0 strongarm
* deserializer and bbpd data pins
Cq1 q_reset 0 16f
Cq2 qb_reset 0 16f
Cq3 q_eval 0 16f
Cq4 qb_eval 0 16f
Cq5 q_clock 0 16f
Cq6 qb_clock 0 16f

* MEASURES
.control
set num_threads=1
ac lin 1 750e6 750e6
let cin_reset_ff = imag(i(Vrp_sense))/(2*pi*750e6*1e-3)*1e15
let cin_eval_ff = imag(i(Vep_sense))/(2*pi*750e6*1e-3)*1e15
print cin_reset_ff cin_eval_ff
tran 2p 5n
let vsup = v(vdd)[0]
meas tran charge_rise integ i(Vck_sense) from=0.9n to=2.9n
meas tran charge_fall integ i(Vck_sense) from=2.9n to=4.9n
let cclk_rise_ff = 1e15*charge_rise/vsup
let cclk_fall_ff = -1e15*charge_fall/vsup
print cclk_rise_ff cclk_fall_ff
.endc
.end
