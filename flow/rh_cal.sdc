current_design rh_cal

# CLOCK
create_clock -name clk -period 125 -waveform {0 62.5} [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n cmp bias_ok pd cal_req}]
# The outputs drive rh_lsup inputs (19 fF at ss_hot, 20 fF at tt, hand runs on its schematic).
# ready gets the same.
set_load 0.02 [all_outputs]

# ASYNCHRONOUS INPUTS
# cmp, bias_ok and cal_req each enter through a two-flop synchroniser, and rst_n and pd reach only
# the reset pins of theirs, so they get a bound to the first flop, far inside the half period, and no
# hold check.
set asynchronous [get_ports {rst_n cmp bias_ok pd cal_req}]
set_max_delay 5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# CLOCK GATES
# trk and trk_r are clk ANDed with a flop that changes on clk's fall. No register follows the gate,
# so OpenSTA infers no gating check: check the enable against the gate's clock pin by hand. A data
# check is zero-cycle, so the setup side moves to the next rise and the hold side to the same fall.
# OpenSTA warns that B is no valid endpoint (STA-1551) and applies the multicycles all the same.
proc clock_gate {port} {
  set driver [get_pins -of_objects [get_nets $port] -filter "direction == output"]
  set cell [get_cells -of_objects $driver]
  while {[string match *_buf_* [get_property $cell ref_name]]} {
    set input [get_pins [get_full_name $cell]/A]
    set driver [get_pins -of_objects [get_nets -of_objects $input] -filter "direction == output"]
    set cell [get_cells -of_objects $driver]
  }
  set name [get_full_name $cell]
  if {![string match *_and2_* [get_property $cell ref_name]] || ![sta::is_clock [get_pins $name/A]]} {
    error "$port is not driven by an AND gate with the clock on pin A ($name)"
  }
  return $name
}
foreach port {trk trk_r} {
  set gate [clock_gate $port]
  set_data_check -rise_from [get_pins $gate/A] -to [get_pins $gate/B] -setup 0
  set_data_check -fall_from [get_pins $gate/A] -to [get_pins $gate/B] -hold 0
  set_multicycle_path 1 -setup -to [get_pins $gate/B]
  set_multicycle_path -1 -hold -to [get_pins $gate/B]
}

# OUTPUTS
# cal and trim go to the level shifters, which take up to 2 ns. ready leaves the IP with the same
# budget.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 2.0 [get_ports {cal trim[*] ready}]
set_output_delay {*}$outside -min 0.0 [get_ports {cal trim[*] ready}]
