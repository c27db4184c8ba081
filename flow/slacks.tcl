set results $::env(RESULTS_DIR)

# ROUTED BLOCK AND PARASITICS
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_sdc $::env(BRAZE_ROOT)/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# WORST SLACK AT EACH CORNER
# A corner with no constrained path reports a slack of about 1e30, which is no figure.
set figures {}
foreach corner {slow fast} {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack $min_max -corner $corner]
    if { abs($slack) > 1e6 } {
      error "no constrained $check path at the $corner corner"
    }
    lappend figures [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
  }
}
puts [join $figures "\n"]
