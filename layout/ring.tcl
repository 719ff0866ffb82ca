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

# One transistor (kind n, nlvt or p) with nf fingers of width w and length l, drawn from (x, y) to the right.
# Poly runs vertically, and the fingers join in a poly bar above (side top) or below (side bottom).
# Returns the source/drain column centres (even columns are sources) and the gate bar's centre line.
proc mos {kind x y w l nf side} {
    set diff [expr {$kind eq "p" ? "pdiff" : "ndiff"}]
    set contact [expr {$kind eq "p" ? "pdiffc" : "ndiffc"}]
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
            if {$kind eq "nlvt"} { rect nfetlvt $gx $y [expr {$gx + $l}] [expr {$y + $w}] }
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

# res_high_po 1.41 wide, its body along y from (x, y); the heads are 2.16 long, as the kit's generator
# draws them, and Magic reports the body 0.16 longer than drawn
proc resistor {x y} {
    global res_w res_body res_head
    set body [expr {$y + $res_head}]
    set top [expr {$body + $res_body}]
    set x1 [expr {$x + $res_w}]
    rect xpc $x $y $x1 $body
    rect xhrpoly $x $body $x1 $top
    rect xpc $x $top $x1 [expr {$top + $res_head}]
    foreach y0 [list $y $top] {
        rect viali [expr {$x + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y0 + $res_head - 0.2}]
        rect m1 [expr {$x + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y0 + $res_head - 0.1}]
    }
}

# source degeneration: a metal1 bar from x0 to x1 under a device's source straps, and one resistor
# at each of the positions from the bar down to the vss rail
proc degeneration {x0 x1 positions} {
    global rail_low res_y res_w res_body res_head source_bar
    rect m1 $x0 $source_bar $x1 [expr {$source_bar + 0.44}]
    foreach x $positions {
        resistor $x $res_y
        rect m1 [expr {$x + 0.1}] $rail_low [expr {$x + $res_w - 0.1}] [expr {$res_y + 1.0}]
        rect m1 [expr {$x + 0.1}] [expr {$res_y + $res_head + $res_body + 1.0}] [expr {$x + $res_w - 0.1}] [expr {$source_bar + 0.1}]
    }
}

# rows, bottom to top
set rail_low 0.8
set res_w 1.41
set res_body 1.24
set res_head 2.16
set res_y 1.1
set source_bar 6.56
set row_tail 7.4
set tail_w 10.0
set isum_track 17.735
set row_input_top 23.75
set input_w 5.25
set bus_out_input 23.35
set bus_tail_input 22.65
set bus_tail 12.4
set tracks {24.85 25.45 26.05 26.65 27.25 27.85}
# channel row of each stage output (1p 1n 2p 2n 3p 3n): neighbouring rows are 60 degrees apart in phase
set row_of {0 3 4 1 2 5}
set row_load 28.87
set load_w 4.0
set bus_out_load 29.35
set rail_vdd_low 33.35
set rail_vdd_high 34.15
set height 34.95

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
    global source_bar row_tail tail_w isum_track row_input_top input_w bus_out_input bus_tail_input bus_tail
    global tracks row_of row_load load_w bus_out_load rail_vdd_low

    # tail, two lvt units of 20/1 nf 2 as four fingers; 0.2 um margin at the mirror axis
    lassign [mos nlvt 0.0 $row_tail $tail_w 1.0 4 top] columns bar
    foreach i {0 2 4} { strap [lindex $columns $i] $source_bar $row_tail }
    foreach i {1 3} { via1_at [lindex $columns $i] $bus_tail }
    via1_at 2.6 $isum_track

    # one resistor a unit
    degeneration 0.03 5.38 {0.55 2.44}

    # switch and latch device, both tops on the input row
    lassign [mos n 0.5 [expr {$row_input_top - $input_w}] $input_w 0.3 4 top] input_columns input_bar
    foreach i {0 2 4} { via1_at [lindex $input_columns $i] $bus_tail_input }
    foreach i {1 3} { via1_at [lindex $input_columns $i] $bus_out_input }
    lassign [mos n 3.45 [expr {$row_input_top - 1.5}] 1.5 0.3 1 top] latch_columns latch_bar
    via1_at [lindex $latch_columns 0] $bus_tail_input
    via1_at [lindex $latch_columns 1] $bus_out_input

    # loads: 12/0.2 nf 3 and the latch's 0.9/0.2, bottoms on the load row
    lassign [mos p 0.5 $row_load $load_w 0.2 3 bottom] load_columns load_bar
    foreach i {0 2} { strap [lindex $load_columns $i] [expr {$row_load + $load_w}] $rail_vdd_low }
    foreach i {1 3} { via1_at [lindex $load_columns $i] $bus_out_load }
    lassign [mos p 3.5 $row_load 0.9 0.2 1 bottom] cross_columns cross_bar
    strap [lindex $cross_columns 0] [expr {$row_load + 0.9}] $rail_vdd_low
    via1_at [lindex $cross_columns 1] $bus_out_load

    # metal2 buses over the devices
    rect m2 0.3 [expr {$bus_tail - 0.15}] 5.2 [expr {$bus_tail + 0.15}]
    rect m2 0.3 [expr {$bus_tail_input - 0.15}] 3.85 [expr {$bus_tail_input + 0.15}]
    rect m2 0.3 [expr {$bus_out_input - 0.15}] 4.4 [expr {$bus_out_input + 0.15}]
    rect m2 0.3 [expr {$bus_out_load - 0.15}] 4.4 [expr {$bus_out_load + 0.15}]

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
    rect m1 3.755 [expr {$latch_bar - 0.16}] 4.015 [expr {$cross_bar + 0.16}]
    via1_at 3.885 [lindex $tracks [lindex $row_of $latch]]
    reach $latch 3.885
}

