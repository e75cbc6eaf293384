# flow/sta.tcl: sign-off timing of the routed nyacap_seq at one corner (env CORNER = slow | fast), run by
# flow/run.sh in its own openroad session: the corner's Liberty, the routed database and its extracted
# parasitics (6_final.spef, OpenRCX with the platform's rules), the constraints, clocks propagated and a
# 5 % derate on cells and nets, early and late. Prints one line a check:
#   nyacap_sta corner=C check=setup|hold slack_ns=X
set corner $::env(CORNER)
set libdir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set lib [dict get {slow sky130_fd_sc_hd__ss_n40C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib} $corner]
read_liberty $libdir/$lib
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# The reset synchroniser's and the counter's asynchronous clears are timed (recovery, removal).
set sta_recovery_removal_checks_enabled 1

# Every endpoint constrained and clocked, else a slack would be that of fewer paths than the design
# has: any message of check_setup stops the run.
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -no_input_delay -loops -generated_clocks
set setup_msgs [string trim [sta::redirect_string_end]]
if { $setup_msgs ne "" } {
    puts $setup_msgs
    puts "nyacap_sta: check_setup is not clean at corner $corner"
    exit 1
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
# Worst slack over every path group: clk (register and port paths) and asynchronous (recovery, removal).
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
puts [format "nyacap_sta corner=%s check=setup slack_ns=%.4f" $corner $setup]
puts [format "nyacap_sta corner=%s check=hold slack_ns=%.4f" $corner $hold]
