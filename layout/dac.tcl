# Magic script that draws the dac array and writes build/layout/dac.gds

# Element pitch
# Every element is one 11 um finger on this pitch, so all of them see the same neighbours.
set pitch_x 13.0
set pitch_y 19.0

# Common-centroid grid, top row first
# Each entry is one string of two elements (top element on the left), 7 to 4 a bit, R the reference.
set grid {
    {6 7 5 7 7 5 7 6}
    {7 6 7 R 4 7 6 7}
    {7 6 7 4 R 7 6 7}
    {6 7 5 7 7 5 7 6}
}

# Stack rows, by row number (grid rows are 0 to 3)
# Each stack has its top half above the grid and its bottom half at the mirror place below.
# A digit is an element of that bit's stack, d of the dummy stack, - an edge dummy.
set stack_rows {
     5 {- - - 3 1 1 1 1 2 2 - - - - - -}
     4 {0 0 0 0 0 0 0 0 d d d d d d d d}
    -1 {d d d d d d d d 0 0 0 0 0 0 0 0}
    -2 {- - - - - - 2 2 1 1 1 1 3 - - -}
}

# Stack routes: column and offset of the track to the top node, and of the track that joins the halves
# Lanes are the heights of the metal-2 runs inside the upper and lower rows.
set stack_routes {
    0 {0 1.5}  {7 5.9}   2  2
    d {8 1.5}  {16 0.0}  2 -2
    1 {4 1.5}  {7 7.1}   2  2
    2 {8 3.0}  {9 3.0}   2 -2
    3 {3 0.0}  {3 3.0}   2  0
}

# Stacks whose halves are joined by a wide run in metal 4 and metal 3 instead of a thin track
# Bit 3 has only two elements, so a thin join (about 50 Ohm) would cost it about 11 nA.
set wide_joins {3}

# Element widths
array set width {7 15 6 15 5 15 4 15 R 15 3 15 2 15.56 1 15.9 0 16.07 d 16.07 - 15}

# Ring of edge dummies round rows -2 to 5 and columns 0 to 15
set first_row -3
set last_row 6
set first_col -1
set last_col 16

# Branch buses in metal 4 over the top ring row, lowest first
set buses {7 6 5 4 R 3 2 1 0 d}

# Top band, one column a branch: the cascode (fingers, finger width) and the enable of its driver
# The reference cascode has no driver, its gate is on vcn and its drain is iref. A steering column
# follows bits 2, 1 and 0: its cascode takes the stack's current to vdd while the bit is off, and
# its driver takes nb from the driver of the column on its left.
set band_pitch 19.5
set band {
    7 {8 8}   b7
    6 {4 8}   b6
    5 {2 8}   b5
    4 {1 8}   b4
    R {1 8}   -
    3 {1 4}   b3
    2 {1 2}   b2
    2 {1 2}   steer
    1 {1 1}   b1
    1 {1 1}   steer
    0 {1 0.5} b0
    0 {1 0.5} steer
    d {1 0.5} bd
}

# Width of the vss mesh's edge verticals
set edge_width 5.0


# Geometry helpers, in um

