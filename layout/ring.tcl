# catwalk-spine ring: three pseudo-differential stages, their tails and latches, and the isum diode
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl

drc off
units microns
snap internal
cellname rename (UNNAMED) ring

# placement transform: origin and mirror of the half being drawn
set origin 0.0
set mirror 0

proc place {x} {
    global origin mirror
    if {$mirror} { return [expr {$origin - $x}] }
    return [expr {$origin + $x}]
}

proc rect {type x0 y0 x1 y1} {
    set a [place $x0]
    set b [place $x1]
    if {$a > $b} { lassign [list $b $a] a b }
    box $a $y0 $b $y1
    paint $type
}

# via1 on a vertical metal1 strip centred at x
proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 from a metal2 track to a metal3 jumper at x
proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# One transistor with nf fingers of width w and length l, drawn from (x, y) to the right.
# Poly runs vertically, and the fingers join in a poly bar above (side top) or below (side bottom).
# Returns the source/drain column centres (even columns are sources) and the gate bar's centre line.
proc mos {kind x y w l nf side} {
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set pitch [expr {0.28 + $l}]
    set length [expr {0.29 + $nf * $pitch}]
    rect $diff $x $y [expr {$x + $length}] [expr {$y + $w}]

    # bar 0.15 off the diffusion keeps its contact 0.25 from it
    if {$side eq "top"} {
        set bar [expr {$y + $w + 0.15}]
        set poly_low [expr {$y - 0.13}]
        set poly_high [expr {$bar + 0.37}]
    } else {
        set bar [expr {$y - 0.52}]
        set poly_low $bar
        set poly_high [expr {$y + $w + 0.13}]
    }

    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + 0.06 + $i * $pitch}]
        lappend columns [expr {$cx + 0.085}]
        rect $contact $cx [expr {$y + 0.06}] [expr {$cx + 0.17}] [expr {$y + $w - 0.06}]
        rect li $cx [expr {$y - 0.02}] [expr {$cx + 0.17}] [expr {$y + $w + 0.02}]
        rect viali $cx [expr {$y + 0.06}] [expr {$cx + 0.17}] [expr {$y + $w - 0.06}]
        rect m1 [expr {$cx - 0.03}] $y [expr {$cx + 0.2}] [expr {$y + $w}]
        if {$i < $nf} {
            set gx [expr {$cx + 0.225}]
            rect poly $gx $poly_low [expr {$gx + $l}] $poly_high
        }
    }

    # gate bar, widened for a contact where the gates span less than 0.5 um
    set first [expr {$x + 0.285}]
    set last [expr {$x + 0.285 + ($nf - 1) * $pitch + $l}]
    if {$last - $first < 0.5} {
        set middle [expr {($first + $last) / 2.0}]
        set first [expr {$middle - 0.25}]
        set last [expr {$middle + 0.25}]
    }
    rect poly $first $bar $last [expr {$bar + 0.37}]
    rect pc [expr {$first + 0.08}] [expr {$bar + 0.1}] [expr {$last - 0.08}] [expr {$bar + 0.27}]
    rect li $first [expr {$bar + 0.1}] $last [expr {$bar + 0.27}]
    rect viali [expr {$first + 0.08}] [expr {$bar + 0.1}] [expr {$last - 0.08}] [expr {$bar + 0.27}]
    rect m1 [expr {$first + 0.02}] [expr {$bar + 0.025}] [expr {$last - 0.02}] [expr {$bar + 0.345}]
    return [list $columns [expr {$bar + 0.185}] $first $last]
}

