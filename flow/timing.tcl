set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

proc figure {name value {form %.4g}} {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "$name is not a finite number: $value"
  }
  puts [format "figure %s = $form" $name $value]
}

# slack
figure setup_ns [sta::worst_slack -max]
figure hold_ns [sta::worst_slack -min]

# power
# No switching record of a conversion is read, so power_uw uses the timer's
# default input activity.
set volts $::env(FLOW_VOLTS)
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
figure leakage_ua [expr {$leakage / $volts * 1e6}]
figure power_uw [expr {$total * 1e6}]

# antenna
figure antenna [check_antennas] %d