proc on_grid {value} { format %.3f [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    units microns
    box values [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]
    paint $layer
}

proc col_x {col} { expr {$col * $::pitch_x} }
proc row_y {row} { expr {$row * $::pitch_y} }

# A via of one cut between two metals, each metal a square of half side pad about the cut
proc via {cut lower upper pad half x y} {
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { via via1 metal1 metal2 0.3 0.15 $x $y }
proc via2 {x y} { via via2 metal2 metal3 0.3 0.15 $x $y }
proc via3 {x y} { via via3 metal3 metal4 0.35 0.17 $x $y }
proc via4 {x y} { via via4 metal4 metal5 0.85 0.6 $x $y }

# Vias of several cuts, one tile from x0 to x1 on a pad that overhangs it by pad
proc via_row {cut lower upper pad x0 x1 y0 y1} {
    rect $lower [expr {$x0 - $pad}] [expr {$y0 - $pad}] [expr {$x1 + $pad}] [expr {$y1 + $pad}]
    rect $upper [expr {$x0 - $pad}] [expr {$y0 - $pad}] [expr {$x1 + $pad}] [expr {$y1 + $pad}]
    rect $cut $x0 $y0 $x1 $y1
}

proc wire_x {layer x0 x1 y half} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    rect $layer [expr {$x0 - $half}] [expr {$y - $half}] [expr {$x1 + $half}] [expr {$y + $half}]
}

proc wire_y {layer x y0 y1 half} {
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    rect $layer [expr {$x - $half}] [expr {$y0 - $half}] [expr {$x + $half}] [expr {$y1 + $half}]
}

# Vertical metal-3 run, kept in a list so the vss vias can keep clear of it
proc metal3_run {x y0 y1 half} {
    wire_y metal3 $x $y0 $y1 $half
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    lappend ::metal3_runs [list [expr {$x - $half}] [expr {$x + $half}] $y0 $y1]
}

proc label_port {name layer x y} {
    units microns
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    label $name c $layer
}


# Devices from the kit's generator, one cell for each size

proc device {kind args} {
    global devices
    set key [list $kind {*}$args]
    if {![info exists devices($key)]} {
        # the generator draws in Magic's default units
        units default
        set devices($key) [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
        units microns
    }
    return $devices($key)
}

proc place {cell x y} {
    load dac
    units microns
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    getcell $cell child 0 0
}


# Element and its terminals
# Drain on the left, source on the right, gate contact on top, for every element.

proc element {col row w} {
    place [device nfet_01v8 w $w l 11 nf 1 m 1 guard 0 topc 1 botc 0] [col_x $col] [row_y $row]
}

proc drain_x {col} { expr {[col_x $col] - 5.645} }
proc source_x {col} { expr {[col_x $col] + 5.645} }
proc gate_y {row w} { expr {[row_y $row] + $w / 2.0 + 0.005} }
proc tap_y {row} { expr {[row_y $row] - $::pitch_y / 2.0} }

# drain or source to metal 2 at a lane height
proc drain_pad {col row lane} {
    set x [drain_x $col]
    set y [expr {[row_y $row] + $lane}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.3}]
    via1 [expr {$x + 0.2}] $y
    return [list [expr {$x + 0.2}] $y]
}

proc source_pad {col row lane} {
    set x [source_x $col]
    set y [expr {[row_y $row] + $lane}]
    rect metal1 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.115}] [expr {$y + 0.3}]
    via1 [expr {$x - 0.2}] $y
    return [list [expr {$x - 0.2}] $y]
}

proc source_to_vss {col row} {
    set x [source_x $col]
    rect metal1 [expr {$x - 0.115}] [tap_y $row] [expr {$x + 0.115}] [expr {[row_y $row] - 5.0}]
}

proc drain_to_vss {col row} {
    set x [drain_x $col]
    rect metal1 [expr {$x - 0.115}] [tap_y $row] [expr {$x + 0.115}] [expr {[row_y $row] - 5.0}]
}

# source of one element to the drain of its right neighbour
proc bridge {col row} {
    set y [row_y $row]
    rect metal1 [expr {[source_x $col] - 0.115}] [expr {$y - 5.0}] [expr {[drain_x [expr {$col + 1}]] + 0.115}] [expr {$y + 5.0}]
}

proc gate_to_vbn {col row w} {
    set x [col_x $col]
    set y [gate_y $row $w]
    rect metal1 [expr {$x - 0.4}] $y [expr {$x + 0.4}] [expr {$y + 0.6}]
    via1 $x [expr {$y + 0.3}]
}

proc gate_to_vss {col row w} {
    set x [col_x $col]
    rect metal1 [expr {$x - 0.4}] [gate_y $row $w] [expr {$x + 0.4}] [tap_y [expr {$row + 1}]]
}

proc edge_dummy {col row} {
    element $col $row 15
    drain_to_vss $col $row
    source_to_vss $col $row
    gate_to_vss $col $row 15
    incr ::dummies
}


# First place right of x0 where a riser keeps clear of every metal-3 track
proc riser_x {x0} {
    set x $x0
    for {set step 0} {$step < 40} {incr step} {
        set clear 1
        foreach track $::tracks {
            if {abs($track - $x) < 1.2} { set clear 0; break }
        }
        if {$clear} { return $x }
        set x [expr {$x + 0.5}]
    }
    error "no clear place for a riser near $x0"
}

