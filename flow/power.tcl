# Power of catwalk_ctrl at the typical corner, in lock and while searching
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

# Clock gates and how often each passes a clock edge in lock, in edges a 64-cycle window. The
# search registers and the pump codes hold, each end of the window loads once, the count's
# synchroniser runs for the three cycles around the close, and the sequencer takes the window.
set window_cycles 64
set gates_in_lock {search_gate 0 code_gate 0 start_gate 1 count_gate 1 sync_gate 3 sequence_gate 1}

# Registers behind a clock gate, found from its output through the clock tree's buffers. CTS
# also hangs dummy loads (inverters with an open output) on the tree, which are no registers.
proc gated_registers {gate} {
  set all {}
  foreach register [all_registers] {
    dict set all [get_full_name $register] 1
  }
  set registers {}
  set frontier [list [get_pins $gate.kit_gate/GCLK]]
  while { [llength $frontier] > 0 } {
    set pin [lindex $frontier 0]
    set frontier [lrange $frontier 1 end]
    foreach load [get_pins -of_objects [get_nets -of_objects $pin]] {
      if { [get_property $load direction] != "input" } {
        continue
      }
      set cell [get_cells -of_objects $load]
      if { [regexp {^sky130_fd_sc_hd__(clk)?buf_} [get_property $cell ref_name]] } {
        foreach out [get_pins -of_objects $cell] {
          if { [get_property $out direction] == "output" } {
            lappend frontier $out
          }
        }
      } elseif { [dict exists $all [get_full_name $cell]] } {
        lappend registers $cell
      }
    }
  }
  if { [llength $registers] == 0 } {
    error "no register behind $gate"
  }
  return $registers
}

proc output_pins {cells} {
  set pins {}
  foreach cell $cells {
    foreach pin [get_pins -of_objects $cell] {
      if { [get_property $pin direction] == "output" } {
        lappend pins $pin
      }
    }
  }
  return $pins
}

# Activity
# Densities are in transitions a nanosecond. A reference-domain register toggles in a tenth of
# the reference cycles and a divided-domain one in a fifth of its own, the mean over the bits of
# the window counter. The gates take what propagates from the registers, and the inputs hold.
# In lock each gated clock gets the edges that its gate passes, and the registers behind it
# toggle at most once for each edge.
proc rate_power {name div_mhz locked} {
  global report ref_mhz window_cycles gates_in_lock
  create_clock -name clk_ref -period [expr 1e3 / $ref_mhz] [get_ports clk_ref]
  create_clock -name clk_div -period [expr 1e3 / $div_mhz] [get_ports clk_div]
  set_propagated_clock [all_clocks]

  set_power_activity -input -activity 0.0
  set_power_activity -pins [all_registers -clock clk_ref -output_pins] -density [expr 0.1 * $ref_mhz / 1e3]
  set_power_activity -pins [all_registers -clock clk_div -output_pins] -density [expr 0.2 * $div_mhz / 1e3]

  set channel [open $report a]
  puts $channel "rate $name"
  puts $channel "design $::env(DESIGN)"
  if { $locked } {
    set window_ns [expr $window_cycles * 1e3 / $ref_mhz]
    foreach {gate edges} $gates_in_lock {
      set registers [gated_registers $gate]
      set_power_activity -pins [get_pins $gate.kit_gate/GCLK] -density [expr 2.0 * $edges / $window_ns] \
          -duty [expr 0.5 * $edges / $window_cycles]
      set_power_activity -pins [output_pins $registers] -density [expr 1.0 * $edges / $window_ns]
      puts $channel "gate $gate [llength $registers] registers, $edges edges a window"
    }
  } else {
    # every gate open, which also clears what an earlier rate set
    foreach gate [dict keys $gates_in_lock] {
      set_power_activity -pins [get_pins $gate.kit_gate/GCLK] -density [expr 2.0 * $ref_mhz / 1e3] -duty 0.5
    }
  }
  close $channel
  report_power -digits 6 >> $report
}

# Every gate in the netlist must have its activity in lock above
set found {}
foreach cell [get_cells -hierarchical *.kit_gate] {
  lappend found [lindex [split [get_full_name $cell] .] 0]
}
set listed [dict keys $gates_in_lock]
if { [lsort $found] != [lsort $listed] } {
  error "clock gates in the netlist ([lsort $found]) differ from those with an activity in lock ([lsort $listed])"
}

file delete -force $report

# Locked, clk_div at the reference rate
rate_power reference $ref_mhz 1

# Band 15 at N = 10, the fastest searching rate, every gate open
rate_power search 146.0 0
