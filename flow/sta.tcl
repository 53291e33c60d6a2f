# Timing of the finished petring_logic at one library corner, that corner's Liberty alone loaded.
#   openroad -exit -no_init flow/sta.tcl   with env STA_CORNER (slow | fast), STA_VARS (ORFS's vars.tcl
#   of the run), STA_OUT (report file). Reads 6_final.odb, 6_final.sdc and 6_final.spef of the run.
# Each section opens with a line "== NAME" and closes with "== end NAME", for benches/flow.py.
set corner $::env(STA_CORNER)
source $::env(STA_VARS)
set lib_key "[string toupper $corner]_LIB_FILES"
if { ![info exists ::env($lib_key)] } { error "sta.tcl: no $lib_key for corner $corner" }
set res $::env(RESULTS_DIR)
foreach f [list $res/6_final.odb $res/6_final.sdc $res/6_final.spef] {
  if { ![file exists $f] } { error "sta.tcl: $f missing" }
}
read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
foreach lib $::env($lib_key) { read_liberty $lib }
read_db $res/6_final.odb
read_sdc $res/6_final.sdc
read_spef $res/6_final.spef
set_propagated_clock [all_clocks]

set out $::env(STA_OUT)
set fh [open $out w]
puts $fh "corner $corner: [join $::env($lib_key) { }]"
close $fh
proc section { name script } {
  set fh [open $::env(STA_OUT) a]; puts $fh "== $name"; close $fh
  uplevel 1 $script
  set fh [open $::env(STA_OUT) a]; puts $fh "== end $name"; close $fh
}
section unconstrained { check_setup -verbose -unconstrained_endpoints >> $out }
section setup_worst { report_worst_slack -max -digits 2 >> $out }
section hold_worst  { report_worst_slack -min -digits 2 >> $out }
section setup_path  { report_checks -path_delay max -group_path_count 1 -format full_clock_expanded >> $out }
section hold_path   { report_checks -path_delay min -group_path_count 1 -format full_clock_expanded >> $out }
