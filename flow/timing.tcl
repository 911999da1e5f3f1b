read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# The clock tree builder names its buffers after the bus port (clkbuf_leaf_20_ck_word[0]) without the
# escapes that the SPEF reader looks for, so their pins would lose their parasitics. Escape them first.
foreach instance [[ord::get_db_block] getInsts] {
    set name [$instance getName]
    if {[string first "\[" $name] >= 0 && [string first "\\" $name] < 0} {
        $instance rename [string map {"\[" "\\\[" "\]" "\\\]"} $name]
    }
}
read_spef $::env(FLOW_SPEF)

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

sta::redirect_file_begin $::env(FLOW_REPORT)
sta::report_line "corner $::env(FLOW_CORNER)"

sta::report_line "== setup"
report_worst_slack -max -digits 4
sta::report_line "== hold"
report_worst_slack -min -digits 4

# The derate is read back as the ratio of one register path's arrival with and without it, so
# the figure shows what the timer applied rather than what the SDC asked for.
set registers_from [all_registers -clock_pins]
set registers_to [all_registers -data_pins]
set paths {}
foreach side {max min} {
    set path [lindex [find_timing_paths -path_delay $side -from $registers_from -to $registers_to] 0]
    lappend paths $side [get_property $path startpoint] [get_property $path endpoint]
}
foreach state {derated plain} {
    if {$state eq "plain"} {
        unset_timing_derate
    }
    foreach {side from to} $paths {
        sta::report_line "== $state $side path"
        report_checks -path_delay $side -from $from -to $to -format full -digits 4
    }
}
sta::redirect_file_end