# Substrate tap strip on vss
# Tap contacts alternate with metal-1 vias along the strip, since Magic cannot stack the two.
proc tap_strip {x0 x1 y} {
    rect psd $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect locali $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    rect metal1 $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    for {set x [expr {$x0 + 0.3}]} {$x + 3.0 < $x1} {set x [expr {$x + 3.0}]} {
        rect psc $x [expr {$y - 0.085}] [expr {$x + 2.0}] [expr {$y + 0.085}]
        rect viali [expr {$x + 2.3}] [expr {$y - 0.085}] [expr {$x + 2.7}] [expr {$y + 0.085}]
    }
}

# Vias of several cuts from a tap strip up to metal 4, 2 um long, wherever metal 3 is free
proc strip_vias {y x0 x1} {
    set length 2.0
    set x $x0
    for {set step 0} {$step < 1000 && $x + $length <= $x1} {incr step} {
        if {[metal3_free $x [expr {$x + $length}] $y]} {
            via_row via1 metal1 metal2 0.15 [expr {$x + 0.15}] [expr {$x + $length - 0.15}] [expr {$y - 0.15}] [expr {$y + 0.15}]
            via_row via2 metal2 metal3 0.15 [expr {$x + 0.15}] [expr {$x + $length - 0.15}] [expr {$y - 0.15}] [expr {$y + 0.15}]
            via_row via3 metal3 metal4 0.18 [expr {$x + 0.18}] [expr {$x + $length - 0.18}] [expr {$y - 0.12}] [expr {$y + 0.22}]
            set x [expr {$x + $length + 1.5}]
        } else {
            set x [expr {$x + 0.5}]
        }
    }
}

# Whether a metal-3 pad from x0 to x1 at height y keeps 0.4 um from every metal-3 run
proc metal3_free {x0 x1 y} {
    foreach run $::metal3_runs {
        lassign $run left right bottom top
        if {$bottom - 0.8 < $y && $top + 0.8 > $y && $left - 0.4 < $x1 && $right + 0.4 > $x0} { return 0 }
    }
    return 1
}

# n-well strip with its tap, the well on one supply
proc well_strip {x0 x1 y0 y1 tap} {
    rect nwell $x0 $y0 $x1 $y1
    rect nsd [expr {$x0 + 0.5}] [expr {$tap - 0.25}] [expr {$x1 - 0.5}] [expr {$tap + 0.25}]
    rect locali [expr {$x0 + 0.5}] [expr {$tap - 0.2}] [expr {$x1 - 0.5}] [expr {$tap + 0.2}]
    rect metal1 [expr {$x0 + 0.5}] [expr {$tap - 0.3}] [expr {$x1 - 0.5}] [expr {$tap + 0.3}]
    for {set x [expr {$x0 + 0.8}]} {$x + 3.0 < $x1 - 0.5} {set x [expr {$x + 3.0}]} {
        rect nsc $x [expr {$tap - 0.085}] [expr {$x + 2.0}] [expr {$tap + 0.085}]
        rect viali [expr {$x + 2.3}] [expr {$tap - 0.085}] [expr {$x + 2.7}] [expr {$tap + 0.085}]
    }
}

