termination differential return loss at the die pad

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* STIMULUS
* The TX legs carry 0.5 V ac in antiphase, 1 V differential, so gamma = 2*v(pad_p,pad_n) - 1.
Vtx_p tx_p 0 dc {vdd-0.4} ac 0.5
Vtx_n tx_n 0 dc {vdd-0.4} ac 0.5 180
Rtx_p tx_p pad_p 50
Rtx_n tx_n pad_n 50

* PAD AND ESD
Cpad_p pad_p vss 200f
Cpad_n pad_n vss 200f

* TERMINATION
Xterm pad_p pad_n vdd vss termination

* AMPLIFIER CHAIN
* The whole chain loads the pad, so the ctle sees its real limiter, injector and wiring.
Ictle vdd bias_ctle 20u
Rctle bias_ctle vss 1meg
Ilim vdd bias_lim 20u
Rlim bias_lim vss 1meg
Iinj vdd bias_inj 20u
Rinj bias_inj vss 1meg
Vctl ctl 0 {0.6*vdd}
Xchain pad_p pad_n out_p out_n ctle_p ctle_n ctl ctl bias_ctle bias_lim bias_inj vdd vss amp_chain
.include $ROOT/spice/amp_chain.spice

* SLICER INPUTS
* Four StrongARM inputs at 15 fF a side while evaluating (6.5 fF in reset), plus 20 fF of route.
Cslicer_p out_p vss 80f
Cslicer_n out_n vss 80f

* MEASURES
.control
set num_threads=1
ac dec 100 10e6 750e6
let rl = -db(2*(v(pad_p)-v(pad_n))-1)
let return_loss_db = -1
meas ac return_loss_db min rl from=10e6 to=750e6
if return_loss_db <= 0
  echo "error: return_loss_db measure found no value"
end
.endc

.end
