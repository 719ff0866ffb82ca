# catwalk-spine divider: six TSPC flops drawn here, and the kit's standard cells placed and wired by hand
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/divider.tcl

drc off
units microns
snap internal
cellname rename (UNNAMED) divider
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# every shape is placed at the current origin
set origin_x 0.0
set origin_y 0.0

proc rect {type x0 y0 x1 y1} {
    global origin_x origin_y
    box [expr {$origin_x + $x0}] [expr {$origin_y + $y0}] [expr {$origin_x + $x1}] [expr {$origin_y + $y1}]
    paint $type
}

proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# li to metal2 on a 0.17 um contact spot at (x, y)
proc spot {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1_at $x $y
}

# tap strip of a flop row (psd for vss, nsd for vdd), with its li and metal1 rail
proc tap_strip {diff contact x0 y0 x1 y1} {
    rect $diff $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    rect li [expr {$x0 + 0.085}] [expr {$y0 + 0.085}] [expr {$x1 - 0.085}] [expr {$y1 - 0.085}]
    rect viali [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    rect m1 [expr {$x0 + 0.135}] [expr {$y0 + 0.105}] [expr {$x1 - 0.135}] [expr {$y1 - 0.105}]
}

# TSPC flop rows, heights from the row's bottom edge
set n_top 1.85
set p_bottom 2.55
set gap 2.2
set clk_high 3.885
set clk_low 0.865
set row_height 5.1
set pitch 0.48

# One diffusion strip from column first to column last (centres), with contacts at the listed columns
proc strip {diff contact x first last y0 y1 columns} {
    global pitch
    set x0 [expr {$x + $first * $pitch - 0.145}]
    set x1 [expr {$x + $last * $pitch + 0.145}]
    rect $diff $x0 $y0 $x1 $y1
    foreach column $columns {
        set cx [expr {$x + $column * $pitch}]
        rect $contact [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y1 - 0.06}]
        rect li [expr {$cx - 0.085}] [expr {$y0 - 0.02}] [expr {$cx + 0.085}] [expr {$y1 + 0.02}]
    }
}

# vertical li from column centre cx between two heights
proc li_strap {cx y0 y1} {
    rect li [expr {$cx - 0.085}] $y0 [expr {$cx + 0.085}] $y1
}