# Cascode: sources down to the source bar and the riser, drains to the drain bar
proc cascode {bit xc fingers finger_w} {
    global cascode_bottom source_bar drain_bar bus_y bus_span
    set yc [expr {$cascode_bottom + $finger_w / 2.0 + 0.155}]
    place [device nfet_01v8 w $finger_w l 1 nf $fingers m 1 guard 0 topc 1 botc 0] $xc $yc
    set sources {}
    set drains {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$xc + ($i - $fingers / 2.0) * 1.29}]
        if {$i % 2 == 0} {
            wire_y metal1 $x $source_bar $cascode_bottom 0.115
            via1 $x $source_bar
            lappend sources $x
        } else {
            wire_y metal1 $x $drain_bar $cascode_bottom 0.115
            via1 $x $drain_bar
            lappend drains $x
        }
    }
    # The band is wider than the array, so a riser near either end moves inside the vss edge verticals.
    set riser [riser_x [expr {max($xc + 3.0, $::riser_min)}]]
    if {$riser > $::riser_max} {
        set riser [riser_x [expr {min($xc - 4.75, $::riser_max)}]]
    }
    if {$riser > $::riser_max} { error "no place for the riser of the cascode at $xc" }
    wire_x metal2 [lindex $sources 0] [lindex $sources end] $source_bar 0.3
    wire_x metal2 [lindex $sources 0] $riser $source_bar 0.3
    via2 $riser $source_bar
    metal3_run $riser $source_bar $bus_y($bit) 0.2
    via3 $riser $bus_y($bit)
    lappend bus_span($bit) $riser
    set stack [expr {$xc - 7.0}]
    wire_x metal2 $stack [lindex $drains end] $drain_bar 0.3
    via2 $stack $drain_bar
    via3 $stack $drain_bar

    # gate strap over the finger contacts, out to the left for the gate net
    set pad [expr {$cascode_bottom + $finger_w + 0.16}]
    set gate_left [expr {$xc - $fingers / 2.0 * 1.29 + 0.145}]
    rect metal1 [expr {$xc - 8.9 - 0.3}] $pad [expr {2 * $xc - $gate_left}] [expr {$pad + 0.23}]
    rect metal1 [expr {$xc - 8.9 - 0.3}] $pad [expr {$xc - 8.9 + 0.3}] [expr {$pad + 0.6}]
    via1 [expr {$xc - 8.9}] [expr {$pad + 0.3}]
    return [list $stack [expr {$pad + 0.3}]]
}

