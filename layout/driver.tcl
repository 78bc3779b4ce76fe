# work beside the GDS, so that Magic's cell files stay out of the source tree
file mkdir build/layout
cd build/layout
load driver
units microns
snap internal
drc off

# Coordinates are in um. The pair's row runs along x = 0 on y = 0, the p half's
# passives lie above it and the n half's are their mirror image below.
proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# mirrored rectangle: side is +1 for the p half and -1 for the n half
proc srect {side layer x1 y1 x2 y2} {
    set a [expr {$side * $y1}]
    set b [expr {$side * $y2}]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

# place a copy of a generated cell with its bounding box centred on (x, y)
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    set use [getcell $cell $orient]
    select cell $use
    set b [box values]
    set dx [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set dy [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]
    move [um $dx] [um $dy]
    select clear
    return $use
}

proc generate {device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device prototype {*}$args
    set cell [instance list celldef prototype]
    select cell prototype
    delete
    return $cell
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# device cells
set unit [generate sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2 guard 0 viasrc 0]
set coupling_rows [generate sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 6 ny 2]
set coupling_top [generate sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 4 ny 1]
set decoupling [generate sky130_fd_pr__cap_mim_m3_1 w 15 l 15]
set gate_resistor [generate sky130_fd_pr__res_high_po_5p73 w 5.73 l 0.51 nx 12 guard 0]
set termination [generate sky130_fd_pr__res_high_po_5p73 w 5.73 l 2.3 nx 4 guard 0]

# pair row
# A unit is a pair finger and its cascode finger sharing the pair_drain
# diffusion, and a group is two units sharing their drain. At l = 0.15 the gate
# contacts of neighbouring fingers must alternate sides, so the second unit is
# turned through 180 degrees rather than mirrored. Each group then has one pair
# gate and one cascode gate on each side of the row.
set pitch 0.48
set groups 100
set first [expr {-2 * $groups}]
proc stripe_x {s} { return [expr {$::pitch * $s}] }
proc gate_x {s} { return [expr {$::pitch * $s + $::pitch / 2}] }

proc half_of {g} {
    if {$g % 4 == 0 || $g % 4 == 3} { return p }
    return n
}
proc side_of {half} { if {$half eq "p"} { return 1 } else { return -1 } }

# groups run p n n p along the row, so both halves share one centroid
for {set g 0} {$g < $groups} {incr g} {
    set s [expr {$first + 4 * $g}]
    place $unit [stripe_x [expr {$s + 1}]] 0 0
    place $unit [stripe_x [expr {$s + 3}]] 0 180
}

# dummy units at both ends
place $unit [stripe_x [expr {$first - 1}]] 0 180
place $unit [stripe_x [expr {-$first + 1}]] 0 0

# diffusion buses
# The pair_drain stripes are generated without their metal1 strip (viasrc 0),
# which removes much of that node's capacitance to its neighbours, and get one
# contact of their own under the via to their bus.
set bus_y(pair_drain) 0.85
set bus_y(drain) 2.25

proc stripe_via {x y {contact 0}} {
    if {$contact} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

for {set g 0} {$g < $groups} {incr g} {
    set s [expr {$first + 4 * $g}]
    set side [side_of [half_of $g]]
    stripe_via [stripe_x $s] 0
    stripe_via [stripe_x [expr {$s + 1}]] [expr {$side * $bus_y(pair_drain)}] 1
    stripe_via [stripe_x [expr {$s + 2}]] [expr {$side * $bus_y(drain)}]
    stripe_via [stripe_x [expr {$s + 3}]] [expr {$side * $bus_y(pair_drain)}] 1
}
foreach s [list [expr {$first - 2}] [expr {-$first}] [expr {-$first + 2}]] {
    stripe_via [stripe_x $s] 0
}
foreach s [list [expr {$first - 1}] [expr {-$first + 1}]] {
    stripe_via [stripe_x $s] 0 1
}

set row_x1 [expr {[stripe_x $first] - 0.2}]
set row_x2 [expr {-$row_x1}]

# sources: a metal2 bus with a metal3 strap, out to the guard ring and the left edge
rect m2 -98.1 -0.4 98.1 0.4
rect m3 -104.0 -0.5 104.5 0.5
for {set g 0} {$g < $groups} {incr g 2} {
    set xv [stripe_x [expr {$first + 4 * $g + 2}]]
    rect via2 [expr {$xv - 0.14}] -0.14 [expr {$xv + 0.14}] 0.14
}

foreach side {1 -1} {
    srect $side m2 $row_x1 0.6 $row_x2 1.1
    # drains carry the signal current out to the left edge on metal3
    srect $side m2 $row_x1 1.4 $row_x2 2.6
    srect $side m3 -104.0 1.3 $row_x2 2.6
    for {set k 0} {$k <= [expr {-2 * $first}]} {incr k 4} {
        set xv [stripe_x [expr {$first + $k}]]
        srect $side via2 [expr {$xv - 0.14}] 1.56 [expr {$xv + 0.14}] 1.84
    }
}

# gate rails
# On each side the inner rail is vcas, the middle one the gate of the half whose
# passives lie on that side and the outer one the other half's gate. The rails
# get no metal3 strap, which would couple the two gates and the drains.
set pad_y 2.66
set ring_y 6.0
set rail(vcas) {3.05 3.45}
set rail(middle) {3.75 4.15}
set rail(outer) {4.65 5.05}

proc gate_stub {side x net} {
    set x1 [expr {$x - 0.13}]
    set x2 [expr {$x + 0.13}]
    if {$net eq "dummy"} {
        # dummy gates go straight out to the guard ring
        srect $side m1 $x1 $::pad_y $x2 [expr {$::ring_y + 0.2}]
        return
    }
    set yv [expr {([lindex $::rail($net) 0] + [lindex $::rail($net) 1]) / 2}]
    srect $side m1 $x1 $::pad_y $x2 [expr {$yv + 0.16}]
    srect $side via1 $x1 [expr {$yv - 0.13}] $x2 [expr {$yv + 0.13}]
}

for {set g 0} {$g < $groups} {incr g} {
    set s [expr {$first + 4 * $g}]
    if {[half_of $g] eq "p"} { set top middle; set bottom outer } else { set top outer; set bottom middle }
    gate_stub -1 [gate_x $s] $bottom
    gate_stub 1 [gate_x [expr {$s + 1}]] vcas
    gate_stub -1 [gate_x [expr {$s + 2}]] vcas
    gate_stub 1 [gate_x [expr {$s + 3}]] $top
}
foreach s [list [expr {$first - 2}] [expr {$first - 1}] [expr {-$first}] [expr {-$first + 1}]] {
    foreach side {1 -1} {
        gate_stub $side [gate_x $s] dummy
    }
}

foreach side {1 -1} {
    srect $side m2 $row_x1 [lindex $rail(vcas) 0] 101.5 [lindex $rail(vcas) 1]
    srect $side m2 $row_x1 [lindex $rail(middle) 0] $row_x2 [lindex $rail(middle) 1]
    srect $side m2 $row_x1 [lindex $rail(outer) 0] $row_x2 [lindex $rail(outer) 1]
}

# guard ring
proc tap_bar {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect psc [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
}
set ring_x 97.75
set r1 [expr {$ring_x - 0.25}]
set r2 [expr {$ring_x + 0.25}]
set t1 [expr {$ring_y - 0.25}]
set t2 [expr {$ring_y + 0.25}]
tap_bar -$r2 $t1 $r2 $t2
tap_bar -$r2 -$t2 $r2 -$t1
tap_bar -$r2 -$t2 -$r1 $t2
tap_bar $r1 -$t2 $r2 $t2

# sources down to the ring's sides
foreach x [list -$ring_x $ring_x] {
    rect via1 [expr {$x - 0.13}] -0.3 [expr {$x + 0.13}] 0.3
}

# passives
set strip_y 6.8
set resistor_pitch 6.21
set cap_pitch 33.06
set cap_base_y 14.5
set cap_row_y {29.7 61.3 92.9}

proc resistor_pads {side x1 count y1 via1_y via2_y} {
    for {set i 0} {$i < $count} {incr i} {
        set xc [expr {$x1 + 2.865 + $i * $::resistor_pitch}]
        srect $side m2 [expr {$xc - 2.8}] $y1 [expr {$xc + 2.8}] [expr {$y1 + 1.85}]
        srect $side via1 [expr {$xc - 2.7}] $via1_y [expr {$xc + 2.7}] [expr {$via1_y + 0.5}]
        if {$via2_y ne ""} {
            srect $side via2 [expr {$xc - 2.7}] $via2_y [expr {$xc + 2.7}] [expr {$via2_y + 0.7}]
        }
    }
}

foreach side {1 -1} {
    if {$side == 1} { set orient 0 } else { set orient v }

    # gate resistors: the gate below, gp above
    place $gate_resistor 0 [expr {$side * ($strip_y + 2.33)}] $orient
    resistor_pads $side -37.02 12 6.95 7.0 7.9
    resistor_pads $side -37.02 12 9.45 9.5 10.5
    srect $side m3 -37.02 6.45 37.02 8.7

    # terminations: vb1 below, gp above
    place $termination 52.18 [expr {$side * ($strip_y + 3.23)}] $orient
    resistor_pads $side 40.0 4 6.95 7.0 ""
    resistor_pads $side 40.0 4 11.25 11.3 12.3
    srect $side m2 40.0 6.95 124.5 8.8

    # gp sheet from the resistors into the capacitors' bottom plates
    srect $side m3 -37.5 9.1 65.0 [expr {$cap_base_y + 0.05}]

    # coupling capacitors
    place $coupling_rows 0 [expr {$side * ($cap_base_y + 31.0)}] $orient
    place $coupling_top 0 [expr {$side * [lindex $cap_row_y 2]}] $orient
    set rows_top [expr {$cap_base_y + 62.0}]
    for {set k -2} {$k <= 2} {incr k} {
        set xg [expr {$k * $cap_pitch}]
        srect $side m3 [expr {$xg - 0.6}] $cap_base_y [expr {$xg + 0.6}] $rows_top
    }
    srect $side m3 -98.58 [expr {$cap_base_y + 30.4}] 98.58 [expr {$cap_base_y + 31.6}]
    srect $side m3 -65.52 $rows_top 65.52 [expr {$rows_top + 1.2}]
    for {set k 0} {$k < 3} {incr k} {
        set xg [expr {($k - 1) * $cap_pitch}]
        srect $side m3 [expr {$xg - 0.6}] $rows_top [expr {$xg + 0.6}] [expr {$rows_top + 31.6}]
    }

    # top plates
    # each top plate lies 0.73 um left of its unit's centre, beside the
    # bottom plate's contact
    foreach yc $cap_row_y columns {6 6 4} {
        for {set k 0} {$k < $columns} {incr k} {
            set xc [expr {($k - ($columns - 1) / 2.0) * $cap_pitch - 0.73}]
            srect $side via4 [expr {$xc - 13.0}] [expr {$yc - 3.0}] [expr {$xc + 13.0}] [expr {$yc + 3.0}]
        }
        set half_width [expr {$columns * $cap_pitch / 2 - 1.0}]
        srect $side m5 -$half_width [expr {$yc - 3.5}] $half_width [expr {$yc + 3.5}]
    }
    srect $side m5 -4.0 [lindex $cap_row_y 0] 4.0 [expr {[lindex $cap_row_y 2] + 15.0}]
}

# gate feeds
# Metal4 drops from a bus over each half's resistors land on its middle rail
# and cross the row to its outer rail. The n drops are the p drops turned
# through 180 degrees about the row's centre.
proc rail_landing {side x rail} {
    set y1 [lindex $::rail($rail) 0]
    set y2 [lindex $::rail($rail) 1]
    set yc [expr {($y1 + $y2) / 2}]
    srect $side m3 [expr {$x - 0.6}] $y1 [expr {$x + 0.6}] $y2
    srect $side via2 [expr {$x - 0.55}] [expr {$yc - 0.14}] [expr {$x - 0.25}] [expr {$yc + 0.14}]
    srect $side via3 [expr {$x - 0.05}] [expr {$yc - 0.16}] [expr {$x + 0.5}] [expr {$yc + 0.16}]
}

foreach side {1 -1} {
    set drops {}
    for {set k 0} {$k < 16} {incr k} {
        lappend drops [expr {$side * (-93.0 + 12.0 * $k)}]
    }
    set x1 [expr {min([lindex $drops 0], [lindex $drops end]) - 1.0}]
    set x2 [expr {max([lindex $drops 0], [lindex $drops end]) + 1.0}]
    srect $side m4 $x1 6.4 $x2 8.6
    foreach x $drops {
        srect $side m4 [expr {$x - 0.6}] [expr {-[lindex $rail(outer) 1]}] [expr {$x + 0.6}] 6.4
        rail_landing $side $x middle
        rail_landing [expr {-$side}] $x outer
        if {abs($x) < 34.0} {
            srect $side via3 [expr {$x - 0.5}] 6.55 [expr {$x + 0.5}] 7.5
        }
    }
}

# vcas: both rails to a metal4 bar at the right end and the decoupling capacitor
foreach side {1 -1} {
    srect $side via2 99.6 3.11 100.4 3.39
    srect $side m3 99.5 [lindex $rail(vcas) 0] 101.5 [lindex $rail(vcas) 1]
    srect $side via3 100.6 3.09 101.4 3.41
}
rect m4 99.5 -3.45 101.5 3.45
place $decoupling 111.93 0
rect m4 101.5 -2.0 104.5 2.0

# vb1: both terminations' bars to a metal4 bar beyond the decoupling capacitor
foreach side {1 -1} {
    srect $side via2 122.6 7.1 123.4 8.6
    srect $side m3 122.5 6.95 124.5 8.8
    srect $side via3 123.6 7.1 124.4 8.6
}
rect m4 122.5 -8.8 124.5 8.8

# ports
port_label ap m5 -4.0 105.9 4.0 107.9
port_label an m5 -4.0 -107.9 4.0 -105.9
port_label gp m3 -98.4 28.7 -97.4 30.7
port_label gn m3 -98.4 -30.7 -97.4 -28.7
port_label dp m3 -104.0 1.3 -103.0 2.6
port_label dn m3 -104.0 -2.6 -103.0 -1.3
port_label vb1 m4 122.5 -1.0 124.5 1.0
port_label vcas m4 99.5 -1.0 101.5 1.0
port_label vss m3 -104.0 -0.5 -103.0 0.5

select top cell
gds write driver.gds
quit -noprompt