# block outline: diode, then three stages, with substrate columns between them
set half_width 5.61
set diode_x 0.9
set stage_x {10.17 22.69 35.21}
set column_x {0.0 9.27 21.79 34.31 46.83}
set width 47.33

# isum diode, three lvt units of 20/1 nf 2 as six fingers; drains rise into the gate bar
set origin 0.0
set mirror 0
lassign [mos nlvt $diode_x $row_tail $tail_w 1.0 6 top] columns bar
foreach i {0 2 4 6} { strap [lindex $columns $i] $source_bar $row_tail }
foreach i {1 3 5} { strap [lindex $columns $i] [expr {$row_tail + $tail_w}] [expr {$bar - 0.16}] }
via1_at [expr {$diode_x + 4.0}] $isum_track
degeneration [expr {$diode_x + 0.03}] [expr {$diode_x + 7.94}] {1.5 3.39 5.28}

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
        substrate_strip $x 0.0 [expr {$x + 0.5}] [expr {$row_input_top + 0.5}]
    }
}

# n-well over the load row, with its tap strip under the vdd rail
set strip [expr {$rail_vdd_low + 0.1}]
rect nwell 0.75 [expr {$row_load - 0.62}] [expr {$width - 0.75}] [expr {$height - 0.7}]
rect nsd 1.0 $strip [expr {$width - 1.0}] [expr {$strip + 0.5}]
rect nsc 1.1 [expr {$strip + 0.165}] [expr {$width - 1.1}] [expr {$strip + 0.335}]
rect li 1.02 [expr {$strip + 0.085}] [expr {$width - 1.02}] [expr {$strip + 0.415}]
rect viali 1.1 [expr {$strip + 0.165}] [expr {$width - 1.1}] [expr {$strip + 0.335}]
rect m1 0.9 $rail_vdd_low [expr {$width - 0.9}] $rail_vdd_high

# ports, labelled on metal in the top cell
proc port_label {name type x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    label $name c $type
    port make
}
port_label vdd m1 2.0 [expr {$strip + 0.2}] 2.4 [expr {$strip + 0.4}]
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