# Gate-switch driver: inverter from the enable, then the starved stage onto the cascode gate
proc driver {xc gate_top enable} {
    global driver_y driver_tap band_top
    set y $driver_y

    # sink: gate on vbn, source to the tap row, drain to the pull-down
    place [device nfet_01v8 w 0.6 l 11 nf 1 m 1 guard 0 topc 1 botc 0] $xc $y
    wire_y metal1 [expr {$xc + 5.645}] $driver_tap $y 0.115
    rect metal1 [expr {$xc - 0.3}] [expr {$y + 0.305}] [expr {$xc + 0.3}] [expr {$y + 0.905}]
    via1 $xc [expr {$y + 0.605}]
    via2 $xc [expr {$y + 0.605}]

    # pull-down: drain to the gate net, source to the sink
    place [device nfet_01v8 w 0.42 l 1 nf 1 m 1 guard 0 topc 1 botc 0] [expr {$xc - 7.8}] $y
    wire_x metal1 [expr {$xc - 7.155}] [expr {$xc - 5.645}] [expr {$y - 0.2}] 0.115

    # input inverter, n side: drain to nb, source to the tap row
    place [device nfet_01v8 w 0.5 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0] [expr {$xc + 7.8}] $y
    wire_y metal1 [expr {$xc + 8.02}] $driver_tap [expr {$y - 0.1}] 0.115

    # pull-up from vcn, in the vcn well
    place [device pfet_01v8_lvt w 0.42 l 10 nf 1 m 1 guard 0 topc 1 botc 0] $xc [expr {$y + 4.0}]
    wire_y metal1 [expr {$xc + 5.145}] [expr {$y + 3.3}] [expr {$y + 3.8}] 0.115
    wire_x metal1 [expr {$xc + 5.145}] [expr {$xc + 6.2}] [expr {$y + 3.3}] 0.115
    wire_y metal1 [expr {$xc + 6.2}] [expr {$y + 3.3}] [expr {$y + 5.6}] 0.115

    # input inverter, p side, in the vdd well
    place [device pfet_01v8 w 1 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0] [expr {$xc + 7.8}] [expr {$y + 9.0}]
    wire_y metal1 [expr {$xc + 8.02}] [expr {$y + 8.0}] [expr {$y + 8.5}] 0.115
    wire_x metal1 [expr {$xc + 8.02}] [expr {$xc + 8.9}] [expr {$y + 8.0}] 0.115
    wire_y metal1 [expr {$xc + 8.9}] [expr {$y + 8.0}] [expr {$y + 10.8}] 0.115

    # gate net: pull-down and pull-up drains, down to the cascode gate in metal 2
    wire_y metal1 [expr {$xc - 8.445}] [expr {$y - 0.9}] [expr {$y - 0.2}] 0.115
    wire_x metal1 [expr {$xc - 8.9}] [expr {$xc - 8.445}] [expr {$y - 0.9}] 0.115
    wire_y metal1 [expr {$xc - 8.9}] [expr {$y - 0.9}] [expr {$y + 3.0}] 0.115
    wire_x metal1 [expr {$xc - 8.9}] [expr {$xc - 5.145}] [expr {$y + 3.0}] 0.115
    wire_y metal1 [expr {$xc - 5.145}] [expr {$y + 3.0}] [expr {$y + 3.8}] 0.115
    via1 [expr {$xc - 8.9}] [expr {$y + 1.5}]
    wire_y metal2 [expr {$xc - 8.9}] $gate_top [expr {$y + 1.5}] 0.2

    # nb: inverter drains to both gates of the starved stage
    wire_y metal1 [expr {$xc + 7.58}] [expr {$y - 0.9}] [expr {$y - 0.1}] 0.115
    wire_x metal1 [expr {$xc + 6.6}] [expr {$xc + 7.58}] [expr {$y - 0.9}] 0.115
    wire_y metal1 [expr {$xc + 6.6}] [expr {$y - 0.9}] [expr {$y + 1.3}] 0.115
    via1 [expr {$xc + 6.6}] [expr {$y + 1.3}]
    wire_y metal2 [expr {$xc + 6.6}] [expr {$y + 1.3}] [expr {$y + 7.3}] 0.2
    wire_x metal2 [expr {$xc + 6.6}] [expr {$xc + 7.58}] [expr {$y + 7.3}] 0.2
    via1 [expr {$xc + 7.58}] [expr {$y + 7.3}]
    wire_y metal1 [expr {$xc + 7.58}] [expr {$y + 7.3}] [expr {$y + 8.5}] 0.115
    foreach x [list [expr {$xc - 4.0}] [expr {$xc + 4.0}]] {
        rect metal1 [expr {$x - 0.3}] [expr {$y + 4.235}] [expr {$x + 0.3}] [expr {$y + 4.835}]
        via1 $x [expr {$y + 4.535}]
    }
    wire_x metal2 [expr {$xc + 4.0}] [expr {$xc + 6.6}] [expr {$y + 4.535}] 0.2
    rect metal1 [expr {$xc - 8.1}] [expr {$y + 0.215}] [expr {$xc - 7.5}] [expr {$y + 0.815}]
    via1 [expr {$xc - 7.8}] [expr {$y + 0.515}]
    wire_y metal2 [expr {$xc - 7.8}] [expr {$y + 0.515}] [expr {$y + 4.535}] 0.2
    wire_x metal2 [expr {$xc - 7.8}] [expr {$xc - 4.0}] [expr {$y + 4.535}] 0.2

    # enable: both inverter gates, up to the port at the top edge
    rect metal1 [expr {$xc + 7.5}] [expr {$y + 0.255}] [expr {$xc + 8.1}] [expr {$y + 0.855}]
    via1 [expr {$xc + 7.8}] [expr {$y + 0.555}]
    rect metal1 [expr {$xc + 7.5}] [expr {$y + 9.525}] [expr {$xc + 8.1}] [expr {$y + 10.125}]
    via1 [expr {$xc + 7.8}] [expr {$y + 9.825}]
    wire_x metal2 [expr {$xc + 7.8}] [expr {$xc + 9.2}] [expr {$y + 0.555}] 0.2
    wire_x metal2 [expr {$xc + 7.8}] [expr {$xc + 9.2}] [expr {$y + 9.825}] 0.2
    if {$enable ne "steer"} {
        wire_y metal2 [expr {$xc + 9.2}] [expr {$y + 0.555}] $band_top 0.2
        label_port $enable metal2 [expr {$xc + 9.2}] [expr {$band_top - 0.2}]
        return
    }

    # steering driver: enable from nb of the driver on the left, across in metal 3
    set nb_x [expr {$xc - $::band_pitch + 6.6}]
    wire_y metal2 [expr {$xc + 9.2}] [expr {$y + 0.555}] [expr {$y + 9.825}] 0.2
    via2 $nb_x [expr {$y + 6.0}]
    via2 [expr {$xc + 9.2}] [expr {$y + 6.0}]
    wire_x metal3 $nb_x [expr {$xc + 9.2}] [expr {$y + 6.0}] 0.2
}


