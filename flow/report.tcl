# Slack at both corners with a 5 % derate

read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst path of each group at each corner
foreach corner {slow fast} {
    foreach check {max min} {
        report_checks -path_delay $check -scenes $corner -format full_clock_expanded -digits 3
        set paths [find_timing_paths -path_delay $check -scenes $corner -group_path_count 1]
        if {[llength $paths] == 0} {
            error "no $check path at the $corner corner"
        }
        set worst {}
        foreach path $paths {
            set slack [get_property $path slack]
            if {$worst eq {} || $slack < $worst} {
                set worst $slack
            }
        }
        puts "slack $corner $check [format %.3f $worst]"
    }
}
