# write_sdc leaves out set_timing_derate, so every step after synthesis would repair without
# the derate. load_design sources this file after the step's SDC, in place of the platform's
# layer parasitics, and it applies the derate lines of the encoder's SDC again.
source $::env(PLATFORM_DIR)/setRC.tcl

set stream [open $::env(PENTAC_ROOT)/flow/pentac_encoder.sdc]
foreach line [split [read $stream] "\n"] {
    if {[string match "set_timing_derate *" $line]} { eval $line }
}
close $stream
