StrongARM slicer: input capacitance per side in reset and in evaluation
* SUPPLIES
Vdd vdd 0 {vdd}

* STIMULUS
* One slicer held in reset (clk low), one held in evaluation (clk high) after it decided in_p > in_n.
* A 1 mV AC source at 750 MHz on in_p gives the capacitance from the imaginary part of its current.
.param vcm=1.25
Vclk_low clk_low 0 0
Vclk_high clk_high 0 {vdd}
Vrp_src rp_src 0 DC {vcm+0.05} AC 1m
Vrn rn 0 {vcm-0.05}
Vep_src ep_src 0 DC {vcm+0.05} AC 1m
Ven en 0 {vcm-0.05}
Vrp_sense rp_src rp 0
Vep_sense ep_src ep 0

* DEVICES UNDER TEST
Xreset rp rn clk_low q_reset qb_reset vdd 0 strongarm
Xeval ep en clk_high q_eval qb_eval vdd 0 strongarm
Cq1 q_reset 0 6f
Cq2 qb_reset 0 6f
Cq3 q_eval 0 6f
Cq4 qb_eval 0 6f

* MEASURES
.control
set num_threads=1
ac lin 1 750e6 750e6
let cin_reset_ff = imag(i(Vrp_sense))/(2*pi*750e6*1e-3)*1e15
let cin_eval_ff = imag(i(Vep_sense))/(2*pi*750e6*1e-3)*1e15
print cin_reset_ff cin_eval_ff
.endc
.end
