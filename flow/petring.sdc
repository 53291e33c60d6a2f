# petring_logic: timing constraints for the ORFS flow (ASAP7: times in ps, loads in fF).
# Clocks: ref_clk (500 MHz, primary), clk_cal = ref / 2 from petring_clkgen's toggle flop, and fb,
# the divider output, an asynchronous clock of its own at its fastest (1.12 GHz).

set ref_period 2000.0
set cal_period [expr {2.0 * $ref_period}]
# fb's fastest: ff -40 C, band 15 at vctrl = vdd, about 6.7 GHz divided by 6 (1.12 GHz)
set fb_period  890.0
set io_pct     0.3

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb      -period $fb_period  [get_ports fb]

# clk_cal: put on the gate after the toggle flop (the driver of the clk_cal net), not on the flop's
# own output, which stops the clock tree builder
set cal_drv [get_pins -of_objects [get_nets clk_cal] -filter "direction == output"]
create_generated_clock -name clk_cal -source [get_ports ref_clk] -divide_by 2 $cal_drv

set_input_transition 20 [get_ports {ref_clk fb}]

# fb <-> clk_cal: the count bus, win and win_fb cross through petring_window's handshake and
# two-flop synchronisers. Each crossing is timed on its data path, one fast (fb) period, clock
# latencies left out; hold has no meaning between unrelated clocks.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb]      -to [get_clocks clk_cal]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks clk_cal] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb]      -to [get_clocks clk_cal]
set_false_path -hold -from [get_clocks clk_cal] -to [get_clocks fb]

# Inputs: the asynchronous reset and the PFD's near come with the reference; the register port
# with clk_cal. rst_n reaches fb's reset synchroniser asynchronously: one fast period on its path.
set_input_delay [expr {$io_pct * $ref_period}] -clock ref_clk [get_ports {rst_n pfd_near}]
set_input_delay [expr {$io_pct * $cal_period}] -clock clk_cal \
  [get_ports {reg_we reg_re reg_addr[*] reg_wdata[*]}]
set fb_regs [all_registers -clock fb]
set_max_delay -ignore_clock_latency $fb_period -from [get_ports rst_n] -to $fb_regs
set_false_path -hold -from [get_ports rst_n] -to $fb_regs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]

# Outputs: the register port and the analog pins (band, icp, sel, pre, pump_en, bias_en, settle,
# div_rst_n) and status, all from clk_cal registers; clk_cal itself is forwarded against ref_clk.
# 4 fF: a few gate inputs on the analog side and some microns of wire.
set cal_outs [get_ports {reg_rdata[*] band[*] icp[*] sel[*] pre pump_en bias_en settle div_rst_n \
  lock lol cal_fail busy}]
set_output_delay [expr {$io_pct * $cal_period}] -clock clk_cal $cal_outs
set_output_delay [expr {$io_pct * $ref_period}] -clock ref_clk [get_ports clk_cal]
set_load 4 [all_outputs]

set_max_fanout 24 [current_design]

# The specification's 5 % derate on every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05
