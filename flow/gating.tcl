# write_sdc leaves out clock gating checks, so the stages that repair timing take them from the SDC again
set sdc [open [file join [file dirname [info script]] sda_cal.sdc]]
set found 0
foreach line [split [read $sdc] "\n"] {
  if {[string match "set_clock_gating_check *" $line]} {
    eval $line
    incr found
  }
}
close $sdc
if {$found != 1} { error "gating.tcl: no single clock gating check in the SDC" }
