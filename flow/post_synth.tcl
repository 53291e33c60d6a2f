# After synthesis (ORFS's POST_SYNTH_TCL): keep the gate that drives clk_cal.
# clk_cal's generated clock sits on that gate's output (petring.sdc); CTS's repair_clock_inverters
# would otherwise clone the inverter to the sinks and remove it, and the clock would lose its pin.
set cal_drv [get_pins -of_objects [get_nets clk_cal] -filter "direction == output"]
if { [llength $cal_drv] != 1 } {
  error "post_synth.tcl: net clk_cal has [llength $cal_drv] drivers, want one"
}
set_dont_touch [get_cells -of_objects $cal_drv]
puts "post_synth.tcl: clk_cal root [get_full_name $cal_drv] kept (dont_touch)"