# poly contact pad centred at (x, y), li over it
proc poly_pad {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# One stage at column origin x (x is column 0), of kind
#   P: p stack vdd-in-clk-out over n in (the p-latch halves)
#   N: n stack vss-in-clk-out under p in (the n-latch halves)
#   I: inverter
# Column 0 holds the supplies and the input pad, gate 1 the input, gate 2 the clock. The output
# leaves on li at the gap's height and runs to reach, where the next stage's input pad sits.
proc stage {kind x wp wn reach} {
    global n_top p_bottom gap clk_high clk_low pitch row_height
    set p_top [expr {$p_bottom + $wp}]
    set n_bottom [expr {$n_top - $wn}]
    set g1 [expr {$x + 0.5 * $pitch}]
    set g2 [expr {$x + 1.5 * $pitch}]
    set c1 [expr {$x + $pitch}]
    set c2 [expr {$x + 2 * $pitch}]

    # diffusion and source/drain contacts
    switch $kind {
        P {
            strip pdiff pdiffc $x 0 2 $p_bottom $p_top {0 2}
            strip ndiff ndiffc $x 0 1 $n_bottom $n_top {0 1}
        }
        N {
            strip pdiff pdiffc $x 0 1 $p_bottom $p_top {0 1}
            strip ndiff ndiffc $x 0 2 $n_bottom $n_top {0 2}
        }
        I {
            strip pdiff pdiffc $x 0 1 $p_bottom $p_top {0 1}
            strip ndiff ndiffc $x 0 1 $n_bottom $n_top {0 1}
        }
    }

    # input gate across both strips, its pad in the gap over column 0
    rect poly [expr {$g1 - 0.075}] [expr {$n_bottom - 0.13}] [expr {$g1 + 0.075}] [expr {$p_top + 0.13}]
    poly_pad $x $gap
    rect poly $x [expr {$gap - 0.165}] [expr {$g1 + 0.075}] [expr {$gap + 0.165}]

    # supplies: vdd up to the n-tap strip, vss down to the p-tap strip
    li_strap $x $p_top [expr {$row_height - 0.6}]
    li_strap $x 0.3 $n_bottom

    # clock gate, pad outside its own strip
    if {$kind eq "P"} {
        rect poly [expr {$g2 - 0.075}] [expr {$p_bottom - 0.13}] [expr {$g2 + 0.075}] $clk_high
        poly_pad $g2 $clk_high
        rect viali [expr {$g2 - 0.085}] [expr {$clk_high - 0.085}] [expr {$g2 + 0.085}] [expr {$clk_high + 0.085}]
    } elseif {$kind eq "N"} {
        rect poly [expr {$g2 - 0.075}] $clk_low [expr {$g2 + 0.075}] [expr {$n_top + 0.13}]
        poly_pad $g2 $clk_low
        rect viali [expr {$g2 - 0.085}] [expr {$clk_low - 0.085}] [expr {$g2 + 0.085}] [expr {$clk_low + 0.085}]
    }

    # output across the gap
    set low [expr {$gap - 0.085}]
    set high [expr {$gap + 0.085}]
    switch $kind {
        P {
            li_strap $c1 $n_top $high
            li_strap $c2 $low $p_bottom
        }
        N {
            li_strap $c1 $low $p_bottom
            li_strap $c2 $n_top $high
        }
        I {
            li_strap $c1 $n_top $p_bottom
        }
    }
    if {$reach ne ""} {
        rect li [expr {$c1 - 0.085}] $low $reach $high
    }
}

# One TSPC flop, drawn at the current origin (its lower-left corner): stages of 1.56 um (1.08 for
# the inverters) and the clock spine between the p-latch and the n-latch
set flop_width 8.4
set flop_starts {0.3 1.86 3.42 4.98 6.54 7.62}
set flop_d 0.3
set flop_q 8.1
set flop_spine 3.12

proc flop {} {
    global clk_high clk_low pitch flop_starts flop_spine
    set kinds {P P N N I I}
    set wp {1.0 1.0 1.0 1.0 0.84 0.84}
    set wn {0.65 0.65 0.65 0.65 0.42 0.42}
    for {set i 0} {$i < 6} {incr i} {
        set reach ""
        if {$i < 5} { set reach [expr {[lindex $flop_starts [expr {$i + 1}]] + 0.165}] }
        stage [lindex $kinds $i] [lindex $flop_starts $i] [lindex $wp $i] [lindex $wn $i] $reach
    }

    # clock: top track over the p-latch, bottom track under the n-latch, spine between
    set first [expr {[lindex $flop_starts 0] + 1.5 * $pitch}]
    set last [expr {[lindex $flop_starts 3] + 1.5 * $pitch}]
    rect m1 [expr {$first - 0.145}] [expr {$clk_high - 0.145}] [expr {$flop_spine + 0.15}] [expr {$clk_high + 0.145}]
    rect m1 [expr {$flop_spine - 0.15}] [expr {$clk_low - 0.145}] [expr {$last + 0.145}] [expr {$clk_low + 0.145}]
    rect m1 [expr {$flop_spine - 0.15}] [expr {$clk_low - 0.145}] [expr {$flop_spine + 0.15}] [expr {$clk_high + 0.145}]
}

# Block plan: the prescaler and retiming flops in the bottom row, the kit cells above them, the
# counter flops on top. Metal3 tracks run along the block, and each pin reaches its net's track
# on a metal2 stub.
set prescaler_x 0.2
set prescaler_y 0.0
set cells_y 5.6
set counter_x 0.0
set counter_y 9.3
set right_edge 34.04
set strap_vss 34.75
set strap_vdd 35.45
set width 35.9

# tracks of the prescaler's nets, between the bottom row and the kit cells, 1.2 um apart to keep
# the coupling between them low (see the notes); clkb runs level with the flops' clock vias
set track [dict create \
    pre_d 2.6 terminal 2.6 out_q 2.6 \
    clk 3.885 clkb 3.885 out 3.885 \
    pre_late 5.0 \
    pre 6.2]
# tracks of the counter's nets, over the kit cells and the top row
foreach {y nets} {
    7.7 {next0 dec1_n n1}
    8.4 {pclk borrow2 n1_n}
    9.1 {n0 count2 n4}
    9.8 {count0 n2}
    10.5 {next1}
    11.2 {count1}
    11.9 {load0_n}
    12.6 {load1_n}
    13.3 {next2}
    14.0 {mc kill0}
    14.7 {kill1}
} {
    foreach net $nets { dict set track $net $y }
}

# every pin is a via1 at (x, y), and its stub runs to the net's track
set stubs {}
proc pin {net x y} {
    global stubs origin_x origin_y
    lappend stubs [list $net [expr {$origin_x + $x}] [expr {$origin_y + $y}]]
}

# flop rows: flops, tap strips, n-well; each flop lists its d, clock and q nets
proc flop_row {x y flops} {
    global origin_x origin_y flop_width flop_d flop_q flop_spine gap clk_high clk_low row_height strap_vdd width
    set length [expr {[llength $flops] / 3 * $flop_width}]
    set origin_x $x
    set origin_y $y
    foreach {d clock q} $flops {
        flop
        spot $flop_d $gap
        pin $d $flop_d $gap
        spot $flop_q $gap
        pin $q $flop_q $gap
        if {$y == 0.0} { set at $clk_high } else { set at $clk_low }
        via1_at $flop_spine $at
        pin $clock $flop_spine $at
        set origin_x [expr {$origin_x + $flop_width}]
    }
    set origin_x $x
    tap_strip psd psc 0.0 0.0 $length 0.5
    tap_strip nsd nsc 0.0 [expr {$row_height - 0.75}] $length [expr {$row_height - 0.25}]
    rect nwell -0.2 2.37 [expr {$length + 0.2}] [expr {$row_height - 0.07}]

    # rails run on to the supply straps at the right edge
    rect m1 [expr {$length - 0.2}] 0.105 [expr {$width - $x}] 0.395
    rect m1 [expr {$length - 0.2}] [expr {$row_height - 0.645}] [expr {$width - $x}] [expr {$row_height - 0.355}]
    set origin_x 0.0
    set origin_y 0.0
}

flop_row $prescaler_x $prescaler_y {pre_d clkb pre  pre clkb pre_late  terminal clkb out_q}
flop_row $counter_x $counter_y {next0 pclk count0  next1 pclk count1  next2 pclk count2}

# kit cells in one row, each with its pins' contact spots (cell-local) and nets
set spots {
    clkbuf_4 {A {0.60 1.04} X {2.46 1.16}}
    clkbuf_2 {A {0.605 1.04} X {1.555 1.34}}
    a21oi_1 {A1 {1.12 1.16} A2 {1.59 1.16} B1 {0.18 1.0} Y {0.5925 1.2}}
    inv_1 {A {0.485 1.195} Y {0.935 1.19}}
    nor3_1 {A {1.62 1.16} B {0.71 1.6} C {0.2575 1.16} Y {0.70 0.74}}
    and2_1 {A {0.23 1.5} B {1.165 1.2} X {2.09 1.2}}
    nor2_1 {A {1.12 1.2} B {0.26 1.2} Y {0.69 1.2}}
    xor2_1 {A {1.115 1.175} B {0.5475 1.2} X {2.975 1.9}}
    buf_2 {A {0.2625 1.17} X {1.23 1.2}}
    tapvpwrvgnd_1 {}
}
set cell_width {clkbuf_4 2.76 clkbuf_2 1.84 a21oi_1 1.84 inv_1 1.38 nor3_1 1.84 and2_1 2.30 nor2_1 1.38
    xor2_1 3.22 buf_2 1.84 tapvpwrvgnd_1 0.46}
set cells {
    tap tapvpwrvgnd_1 {}
    x1 clkbuf_4 {A clk X clkb}
    x2 a21oi_1 {A1 pre_late A2 mc B1 pre Y pre_d}
    x20 and2_1 {A terminal B n0 X mc}
    x5 clkbuf_2 {A pre X pclk}
    x9 nor3_1 {A count0 B count1 C count2 Y terminal}
    x10 and2_1 {A terminal B load0_n X kill0}
    x11 and2_1 {A terminal B load1_n X kill1}
    x12 nor2_1 {A count0 B kill0 Y next0}
    tap tapvpwrvgnd_1 {}
    x13 xor2_1 {A count1 B count0 X dec1_n}
    x14 nor2_1 {A dec1_n B kill1 Y next1}
    x15 nor2_1 {A count0 B count1 Y borrow2}
    x16 xor2_1 {A count2 B borrow2 X next2}
    x6 inv_1 {A n1 Y n1_n}
    x7 a21oi_1 {A1 n2 A2 n1 B1 n4 Y load1_n}
    x8 a21oi_1 {A1 n2 A2 n1_n B1 n4 Y load0_n}
    x22 buf_2 {A out_q X out}
    tap tapvpwrvgnd_1 {}
}
set x 0.0
foreach {name cell connections} $cells {
    box $x $cells_y $x $cells_y
    getcell sky130_fd_sc_hd__$cell
    if {$name ne "tap"} { identify $name }
    foreach {pin_name net} $connections {
        lassign [dict get [dict get $spots $cell] $pin_name] px py
        spot [expr {$x + $px}] [expr {$cells_y + $py}]
        pin $net [expr {$x + $px}] [expr {$cells_y + $py}]
    }
    set x [expr {$x + [dict get $cell_width $cell]}]
}

# stubs and tracks; each track runs only between the stubs that it meets, and stubs of one net
# closer than 0.6 um share one via2, joined on metal2, since two vias there would break spacing
set reaches [dict create]
set by_net [dict create]
foreach stub $stubs {
    lassign $stub net x y
    set ty [dict get $track $net]
    set low [expr {min($y, $ty) - 0.2}]
    set high [expr {max($y, $ty) + 0.2}]
    rect m2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    dict lappend by_net $net [list $x $low $high]
}
dict for {net stubs_of_net} $by_net {
    set ty [dict get $track $net]
    set last ""
    foreach stub [lsort -real -index 0 $stubs_of_net] {
        lassign $stub x low high
        if {$last ne "" && $x - [lindex $last 0] < 0.6} {
            rect m2 [lindex $last 0] [expr {max($low, [lindex $last 1])}] $x [expr {min($high, [lindex $last 2])}]
            continue
        }
        via2_at $x $ty
        rect m2 [expr {$x - 0.14}] [expr {$ty - 0.185}] [expr {$x + 0.14}] [expr {$ty + 0.185}]
        set last $stub
    }
    set xs [lsort -real [lmap stub $stubs_of_net {lindex $stub 0}]]
    dict set reaches $net [list [lindex $xs 0] [lindex $xs end]]
}

# the clock input comes in at the left edge, on the side that faces d2c
dict set reaches clk [list 0.0 [lindex [dict get $reaches clk] 1]]
dict for {net reach} $reaches {
    lassign $reach low high
    set y [dict get $track $net]
    # at least 0.75 um long, for the metal3 area rule
    if {$high - $low < 0.35} { set high [expr {$low + 0.35}] }
    rect m3 [expr {max(0.0, $low - 0.2)}] [expr {$y - 0.17}] [expr {$high + 0.2}] [expr {$y + 0.17}]
}

# supplies: the kit row's rails run on to the straps, and each strap takes its own rails
rect m1 $right_edge [expr {$cells_y - 0.24}] $width [expr {$cells_y + 0.24}]
rect m1 $right_edge [expr {$cells_y + 2.48}] $width [expr {$cells_y + 2.96}]
set vss_rails [list 0.25 $cells_y [expr {$counter_y + 0.25}]]
set vdd_rails [list [expr {$row_height - 0.5}] [expr {$cells_y + 2.72}] [expr {$counter_y + $row_height - 0.5}]]
rect m2 [expr {$strap_vss - 0.15}] 0.0 [expr {$strap_vss + 0.15}] [expr {$counter_y + $row_height}]
rect m2 [expr {$strap_vdd - 0.15}] 0.0 [expr {$strap_vdd + 0.15}] [expr {$counter_y + $row_height}]
foreach y $vss_rails { via1_at $strap_vss $y }
foreach y $vdd_rails { via1_at $strap_vdd $y }

# ports, labelled on metal in the top cell
proc port_label {name type x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    label $name c $type
    port make
}
proc track_label {name net at} {
    global track
    set y [dict get $track $net]
    port_label $name m3 [expr {$at - 0.1}] [expr {$y - 0.1}] [expr {$at + 0.1}] [expr {$y + 0.1}]
}
port_label vdd m2 [expr {$strap_vdd - 0.1}] 1.0 [expr {$strap_vdd + 0.1}] 1.2
port_label vss m2 [expr {$strap_vss - 0.1}] 1.0 [expr {$strap_vss + 0.1}] 1.2
track_label clk clk 0.1
track_label out out [lindex [dict get $reaches out] 1]
foreach {name net} {n\[0\] n0 n\[1\] n1 n\[2\] n2 n\[4\] n4} {
    track_label $name $net [lindex [dict get $reaches $net] 1]
}

# n[3] has no load, since the reload value is decoded from n[4], n[2], n[1] and n[0] alone
rect m3 [expr {$right_edge - 0.8}] 13.9 $right_edge 14.24
port_label n\[3\] m3 [expr {$right_edge - 0.3}] 13.97 [expr {$right_edge - 0.1}] 14.17

if {![info exists gds_path]} { set gds_path build/gds/divider.gds }
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
