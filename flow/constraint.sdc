current_design nitideye_logic

# CLOCKS
set div_period 5.333
set ref_period 10.667

create_clock -name clk_div4 -period $div_period [get_ports clk_div4]
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# WORD INPUTS
# The window comes from the rows word_setup and word_hold (1.0 ns each), not from one lane run,
# so the routed logic holds for any slice that meets those rows. The words are captured on the
# falling edge of clk_div4, and 4.33 ns is the period less word_setup.
set word_inputs [get_ports {dout[*] eout[*]}]
set_input_delay -clock clk_div4 -clock_fall -min 1.0 $word_inputs
set_input_delay -clock clk_div4 -clock_fall -max 4.33 $word_inputs

# REGISTER INTERFACE
# The host drives the register port from ref_clk and may take 30 % of the period.
set register_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_input_delay -clock ref_clk -min 0.0 $register_inputs
set_input_delay -clock ref_clk -max [expr {0.3 * $ref_period}] $register_inputs

# The read data is registered, and the host has 30 % of the period to take it.
set_output_delay -clock ref_clk -min 0.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock ref_clk -max [expr {0.3 * $ref_period}] [get_ports {reg_rdata[*]}]

# CONTROL OUTPUTS
# The band and fine codes and cdr_en feed the slice's DACs and switches, and the status levels
# go to the host. Each is registered in its own domain and given 30 % of that clock's period.
set ref_outputs [get_ports {band[*] cdr_en locked failure[*]}]
set_output_delay -clock ref_clk -min 0.0 $ref_outputs
set_output_delay -clock ref_clk -max [expr {0.3 * $ref_period}] $ref_outputs

set div_outputs [get_ports {fine[*] word[*] word_valid}]
set_output_delay -clock clk_div4 -min 0.0 $div_outputs
set_output_delay -clock clk_div4 -max [expr {0.3 * $div_period}] $div_outputs

# RESET
# rst_n is asserted asynchronously and released through reset_sync in each domain, so its port
# path has no timing to meet. The synchronised resets are timed for recovery and removal.
set_false_path -from [get_ports rst_n]

# SIGNAL DETECT
# sd comes from the front end with no clock and enters through a sync_bit in ref_clk. It is cut
# only where the netlist has the port.
if {[llength [get_ports -quiet sd]] > 0} {
  set_false_path -from [get_ports sd]
}

# CROSSINGS
# The flattened netlist keeps the register names of the RTL (sync_bit.stage becomes
# cdr_enable_sync.stage$_DFF_PN0_), so every instance of sync_bit, reset_sync and cdc_word is
# found by name. A pattern that finds nothing stops the flow, because the crossing would go
# unconstrained.
proc crossing_pins {description patterns} {
  set pins [get_pins -quiet $patterns]
  if {[llength $pins] == 0} {
    error "no $description found by [join $patterns {, }]"
  }
  return $pins
}

set synchroniser_stages [crossing_pins "first synchroniser stage" {*.stage$*/D}]
set gray_endpoints [crossing_pins "Gray count sampler" {*.gray_stage[*/D}]
set held_endpoints [crossing_pins "handshake target" {*.target_data[*/D *.target_data$*/D}]
set held_registers [get_cells -quiet {*.held[* *.held$*}]
if {[llength $held_registers] == 0} {
  error "no held word of cdc_word found"
}

# The first stage of sync_bit may go metastable and needs no timing. The first flop of
# reset_sync takes a constant, and its asynchronous reset comes from rst_n.
set_false_path -to $synchroniser_stages

# A ref_clk sample reads one Gray code or its neighbour only while the spread of the bit delays
# stays under one code period (a clk_div4 cycle) and one sampling period. The spread is at most
# the bound, so the bound is the shorter period. Synthesis merges the top Gray bit with the top
# binary bit, so the paths start at the clock and not at the gray registers.
set gray_bound [expr {min($div_period, $ref_period)}]
set_max_delay $gray_bound -ignore_clock_latency -from [get_clocks clk_div4] -to $gray_endpoints
set_min_delay 0.0 -ignore_clock_latency -from [get_clocks clk_div4] -to $gray_endpoints

# The target loads the held word at least two target cycles after the request toggles, so the
# word must arrive within two cycles of the target clock. One period of the faster clock serves
# both directions and leaves a target cycle for the clock skew that -ignore_clock_latency hides.
set held_bound [expr {min($div_period, $ref_period)}]
set_max_delay $held_bound -ignore_clock_latency -from $held_registers -to $held_endpoints
set_min_delay 0.0 -ignore_clock_latency -from $held_registers -to $held_endpoints

set bounded_endpoints [concat $gray_endpoints $held_endpoints]

# In OpenSTA an asynchronous clock group outranks set_max_delay and would cut the bounded paths.
# Every other path between the domains is cut by a false path to the capturing domain's register
# pins and output ports, leaving out the bounded endpoints.
set bounded [dict create]
foreach pin $bounded_endpoints {
  dict set bounded $pin 1
}
foreach {launch capture outputs} [list \
    clk_div4 ref_clk [concat $ref_outputs [get_ports {reg_rdata[*]}]] \
    ref_clk clk_div4 $div_outputs] {
  set endpoints $outputs
  foreach pin [all_registers -clock $capture -data_pins] {
    if {![dict exists $bounded $pin]} {
      lappend endpoints $pin
    }
  }
  set_false_path -from [get_clocks $launch] -to $endpoints
}
