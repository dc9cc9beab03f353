source [file join [file dirname [info script]] annotation.tcl]

set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)

proc figure {name value {form %.4g}} {
  if {![string is double -strict $value] || $value < 0 || $value > 1e6} {
    error "$name is not a finite positive number: $value"
  }
  puts [format "figure %s = $form" $name $value]
}

report_power
report_activity_annotation -report_unannotated

with_output_to_variable annotation { report_activity_annotation }
set share [annotated_share $annotation]

# power from the switching record
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
figure internal_uw [expr {$internal * 1e6}]
figure switching_uw [expr {$switching * 1e6}]
figure power_uw [expr {$total * 1e6}]
figure annotated_pct $share %.1f
