# catwalk-spine integral pump: code DAC, source and sink, steering, hold and preset switches, OTA, C_I
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cp_int.tcl

drc off
units microns
snap internal
cellname rename (UNNAMED) cp_int
addpath $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag

proc rect {type x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $type
}

proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# One transistor (kind n, nlvt, p or plvt) with nf fingers of width w and length l, drawn from (x, y) to the
# right, its gates joined in a poly bar above the diffusion. Short channels get a wider pitch, so that
# every source and drain column can take its own metal2 riser. Returns the column centres (even columns
# are sources), the gate bar's centre line and its left end.
proc mos {kind x y w l nf} {
    set diff [expr {[string index $kind 0] eq "p" ? "pdiff" : "ndiff"}]
    set contact [expr {[string index $kind 0] eq "p" ? "pdiffc" : "ndiffc"}]
    set pitch [expr {max(0.28 + $l, 0.5)}]
    set gap [expr {($pitch - 0.17 - $l) / 2.0}]
    set length [expr {0.29 + $nf * $pitch}]
    rect $diff $x $y [expr {$x + $length}] [expr {$y + $w}]

    set bar [expr {$y + $w + 0.15}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + 0.06 + $i * $pitch}]
        lappend columns [expr {$cx + 0.085}]
        rect $contact $cx [expr {$y + 0.06}] [expr {$cx + 0.17}] [expr {$y + $w - 0.06}]
        rect li $cx [expr {$y - 0.02}] [expr {$cx + 0.17}] [expr {$y + $w + 0.02}]
        rect viali $cx [expr {$y + 0.06}] [expr {$cx + 0.17}] [expr {$y + $w - 0.06}]
        rect m1 [expr {$cx - 0.03}] $y [expr {$cx + 0.2}] [expr {$y + $w}]
        if {$i < $nf} {
            set gx [expr {$cx + 0.17 + $gap}]
            rect poly $gx [expr {$y - 0.13}] [expr {$gx + $l}] [expr {$bar + 0.37}]
            if {$kind in {nlvt plvt}} { rect [string index $kind 0]fetlvt $gx $y [expr {$gx + $l}] [expr {$y + $w}] }
        }
    }

    # gate bar, widened for a contact where the gates span less than 0.5 um
    set first [expr {$x + 0.23 + $gap}]
    set last [expr {$first + ($nf - 1) * $pitch + $l}]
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
    return [list $columns [expr {$bar + 0.185}] $first]
}