# vertical metal1 from a column between two heights
proc strap {x y0 y1} {
    rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# rows, bottom to top
set rail_low 0.8
set row_tail 1.2
set tail_w 8.0
set isum_track 9.535
set row_input_top 15.8
set bus_out_input 15.4
set bus_tail_input 14.7
set bus_tail 5.2
set tracks {16.9 17.5 18.1 18.7 19.3 19.9}
# channel row of each stage output (1p 1n 2p 2n 3p 3n): neighbouring rows are 60 degrees apart in phase
set row_of {0 3 4 1 2 5}
set row_load 20.92
set bus_out_load 21.4
set rail_vdd_low 26.9
set rail_vdd_high 27.7
set height 28.5

# each channel track runs only between the vias that it meets
set reaches [dict create]
proc reach {net x} {
    global reaches
    set at [place $x]
    if {[dict exists $reaches $net]} {
        lassign [dict get $reaches $net] low high
        set at_low [expr {min($low, $at)}]
        set at_high [expr {max($high, $at)}]
        dict set reaches $net [list $at_low $at_high]
    } else {
        dict set reaches $net [list $at $at]
    }
}

# one half stage, drawn at the current origin and mirror
# nets: output, input (previous stage, same side), latch gate (this stage, other side)
proc half {output input latch} {
    global rail_low row_tail tail_w isum_track row_input_top bus_out_input bus_tail_input bus_tail
    global tracks row_of row_load bus_out_load rail_vdd_low

    # tail, two devices of 16/1 nf 2 as four fingers; 0.2 um margin at the mirror axis
    lassign [mos n 0.0 $row_tail $tail_w 1.0 4 top] columns bar
    foreach i {0 2 4} { strap [lindex $columns $i] $rail_low $row_tail }
    foreach i {1 3} { via1_at [lindex $columns $i] $bus_tail }
    via1_at 2.6 $isum_track

    # input pair device and latch device, both tops on the input row
    lassign [mos n 0.5 [expr {$row_input_top - 5.5}] 5.5 0.3 2 top] input_columns input_bar
    via1_at [lindex $input_columns 0] $bus_tail_input
    via1_at [lindex $input_columns 2] $bus_tail_input
    via1_at [lindex $input_columns 1] $bus_out_input
    lassign [mos n 2.83 [expr {$row_input_top - 1.5}] 1.5 0.3 1 top] latch_columns latch_bar
    via1_at [lindex $latch_columns 0] $bus_tail_input
    via1_at [lindex $latch_columns 1] $bus_out_input

    # loads: 16.5/0.2 nf 3 and the latch's 1.2/0.2, bottoms on the load row
    lassign [mos p 0.5 $row_load 5.5 0.2 3 bottom] load_columns load_bar
    foreach i {0 2} { strap [lindex $load_columns $i] [expr {$row_load + 5.5}] $rail_vdd_low }
    foreach i {1 3} { via1_at [lindex $load_columns $i] $bus_out_load }
    lassign [mos p 2.83 $row_load 1.2 0.2 1 bottom] cross_columns cross_bar
    strap [lindex $cross_columns 0] [expr {$row_load + 1.2}] $rail_vdd_low
    via1_at [lindex $cross_columns 1] $bus_out_load

    # metal2 buses over the devices
    rect m2 0.3 [expr {$bus_tail - 0.15}] 5.2 [expr {$bus_tail + 0.15}]
    rect m2 0.3 [expr {$bus_tail_input - 0.15}] 3.75 [expr {$bus_tail_input + 0.15}]
    rect m2 0.3 [expr {$bus_out_input - 0.15}] 3.75 [expr {$bus_out_input + 0.15}]
    rect m2 0.3 [expr {$bus_out_load - 0.15}] 3.75 [expr {$bus_out_load + 0.15}]

    # metal3 jumpers: tail node and output node
    rect m3 2.43 [expr {$bus_tail - 0.17}] 2.77 [expr {$bus_tail_input + 0.17}]
    via2_at 2.6 $bus_tail
    via2_at 2.6 $bus_tail_input
    rect m3 2.43 [expr {$bus_out_input - 0.17}] 2.77 [expr {$bus_out_load + 0.17}]
    via2_at 2.6 $bus_out_input
    via2_at 2.6 $bus_out_load
    via2_at 2.6 [lindex $tracks [lindex $row_of $output]]
    reach $output 2.6

    # gate stubs across the channel: input gates and latch gates
    rect m1 1.07 [expr {$input_bar - 0.16}] 1.33 [expr {$load_bar + 0.16}]
    via1_at 1.2 [lindex $tracks [lindex $row_of $input]]
    reach $input 1.2
    rect m1 3.11 [expr {$latch_bar - 0.16}] 3.37 [expr {$cross_bar + 0.16}]
    via1_at 3.24 [lindex $tracks [lindex $row_of $latch]]
    reach $latch 3.24
}

# block outline: diode, then three stages, with substrate columns between them
set half_width 5.61
set diode_x 0.9
set stage_x {10.17 22.69 35.21}
set column_x {0.0 9.27 21.79 34.31 46.83}
set width 47.33

# isum diode, three devices of 16/1 nf 2 as six fingers; drains rise into the gate bar
set origin 0.0
set mirror 0
lassign [mos n $diode_x $row_tail $tail_w 1.0 6 top] columns bar
foreach i {0 2 4 6} { strap [lindex $columns $i] $rail_low $row_tail }
foreach i {1 3 5} { strap [lindex $columns $i] [expr {$row_tail + $tail_w}] [expr {$bar - 0.16}] }
via1_at [expr {$diode_x + 4.0}] $isum_track

# stages: each half is the other's mirror image about the stage's centre line
for {set stage 0} {$stage < 3} {incr stage} {
    set previous [expr {($stage + 2) % 3}]
    set x [lindex $stage_x $stage]

    set origin $x
    set mirror 0
    half [expr {2 * $stage}] [expr {2 * $previous}] [expr {2 * $stage + 1}]

    set origin [expr {$x + 2 * $half_width}]
    set mirror 1
    half [expr {2 * $stage + 1}] [expr {2 * $previous + 1}] [expr {2 * $stage}]
}
set origin 0.0
set mirror 0

# channel tracks, stage outputs; the isum track over the tail gate bars
for {set net 0} {$net < 6} {incr net} {
    set y [lindex $tracks [lindex $row_of $net]]
    lassign [dict get $reaches $net] low high
    rect m2 [expr {$low - 0.3}] [expr {$y - 0.15}] [expr {$high + 0.3}] [expr {$y + 0.15}]
}
rect m2 1.0 [expr {$isum_track - 0.15}] [expr {$width - 1.0}] [expr {$isum_track + 0.15}]

# substrate guard ring: bottom and top strips, full-height sides, short columns between stages
proc substrate_strip {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    rect li [expr {$x0 + 0.085}] [expr {$y0 + 0.085}] [expr {$x1 - 0.085}] [expr {$y1 - 0.085}]
    rect viali [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    rect m1 [expr {$x0 + 0.135}] [expr {$y0 + 0.105}] [expr {$x1 - 0.135}] [expr {$y1 - 0.105}]
}
substrate_strip 0.0 0.0 $width 0.5
rect m1 0.0 0.0 $width $rail_low
substrate_strip 0.0 [expr {$height - 0.5}] $width $height
rect m1 0.0 [expr {$height - 0.55}] $width $height
foreach x $column_x {
    if {$x == 0.0 || $x == [lindex $column_x end]} {
        substrate_strip $x 0.0 [expr {$x + 0.5}] $height
    } else {
        substrate_strip $x 0.0 [expr {$x + 0.5}] 16.3
    }
}

# n-well over the load row, with its tap strip under the vdd rail
rect nwell 0.75 20.3 [expr {$width - 0.75}] 27.8
rect nsd 1.0 27.0 [expr {$width - 1.0}] 27.5
rect nsc 1.1 27.165 [expr {$width - 1.1}] 27.335
rect li 1.02 27.085 [expr {$width - 1.02}] 27.415
rect viali 1.1 27.165 [expr {$width - 1.1}] 27.335
rect m1 0.9 $rail_vdd_low [expr {$width - 0.9}] $rail_vdd_high

# ports, labelled on metal in the top cell
proc port_label {name type x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    label $name c $type
    port make
}
port_label vdd m1 2.0 27.2 2.4 27.4
port_label vss m1 2.0 0.3 2.4 0.5
port_label isum m2 1.2 [expr {$isum_track - 0.1}] 1.6 [expr {$isum_track + 0.1}]
foreach {name net} {outp 4 outn 5} {
    set x [lindex [dict get $reaches $net] 1]
    set y [lindex $tracks [lindex $row_of $net]]
    port_label $name m2 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
}

if {![info exists gds_path]} { set gds_path build/gds/ring.gds }
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