# Wide join of two stack halves: a 2.8 um metal-3 riser that takes the upper pad in its edge,
# then 3 um of metal 4 along the lower row to the lower pad, with vias of several cuts at each end
proc wide_join {x0 y0 x1 y1} {
    set riser [expr {$x0 + 0.45 - 1.4}]
    stack_pad $x0 $y0 0
    metal3_run $riser [expr {$y0 + 0.6}] [expr {$y1 - 1.5}] 1.4
    via_row via3 metal3 metal4 0.2 [expr {$riser - 1.2}] [expr {$riser + 1.2}] [expr {$y1 - 1.3}] [expr {$y1 + 1.3}]
    wire_x metal4 $riser $x1 $y1 1.5
    stack_pad $x1 $y1 1
}

# Pad of several cuts on a drain or source pad, up to metal 3, and to metal 4 where asked
proc stack_pad {x y to_metal4} {
    rect metal1 [expr {$x - 0.315}] [expr {$y - 1.2}] [expr {$x + 0.3}] [expr {$y + 1.2}]
    via_row via1 metal1 metal2 0.15 [expr {$x - 0.15}] [expr {$x + 0.15}] [expr {$y - 1.05}] [expr {$y + 1.05}]
    via_row via2 metal2 metal3 0.3 [expr {$x - 0.15}] [expr {$x + 0.15}] [expr {$y - 1.05}] [expr {$y + 1.05}]
    if {$to_metal4} {
        via_row via3 metal3 metal4 0.28 [expr {$x - 0.17}] [expr {$x + 0.17}] [expr {$y - 1.0}] [expr {$y + 1.0}]
    }
}


# Top cell

cellname create dac
load dac
set dummies 0
set tracks {}
set metal3_runs {}
set left [expr {[col_x $first_col] - 7.4}]
set right [expr {[col_x $last_col] + 7.4}]

# Substrate taps between all element rows
for {set row $first_row} {$row <= $last_row + 1} {incr row} {
    tap_strip $left $right [tap_y $row]
}
foreach x [list [expr {$left + 0.4}] [expr {$right - 0.4}]] {
    wire_y metal1 $x [tap_y $first_row] [tap_y [expr {$last_row + 1}]] 0.4
}

# Ring of edge dummies
for {set col $first_col} {$col <= $last_col} {incr col} {
    edge_dummy $col $first_row
    edge_dummy $col $last_row
}
for {set row [expr {$first_row + 1}]} {$row < $last_row} {incr row} {
    edge_dummy $first_col $row
    edge_dummy $last_col $row
}

# Top band columns, and the bounds of their risers inside the vss edge verticals
set band_count [expr {[llength $band] / 3}]
set band_x0 [expr {([col_x 0] + [col_x 15]) / 2.0 - ($band_count - 1) / 2.0 * $band_pitch}]
set band_left [expr {$band_x0 - $band_pitch / 2.0}]
set band_right [expr {$band_x0 + ($band_count - 0.5) * $band_pitch}]
set riser_min [expr {$left + $edge_width + 0.8}]
set riser_max [expr {$right - $edge_width - 0.8}]

# vbn: one line over the gate contacts of every active row, tied at both ends outside the band
set vbn_left [expr {min($left, $band_left) - 1.5}]
set vbn_right [expr {max($right, $band_right) + 1.5}]
for {set row [expr {$first_row + 1}]} {$row < $last_row} {incr row} {
    set y [row_y $row]
    rect metal2 $vbn_left [expr {$y + 7.35}] $vbn_right [expr {$y + 8.75}]
}
foreach x [list [expr {$vbn_left + 0.5}] [expr {$vbn_right - 0.5}]] {
    wire_y metal2 $x [expr {[row_y [expr {$first_row + 1}]] + 7.35}] [expr {[row_y [expr {$last_row - 1}]] + 8.75}] 0.5
}

# Track heights: each branch bus, and the foot of every grid track
set bus_y0 [expr {[row_y $last_row] - 5.5}]
foreach bit $buses {
    set bus_y($bit) [expr {$bus_y0 + 1.2 * [lsearch $buses $bit]}]
    set bus_span($bit) {}
}
set track_foot [expr {[row_y 0] - 0.5}]