# Rows from the bottom up, each device as: name, kind, total width, length, fingers, drain, gate, source.
# The source column comes first, so the hold switch's vint side faces its dummy and its common side
# faces the hold-path switch to dump, on the n row and the p row alike.
set rows {
    {n {
        {M23 nlvt 2 0.15 1 vint isolate vint}
        {M21 nlvt 4 0.15 1 common isolateb vint}
        {M25 nlvt 2 0.15 1 dump isolate common}
        {M19 nlvt 4 0.15 1 common dn sink}
        {M20 nlvt 4 0.15 1 dump dnb sink}
        {M27 nlvt 2 0.15 1 middle preset vint}
        {M29 nlvt 2 0.15 1 middle preset vmid}
        {M31 nlvt 1 0.15 1 middle presetb dump}
        {M16 nlvt 24 2 8 sink ngate vss}
        {M14 nlvt 12 2 4 ngate ngate vss}
        {M1 n 19 2 4 iref iref vss}
        {M2 n 2 2 1 leg0 iref vss}
        {M7 n 1 0.15 1 pgate ii_code[0] leg0}
        {M3 n 4 2 1 leg1 iref vss}
        {M8 n 1 0.15 1 pgate ii_code[1] leg1}
        {M4 n 8 2 2 leg2 iref vss}
        {M9 n 1 0.15 1 pgate ii_code[2] leg2}
        {M5 n 16 2 4 leg3 iref vss}
        {M10 n 1 0.15 1 pgate ii_code[3] leg3}
        {M6 n 32 2 8 leg4 iref vss}
        {M11 n 1 0.15 1 pgate ii_code[4] leg4}
    }}
    {p {
        {M24 plvt 4 0.35 1 vint isolateb vint}
        {M22 plvt 8 0.35 1 common isolate vint}
        {M26 plvt 4 0.35 1 dump isolateb common}
        {M17 plvt 8 0.35 2 common upb source}
        {M18 plvt 8 0.35 2 dump up source}
        {M28 plvt 4 0.35 1 middle presetb vint}
        {M30 plvt 4 0.35 1 middle presetb vmid}
        {M32 plvt 2 0.35 1 middle preset dump}
        {M15 p 96 2 16 source pgate vdd}
        {M12 p 48 2 8 pgate pgate vdd}
        {M13 p 48 2 8 ngate pgate vdd}
    }}
    {n {
        {x4.M8 nlvt 10 1 2 x4.fold1 vint x4.tailn}
        {x4.M9 nlvt 10 1 2 x4.fold2 dump x4.tailn}
        {x4.M7 n 10 2 2 x4.tailn iref vss}
        {x4.M1 n 10 2 2 x4.pbias iref vss}
        {x4.M3 n 10 2 2 x4.pcas iref vss}
        {x4.M6 n 1 2 1 x4.ncas x4.ncas vss}
        {x4.M17 n 5 0.5 1 x4.mirror x4.ncas x4.low1}
        {x4.M18 n 5 0.5 1 dump x4.ncas x4.low2}
        {x4.M19 n 20 2 4 x4.low1 x4.mirror vss}
        {x4.M20 n 20 2 4 x4.low2 x4.mirror vss}
    }}
    {p {
        {x4.M11 plvt 20 1 4 x4.low1 vint x4.tailp}
        {x4.M12 plvt 20 1 4 x4.low2 dump x4.tailp}
        {x4.M10 p 20 2 4 x4.tailp x4.pbias vdd}
        {x4.M2 p 20 2 4 x4.pbias x4.pbias vdd}
        {x4.M4 p 2 1 1 x4.pcas x4.pcas vdd}
        {x4.M5 p 20 2 4 x4.ncas x4.pbias vdd}
        {x4.M13 p 40 2 8 x4.fold1 x4.pbias vdd}
        {x4.M14 p 40 2 8 x4.fold2 x4.pbias vdd}
        {x4.M15 p 10 0.5 2 x4.mirror x4.pcas x4.fold1}
        {x4.M16 p 10 0.5 2 dump x4.pcas x4.fold2}
    }}
}

# kit cells of the logic row: name, cell, width, and each pin as net, access point in the cell (um) and
# riser offset. The nor3's C lies under Y, so its riser steps out to the left over the tap cell.
set logic {
    {x1 nor3_1 1.84 {{preset 0.2575 1.16 -0.45} {isolateb 0.2575 1.8 0} {guard 0.7125 1.66 0} {hold 1.62 1.16 0}}}
    {x2 inv_2 1.38 {{isolateb 0.27 1.2 0} {isolate 0.73 1.19 0}}}
    {x3 inv_1 1.38 {{preset 0.485 1.2 0} {presetb 0.935 1.19 0}}}
}

# channel of each net: the channel above every row that the net touches, and above the logic for the caps
set channels [dict create]
proc touch {net channel} {
    global channels
    if {![dict exists $channels $net] || $channel ni [dict get $channels $net]} {
        dict lappend channels $net $channel
    }
}
set row_index 0
foreach row $rows {
    touch [expr {[lindex $row 0] eq "n" ? "vss" : "vdd"}] $row_index
    foreach device [lindex $row 1] {
        foreach net [lrange $device 5 7] { touch $net $row_index }
    }
    incr row_index
}
set logic_row $row_index
foreach net {vss vdd} { touch $net $logic_row }
foreach cell $logic {
    foreach pin [lindex $cell 3] { touch [lindex $pin 0] $logic_row }
}
foreach net {vint vss dump} { touch $net $logic_row }

# vint takes the top track of every channel with vss under it, and common runs between vss and vdd, so
# that either side of the hold switch has only quiet supplies beside it. The gate lines of the switch
# swing in opposite directions, and next to vint they put a kick on C_I.
set quiet {vint vss common vdd}
proc ordered {nets} {
    global quiet
    set rest [lmap net $nets {expr {$net in $quiet ? [continue] : $net}}]
    set first [lmap net [lreverse $quiet] {expr {$net in $nets ? $net : [continue]}}]
    return [concat $rest $first]
}

