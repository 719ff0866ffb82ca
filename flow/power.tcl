# Power of catwalk_ctrl at the typical corner, at two clock rates
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set report $::env(OUT)/power.rpt

read_db $::env(RESULTS)/$::env(DESIGN).odb
read_liberty $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib

# Extracted wires after routing, the placement's estimate after the clock tree
if { $::env(DESIGN) == "6_final" } {
  read_spef $::env(RESULTS)/6_final.spef
} else {
  source $::env(PLATFORM_DIR)/setRC.tcl
  estimate_parasitics -placement
}

set ref_mhz 50.0

# Activity
# Densities are in transitions a nanosecond. A reference-domain register toggles in a tenth of
# the reference cycles and a divided-domain one in a fifth of its own, the mean over the bits of
# the window counter. The gates take what propagates from the registers, and the inputs hold.
proc rate_power {name div_mhz} {
  global report ref_mhz
  create_clock -name clk_ref -period [expr 1e3 / $ref_mhz] [get_ports clk_ref]
  create_clock -name clk_div -period [expr 1e3 / $div_mhz] [get_ports clk_div]
  set_propagated_clock [all_clocks]

  set_power_activity -input -activity 0.0
  set_power_activity -pins [all_registers -clock clk_ref -output_pins] -density [expr 0.1 * $ref_mhz / 1e3]
  set_power_activity -pins [all_registers -clock clk_div -output_pins] -density [expr 0.2 * $div_mhz / 1e3]

  set channel [open $report a]
  puts $channel "rate $name"
  puts $channel "design $::env(DESIGN)"
  close $channel
  report_power -digits 6 >> $report
}

file delete -force $report

# Locked, clk_div at the reference rate
rate_power reference $ref_mhz

# Band 15 at N = 10, the fastest searching rate
rate_power search 146.0
