# ============================================================================
# slack.tcl  Worst setup and hold slack of the routed sequencer
# ============================================================================
set results $::env(SEQ_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

# Slack in seconds from the timer, printed in ns
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    puts [format "corner %s setup_ns %.4f hold_ns %.4f" $corner \
        [expr {[sta::worst_slack_scene $scene max] * 1e9}] \
        [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}
