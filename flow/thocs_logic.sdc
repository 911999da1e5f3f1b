source /opt/signoff/sdc.tcl

set register_period 8.0
set word_period 4.0
set slices 8
set word_multiple 2

# clocks
create_clock -name clk -period $register_period [get_ports clk]
for {set s 0} {$s < $slices} {incr s} {
    create_clock -name ck_word$s -period $word_period [get_ports "ck_word\[$s\]"]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.0 [current_design]

# register bus
set register_inputs [get_ports {addr[*] wdata[*] we rst_n}]
set register_outputs [get_ports {rdata[*] idle}]
set register_clock [at_mean_arrival clk]
set_input_delay {*}$register_clock -max 2.0 $register_inputs
set_input_delay {*}$register_clock -min 0.2 $register_inputs
set_output_delay {*}$register_clock -max 2.0 $register_outputs
set_output_delay {*}$register_clock -min 0.0 $register_outputs

# slice ports
for {set s 0} {$s < $slices} {incr s} {
    set inputs {}
    set outputs [list [get_ports "word_valid\[$s\]"]]
    for {set i 0} {$i < 8} {incr i} {
        set bit [expr {$s * 8 + $i}]
        lappend inputs [get_ports "data\[$bit\]"] [get_ports "edges\[$bit\]"]
        lappend outputs [get_ports "tx_data\[$bit\]"]
    }
    for {set i 0} {$i < 6} {incr i} {
        set bit [expr {$s * 6 + $i}]
        lappend outputs [get_ports "data_code\[$bit\]"] [get_ports "edge_code\[$bit\]"]
    }
    for {set i 0} {$i < 16} {incr i} {
        set bit [expr {$s * 16 + $i}]
        lappend outputs [get_ports "word\[$bit\]"] [get_ports "edge_word\[$bit\]"]
    }
    set word_clock [at_mean_arrival ck_word$s]
    set_input_delay {*}$word_clock -max 1.0 $inputs
    set_input_delay {*}$word_clock -min 0.1 $inputs
    set_output_delay {*}$word_clock -max 1.0 $outputs
    set_output_delay {*}$word_clock -min 0.0 $outputs
}

# word-rate logic
# A slice's word register and everything under at_word load only on the ck_word edges on which the word register
# loads, so the paths among them have two word periods, and hold stays on the launching edge. The registers are
# picked by name, so a rename that matched none would lift no path, and a register without an enable would be
# timed at 8 ns where it changes every 4 ns: either stops the flow here.
set word_registers [dict create]
set copy_registers [dict create]
foreach register [all_registers -cells] {
    set name [get_full_name $register]
    if {[regexp {^slices\[([0-9]+)\]\.bit_slice\.snapshot\[} $name -> slice]} {
        dict lappend copy_registers $slice $register
        continue
    }
    if {![regexp {^slices\[([0-9]+)\]\.bit_slice\.(at_word\.|pairing\.(edge_)?word\[)} $name -> slice]} {
        continue
    }
    if {![regexp {\$_[A-Z]*DFF[A-Z]*E_} $name]} {
        error "word-rate register $name has no enable"
    }
    dict lappend word_registers $slice $register
}
for {set s 0} {$s < $slices} {incr s} {
    if {![dict exists $word_registers $s]} {
        error "no word-rate registers in slice $s"
    }
    set registers [dict get $word_registers $s]
    set_multicycle_path -setup $word_multiple -from $registers -to $registers
    set_multicycle_path -hold [expr {$word_multiple - 1}] -from $registers -to $registers
}

# crossings
# Control and status pass two-flop synchronisers and the counters a toggle handshake, so each path
# between the register clock and a word clock is bounded to one word period and has no hold check.
for {set s 0} {$s < $slices} {incr s} {
    set_max_delay $word_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks ck_word$s]
    set_max_delay $word_period -ignore_clock_latency -from [get_clocks ck_word$s] -to [get_clocks clk]
    set_false_path -hold -from [get_clocks clk] -to [get_clocks ck_word$s]
    set_false_path -hold -from [get_clocks ck_word$s] -to [get_clocks clk]
}

# A slice's counter copy changes only on a capture, and software reads it only after the capture's acknowledge
# has crossed back through two register-clock flops, so the paths from the copy to rdata have one register period.
for {set s 0} {$s < $slices} {incr s} {
    if {![dict exists $copy_registers $s]} {
        error "no counter copy in slice $s"
    }
    set_max_delay $register_period -ignore_clock_latency -from [dict get $copy_registers $s] -to [get_clocks clk]
}

# reset crossing
# Each slice's reset synchroniser takes the register clock's reset on its set pins only and releases it by its own
# word clock, the second flop with its input still high, so the path into those pins is a crossing without a check.
set_false_path -from [get_clocks clk] -to [get_pins -hierarchical {*reset_sync.first*/SET_B *reset_sync.rst_out*/SET_B}]