# metal4 spines at the left edge, one for each net that reaches more than one channel, vint outermost
set spines [dict create]
set spine_pitch 0.8
set count 0
foreach net [lreverse [ordered [dict keys $channels]]] {
    if {[llength [dict get $channels $net]] > 1} {
        dict set spines $net [expr {1.0 + $count * $spine_pitch}]
        incr count
    }
}
set row_x [expr {1.0 + $count * $spine_pitch + 1.5}]
set tap_x [expr {$row_x - 0.7}]

# risers: row, net, x and the height where each starts
set risers {}
proc riser {row net x y} {
    global risers
    via1_at $x $y
    lappend risers [list $row $net $x $y]
}

# substrate and n-well tap strips under a row
proc tap_strip {kind x0 y0 x1} {
    set y1 [expr {$y0 + 0.5}]
    set implant [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    rect $implant $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    rect li [expr {$x0 + 0.085}] [expr {$y0 + 0.085}] [expr {$x1 - 0.085}] [expr {$y1 - 0.085}]
    rect viali [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    rect m1 [expr {$x0 + 0.135}] [expr {$y0 + 0.105}] [expr {$x1 - 0.135}] [expr {$y1 - 0.105}]
}

set track_pitch 0.7
set channel_y {}
set right 0.0
set y 1.0
set row_index 0
foreach row $rows {
    lassign $row kind devices
    set supply [expr {$kind eq "n" ? "vss" : "vdd"}]
    set strip_y $y
    set device_y [expr {$y + 1.0}]

    # devices left to right, with a riser on every column and one at the gate bar's right end
    set x $row_x
    set tallest 0.0
    foreach device $devices {
        lassign $device name type width length fingers drain gate source
        set finger [expr {double($width) / $fingers}]
        set tallest [expr {max($tallest, $finger)}]
        lassign [mos $type $x $device_y $finger $length $fingers] columns bar first
        set i 0
        foreach column $columns {
            set net [expr {$i % 2 ? $drain : $source}]
            riser $row_index $net $column [expr {$device_y + $finger - 0.2}]
            incr i
        }
        set gate_x [expr {[lindex $columns end] + 0.5}]
        rect m1 [expr {$first + 0.02}] [expr {$bar - 0.16}] [expr {$gate_x + 0.13}] [expr {$bar + 0.16}]
        riser $row_index $gate $gate_x $bar
        set x [expr {$gate_x + 1.0}]
    }
    set row_right $x
    set right [expr {max($right, $row_right)}]

    # tap strip under the row, its riser left of the first device
    tap_strip $kind [expr {$tap_x - 0.25}] $strip_y $row_right
    riser $row_index $supply $tap_x [expr {$strip_y + 0.25}]
    if {$kind eq "p"} {
        rect nwell [expr {$tap_x - 0.5}] [expr {$strip_y - 0.2}] [expr {$row_right + 0.3}] [expr {$device_y + $tallest + 0.3}]
    }

    set nets [dict keys [dict filter $channels script {net list} {expr {$row_index in $list}}]]
    set bottom [expr {$device_y + $tallest + 1.2}]
    lappend channel_y $bottom
    set y [expr {$bottom + [llength $nets] * $track_pitch + 1.2}]
    incr row_index
}

# logic row: tap cell, nor3 and the two inverters abutted, rails run out to the left for their risers
set cell_x [expr {$row_x + 1.0}]
set cell_y [expr {$y + 0.5}]
box $cell_x $cell_y $cell_x $cell_y
getcell sky130_fd_sc_hd__tapvpwrvgnd_1
set x [expr {$cell_x + 0.46}]
foreach cell $logic {
    lassign $cell name type width pins
    box $x $cell_y $x $cell_y
    getcell sky130_fd_sc_hd__$type
    foreach pin $pins {
        lassign $pin net px py offset
        set cx [expr {$x + $px}]
        set cy [expr {$cell_y + $py}]
        rect viali [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
        set low [expr {min($cx, $cx + $offset)}]
        set high [expr {max($cx, $cx + $offset)}]
        rect m1 [expr {$low - 0.13}] [expr {$cy - 0.16}] [expr {$high + 0.13}] [expr {$cy + 0.16}]
        riser $logic_row $net [expr {$cx + $offset}] $cy
    }
    set x [expr {$x + $width}]
}
rect m1 $tap_x [expr {$cell_y - 0.24}] $cell_x [expr {$cell_y + 0.24}]
rect m1 [expr {$tap_x + 0.7}] [expr {$cell_y + 2.48}] $cell_x [expr {$cell_y + 2.96}]
riser $logic_row vss [expr {$tap_x + 0.13}] $cell_y
riser $logic_row vdd [expr {$tap_x + 0.83}] [expr {$cell_y + 2.72}]
set nets [dict keys [dict filter $channels script {net list} {expr {$logic_row in $list}}]]
set bottom [expr {$cell_y + 4.0}]
lappend channel_y $bottom
set y [expr {$bottom + [llength $nets] * $track_pitch + 3.0}]

# MIM capacitor as the kit draws it: top plate (metal4) over the whole contact, bottom plate 0.2 wider in
# metal3 with a tab below for its via
proc mim {x y side tab_x} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $side + 0.2}] [expr {$y + $side + 0.2}]
    rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $side - 0.2}] [expr {$y + $side - 0.2}]
    rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $side - 0.195}] [expr {$y + $side - 0.195}]
    rect m3 [expr {$tab_x - 0.5}] [expr {$y - 1.4}] [expr {$tab_x + 0.5}] $y
    via3_at $tab_x [expr {$y - 0.9}]
}

