# clocks
# clk_osc is constrained faster than the fastest oscillator corner (about 41 kHz)
set osc_period 20000
set tclk_period 1000

create_clock -name clk_osc -period $osc_period [get_ports clk_osc]
create_clock -name tclk -period $tclk_period [get_ports tclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# tester pins and en
set_input_transition 0.5 [get_ports clk_osc]
set_input_transition 1.0 [get_ports {tclk en test_en}]
set_input_delay -clock tclk -max 200 [get_ports {en test_en}]
set_input_delay -clock tclk -min 0 [get_ports {en test_en}]
set_output_delay -clock tclk -max 200 [get_ports sout]
set_output_delay -clock tclk -min 0 [get_ports sout]
set_load 0.05 [get_ports sout]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# a pattern that matches nothing would drop its bound without a word, so it stops the flow
proc leaf_pins {patterns} {
  set pins {}
  foreach pattern $patterns {
    set found [get_pins -quiet $pattern]
    if {[llength $found] == 0} {
      error "no pin matches $pattern"
    }
    set pins [concat $pins $found]
  }
  return $pins
}

# crossings
# The clocks are asynchronous, so every path between them ends on a first synchroniser stage
# and is bounded there without clock latency and without a hold check. Half a tclk period
# keeps each step of the one-bit-per-step codes inside one tclk period, with the other half
# left for the two trees' latencies and the first stage's setup.
set crossing_bound [expr {$tclk_period / 2}]
set osc_to_tclk [leaf_pins {window_meta*/D ping_meta*/D}]
set tclk_to_osc [leaf_pins {ready_pipe[0]*/D echo_meta*/D pong_meta*/D}]

set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks clk_osc] -to $osc_to_tclk
set_false_path -hold -from [get_clocks clk_osc] -to $osc_to_tclk
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks tclk] -to $tclk_to_osc
set_false_path -hold -from [get_clocks tclk] -to $tclk_to_osc

# reset synchronisers
# en and test_en clear both pipes, and through their clear arcs every register, with no clock,
# and that assertion needs no check. The release is resolved by the pipes' two stages, so it is
# bounded into the pipes like a crossing and has no removal check. The pipes' last stages
# release each domain on its own clock and keep their recovery and removal checks.
set reset_pipes [leaf_pins {osc_reset_pipe*/RESET_B tclk_reset_pipe*/RESET_B}]

set_max_delay $crossing_bound -ignore_clock_latency -from [get_ports {en test_en}] -to $reset_pipes
set_false_path -hold -from [get_ports {en test_en}] -to $reset_pipes