# Common-centroid grid
# The string's top node goes up in its own metal-3 track, which starts at the foot of the grid
# whatever the row, so every string of a bit has the same track length.
set grid_rows [llength $grid]
for {set index 0} {$index < $grid_rows} {incr index} {
    set line [lindex $grid $index]
    set row [expr {$grid_rows - 1 - $index}]
    for {set slot 0} {$slot < [llength $line]} {incr slot} {
        set bit [lindex $line $slot]
        set top [expr {2 * $slot}]
        set bottom [expr {$top + 1}]
        element $top $row 15
        element $bottom $row 15
        gate_to_vbn $top $row 15
        gate_to_vbn $bottom $row 15
        bridge $top $row
        source_to_vss $bottom $row
        set track [expr {[col_x $top] - 4.5 + 1.2 * $row}]
        lassign [drain_pad $top $row 0.0] x y
        wire_x metal2 $x $track $y 0.2
        via2 $track $y
        metal3_run $track $track_foot $bus_y($bit) 0.2
        via3 $track $bus_y($bit)
        lappend bus_span($bit) $track
        lappend tracks $track
    }
}

# Stack rows
foreach {row line} $stack_rows {
    for {set col 0} {$col < [llength $line]} {incr col} {
        set bit [lindex $line $col]
        if {$bit eq "-"} {
            edge_dummy $col $row
            continue
        }
        element $col $row $width($bit)
        gate_to_vbn $col $row $width($bit)
        lappend members($bit,$row) $col
    }
}

# Stack chains: elements in series left to right, upper half first
foreach {bit top_route join_route upper_lane lower_lane} $stack_routes {
    set rows {}
    foreach {row line} $stack_rows {
        if {[info exists members($bit,$row)]} { lappend rows $row }
    }
    lassign $rows upper lower
    foreach row $rows {
        set cols $members($bit,$row)
        foreach col [lrange $cols 0 end-1] { bridge $col $row }
    }
    set upper_cols $members($bit,$upper)
    set lower_cols $members($bit,$lower)
    source_to_vss [lindex $lower_cols end] $lower

    # top node up to its bus
    lassign $top_route tcol toffset
    set track [expr {[col_x $tcol] + $toffset}]
    lassign [drain_pad [lindex $upper_cols 0] $upper -$upper_lane] x y
    wire_x metal2 $x $track $y 0.2
    via2 $track $y
    metal3_run $track $y $bus_y($bit) 0.2
    via3 $track $bus_y($bit)
    lappend bus_span($bit) $track
    lappend tracks $track

    # upper half to lower half
    lassign $join_route jcol joffset
    set track [expr {[col_x $jcol] + $joffset}]
    lassign [source_pad [lindex $upper_cols end] $upper $upper_lane] x0 y0
    lassign [drain_pad [lindex $lower_cols 0] $lower $lower_lane] x1 y1
    if {$bit in $wide_joins} {
        wide_join $x0 $y0 $x1 $y1
        continue
    }
    wire_x metal2 $x0 $track $y0 0.2
    via2 $track $y0
    wire_x metal2 $x1 $track $y1 0.2
    via2 $track $y1
    metal3_run $track $y0 $y1 0.2
}

# Top band heights: drain bar, source bar, cascode diffusion, driver rows
set band_tap [tap_y [expr {$last_row + 1}]]
set drain_bar [expr {$band_tap + 2.3}]
set source_bar [expr {$band_tap + 3.8}]
set cascode_bottom [expr {$band_tap + 5.3}]
set driver_y [expr {$cascode_bottom + 11.7}]
set driver_tap [expr {$driver_y - 2.0}]
set band_top [expr {$driver_y + 12.0}]