# C_I and the dump capacitor above the logic; each plate drops a metal4 strap to its track
set cap_y $y
set ci_x $row_x
set dump_x [expr {$ci_x + 100.0 + 3.0}]
mim $ci_x $cap_y 100.0 [expr {$ci_x + 2.0}]
mim $dump_x $cap_y 30.0 [expr {$dump_x + 2.0}]
set straps [list [list vss [expr {$ci_x + 2.0}] [expr {$cap_y - 0.9}]] [list vint [expr {$ci_x + 50.0}] [expr {$cap_y + 1.0}]] \
    [list vss [expr {$dump_x + 2.0}] [expr {$cap_y - 0.9}]] [list dump [expr {$dump_x + 15.0}] [expr {$cap_y + 1.0}]]]
set right [expr {max($right, $dump_x + 30.2)}]

# channels: one metal3 track a net, metal2 risers up to it, and the spine's via
set tops [dict create]
set bottoms [dict create]
set labelled {}
set label_at [dict create]
for {set channel 0} {$channel <= $logic_row} {incr channel} {
    set nets [ordered [dict keys [dict filter $channels script {net list} {expr {$channel in $list}}]]]
    set bottom [lindex $channel_y $channel]
    set k 0
    foreach net $nets {
        set track [expr {$bottom + 0.35 + $k * $track_pitch}]
        set xs {}
        foreach item $risers {
            lassign $item row name x y0
            if {$row != $channel || $name ne $net} continue
            rect m2 [expr {$x - 0.15}] [expr {$y0 - 0.18}] [expr {$x + 0.15}] [expr {$track + 0.2}]
            via2_at $x $track
            lappend xs $x
        }
        if {$channel == $logic_row} {
            foreach item $straps {
                lassign $item name x y1
                if {$name ne $net} continue
                via3_at $x $track
                rect m4 [expr {$x - 0.2}] $track [expr {$x + 0.2}] $y1
                lappend xs $x
            }
        }
        if {[dict exists $spines $net]} {
            set sx [dict get $spines $net]
            via3_at $sx $track
            lappend xs $sx
            if {![dict exists $bottoms $net]} { dict set bottoms $net $track }
            dict set tops $net $track
        }
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        rect m3 [expr {$low - 0.3}] [expr {$track - 0.2}] [expr {$high + 0.3}] [expr {$track + 0.2}]
        if {$net ni $labelled} {
            lappend labelled $net
            dict set label_at $net [list [expr {$low - 0.3}] $track]
        }
        incr k
    }
}
dict for {net x} $spines {
    rect m4 [expr {$x - 0.2}] [expr {[dict get $bottoms $net] - 0.2}] [expr {$x + 0.2}] [expr {[dict get $tops $net] + 0.2}]
}

# ports, labelled on their metal3 tracks in the top cell
foreach net {vdd vss up upb dn dnb ii_code[4] ii_code[3] ii_code[2] ii_code[1] ii_code[0] hold guard preset iref vmid vint} {
    lassign [dict get $label_at $net] x track
    box $x [expr {$track - 0.1}] [expr {$x + 0.3}] [expr {$track + 0.1}]
    label $net c m3
    port make
}

puts "cp_int outline: [format %.2f $right] x [format %.2f [expr {$cap_y + 100.2}]] um"
if {![info exists gds_path]} { set gds_path build/gds/cp_int.gds }
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
