* Termination, bias, amplifier chain, offset loop and signal detect
.subckt front_end in_p in_n lim_p lim_n sd iref ibias_dac vdd vss
xterm in_p in_n vdd vss termination
xbias iref ibias_ctle ibias_lim ibias_int ibias_buf ibias_inj ibias_dac ibias_sd vdd vss bias
xamp in_p in_n lim_p lim_n ctle_p ctle_n ctl_p ctl_n ibias_ctle ibias_lim ibias_inj vdd vss amp_chain

* OFFSET LOOP
xint lim_p lim_n int_p int_n ibias_int vdd vss offset_integrator
xbuf int_p int_n ctl_p ctl_n ibias_buf vdd vss offset_buffer

* SIGNAL DETECT
xsd ctle_p ctle_n sd ibias_sd vdd vss signal_detect
.ends front_end