tap_strip [expr {min($left, $band_left)}] [expr {max($right, $band_right)}] $driver_tap
well_strip $band_left $band_right [expr {$driver_y + 2.6}] [expr {$driver_y + 6.4}] [expr {$driver_y + 5.6}]
well_strip $band_left $band_right [expr {$driver_y + 7.7}] [expr {$driver_y + 11.5}] [expr {$driver_y + 10.8}]
set column 0
foreach {bit cascode_size enable} $band {
    set xc [expr {$band_x0 + $column * $band_pitch}]
    lassign [cascode $bit $xc {*}$cascode_size] stack gate_top
    if {$enable eq "-"} {
        # reference: drain to iref in metal 4, gate to the vcn tap strip
        wire_y metal4 $stack $drain_bar $band_top 0.3
        label_port iref metal4 $stack [expr {$band_top - 0.3}]
        wire_y metal2 [expr {$xc - 8.9}] $gate_top [expr {$driver_y + 5.6}] 0.2
        via1 [expr {$xc - 8.9}] [expr {$driver_y + 5.6}]
    } elseif {$enable eq "steer"} {
        # drain up to the vdd tap in metal 4
        set vdd_y [expr {$driver_y + 10.8}]
        wire_y metal4 $stack $drain_bar $vdd_y 0.3
        via3 $stack $vdd_y
        via2 $stack $vdd_y
        via1 $stack $vdd_y
        driver $xc $gate_top $enable
    } else {
        via4 $stack $drain_bar
        driver $xc $gate_top $enable
    }
    incr column
}

# sum along the cascode drains in metal 5
wire_x metal5 [expr {$band_x0 - 7.0}] [expr {$band_x0 + ($band_count - 1) * $band_pitch - 7.0}] $drain_bar 1.0

# vbn across the drivers in metal 3, joined to the array's vbn ties at both sides
wire_x metal3 $vbn_left $vbn_right [expr {$driver_y + 0.605}] 0.3
foreach x [list [expr {$vbn_left + 0.5}] [expr {$vbn_right - 0.5}]] {
    wire_y metal2 $x [expr {[row_y [expr {$last_row - 1}]] + 8.75}] [expr {$driver_y + 0.605}] 0.5
    via2 $x [expr {$driver_y + 0.605}]
}

# Branch buses
foreach bit $buses {
    set xs [lsort -real $bus_span($bit)]
    wire_x metal4 [lindex $xs 0] [lindex $xs end] $bus_y($bit) 0.3
}

# vss mesh in metal 4: a line over every tap strip, joined by a wide vertical at each edge
# Each strip reaches its line through vias of several cuts wherever no metal-3 run passes. The
# bottom line stays inside the outline, and the top one keeps clear of the buses and the
# cascode drain vias above it.
set mesh_top [expr {$driver_tap + 1.0}]
foreach x0 [list $left [expr {$right - $edge_width}]] {
    rect metal4 $x0 [expr {[tap_y $first_row] - 0.3}] [expr {$x0 + $edge_width}] $mesh_top
}
for {set row $first_row} {$row <= $last_row + 1} {incr row} {
    set y [tap_y $row]
    set y0 [expr {$y - 1.5}]
    set y1 [expr {$y + 1.5}]
    if {$row == $first_row} {
        set y0 [expr {$y - 0.3}]
        set y1 [expr {$y + 2.7}]
    } elseif {$row == $last_row + 1} {
        set y0 [expr {$bus_y([lindex $buses end]) + 0.9}]
        set y1 [expr {$y + 0.4}]
    }
    rect metal4 $left $y0 $right $y1
    strip_vias $y [expr {$left + 0.6}] [expr {$right - 0.6}]
}
strip_vias $driver_tap [expr {$left + 0.6}] [expr {$left + $edge_width - 0.3}]
strip_vias $driver_tap [expr {$right - $edge_width + 0.3}] [expr {$right - 0.6}]

# Ports
label_port vbn metal3 [expr {$vbn_left + 3.0}] [expr {$driver_y + 0.605}]
label_port vcn metal1 [expr {$band_left + 1.0}] [expr {$driver_y + 5.6}]
label_port vdd metal1 [expr {$band_left + 1.0}] [expr {$driver_y + 10.8}]
label_port sum metal5 $band_x0 $drain_bar
label_port vss metal4 [expr {$left + $edge_width - 1.0}] [tap_y 2]
label_port vss metal4 [expr {$right - $edge_width + 1.0}] [tap_y 2]

puts "edge dummies drawn: $dummies"
load dac
select top cell
gds write build/layout/dac.gds
quit -noprompt
