# Magic keeps its own files next to the GDS, out of the source tree.
file mkdir build/layout
cd build/layout
drc off
load bias_dac
snap internal

proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a kit device, with the generator's origin (the centre of its channels) at (x, y)
# The generator drops the new cell at the box by its bounding box, which is lopsided when a
# gate has a contact on one side only, so the instance is placed again by its origin.
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    set cell [instance list celldef $name]
    delete
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# x of each source and drain strip of a device of nf fingers centred at x
proc strips {x l nf} {
    set pitch [expr {max($l, 0.19) + 0.29}]
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    return $result
}

proc pick {items indices} {
    lmap i $indices {lindex $items $i}
}

proc range {first last {step 1}} {
    set result {}
    for {set i $first} {$i <= $last} {incr i $step} {lappend result $i}
    return $result
}

# m2 track from x1 to x2, with a via down to each strip listed
proc track {xs x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    foreach x $xs {
        rect metal1 [expr {$x - 0.16}] [expr {$y1 + 0.05}] [expr {$x + 0.16}] [expr {$y2 - 0.05}]
        rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    }
}

# via from a horizontal metal1 gate line up to metal2
proc gate_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via12 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via23 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via34 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# substrate or well tap ring on the centre lines x1, y1, x2, y2, with metal1 on top
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diffusion [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
        rect locali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect metal1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $contact [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        rect viali [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $contact [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        rect viali [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
    }
}

# replica row
# The replica and its cascode are 150 fingers each, with a shorted dummy finger at each end.
# The outer strips of each device carry its source, the inner strips its drain.
set yr 6.0
set cascode_x 38.48
set replica_x 113.48
device xr_cascode nfet_01v8 $cascode_x $yr w 5 l 0.15 nf 152 guard 0
device xr nfet_01v8 $replica_x $yr w 5 l 0.15 nf 152 guard 0
set cascode_strips [strips $cascode_x 0.15 152]
set replica_strips [strips $replica_x 0.15 152]
set outer [concat 0 [range 1 151 2] 152]
set inner [range 2 150 2]
set cascode_left [lindex $cascode_strips 0]
set cascode_right [lindex $cascode_strips end]
set replica_left [lindex $replica_strips 0]
set replica_right [lindex $replica_strips end]

# replica gate lines
# Odd fingers have their gate contact at the top, even ones at the bottom. The dummy end
# fingers' gates are tied to their own strips, so that LVS drops them, and each device's
# two gate lines meet on metal2 beyond its outer end.
foreach strips [list $cascode_strips $replica_strips] {
    rect metal1 [expr {[lindex $strips 1] + 0.095}] [expr {$yr + 2.66}] [expr {[lindex $strips 149] + 0.385}] [expr {$yr + 2.89}]
    rect metal1 [expr {[lindex $strips 2] + 0.095}] [expr {$yr - 2.89}] [expr {[lindex $strips 150] + 0.385}] [expr {$yr - 2.66}]
    rect metal1 [expr {[lindex $strips 0] - 0.115}] [expr {$yr - 2.89}] [expr {[lindex $strips 1] + 0.115}] [expr {$yr - 2.45}]
    rect metal1 [expr {[lindex $strips 151] - 0.115}] [expr {$yr + 2.45}] [expr {[lindex $strips 152] + 0.115}] [expr {$yr + 2.89}]
}

# replica tracks
track [concat [pick $cascode_strips $outer] [pick $replica_strips $inner]] \
    [expr {$cascode_left - 0.13}] [expr {$yr + 0.55}] [expr {$replica_right + 0.13}] [expr {$yr + 2.35}]
track [pick $cascode_strips $inner] \
    [expr {$cascode_left - 0.13}] [expr {$yr - 2.35}] [expr {$cascode_right + 0.13}] [expr {$yr + 0.15}]
track [pick $replica_strips $outer] \
    [expr {$replica_left - 0.13}] [expr {$yr - 2.35}] [expr {$replica_right + 0.13}] [expr {$yr + 0.15}]

# cascode gate to vcas, replica gate out to the right
set vcas_x 82.0
set edge_x 152.0
set first_x [expr {$cascode_left - 0.6}]
rect metal2 [expr {$first_x - 0.2}] [expr {$yr + 2.55}] [expr {$vcas_x + 0.25}] [expr {$yr + 3.0}]
rect metal2 [expr {$first_x - 0.2}] [expr {$yr - 3.0}] [expr {[lindex $cascode_strips 142] + 0.49}] [expr {$yr - 2.55}]
rect metal2 [expr {$first_x - 0.2}] [expr {$yr - 3.0}] [expr {$first_x + 0.2}] [expr {$yr + 3.0}]
set last_x [expr {$replica_right + 0.6}]
rect metal2 [expr {[lindex $replica_strips 21]}] [expr {$yr + 2.55}] [expr {$last_x + 0.2}] [expr {$yr + 3.0}]
rect metal2 [expr {$replica_left}] [expr {$yr - 3.0}] $edge_x [expr {$yr - 2.55}]
rect metal2 [expr {$last_x - 0.2}] [expr {$yr - 3.0}] [expr {$last_x + 0.2}] [expr {$yr + 3.0}]
foreach finger [range 1 141 10] {
    gate_via [expr {[lindex $cascode_strips $finger] + 0.24}] [expr {$yr + 2.775}]
}
foreach finger [range 21 141 10] {
    gate_via [expr {[lindex $replica_strips $finger] + 0.24}] [expr {$yr + 2.775}]
}
foreach finger [range 2 142 10] {
    gate_via [expr {[lindex $cascode_strips $finger] + 0.24}] [expr {$yr - 2.775}]
    gate_via [expr {[lindex $replica_strips $finger] + 0.24}] [expr {$yr - 2.775}]
}

# replica substrate ring and vss plate
set ring_right [expr {$replica_right + 1.4}]
tap_ring psubdiff psubdiffcont 0.6 [expr {$yr - 3.7}] $ring_right [expr {$yr + 3.7}]
rect metal3 [expr {$replica_left - 0.5}] [expr {$yr - 4.2}] [expr {$ring_right + 0.3}] [expr {$yr + 0.4}]
rect via2 $replica_left [expr {$yr - 2.25}] $replica_right [expr {$yr + 0.05}]
rect metal2 $replica_left [expr {$yr - 3.95}] [expr {$ring_right - 0.3}] [expr {$yr - 3.45}]
rect via1 $replica_left [expr {$yr - 3.83}] [expr {$ring_right - 0.3}] [expr {$yr - 3.57}]
rect via2 $replica_left [expr {$yr - 3.84}] [expr {$ring_right - 0.3}] [expr {$yr - 3.56}]

# unit array
# Each letter is one 10.5/0.5 pfet unit: a bit number, O for the always-on offset, R for
# half of the 5/0.5 reference diode, D for a dummy. Every weight is point-symmetric about
# the centre unit (bit 0), and the offset's odd unit count is balanced by a triangle of
# three units against a triangle of dummies.
set plan {
    {D D D D D D D D D D D D D D D D D D D}
    {D 3 O 4 O 4 O 4 O 2 4 3 D 4 O 3 4 O D}
    {D 4 2 D 1 R 4 O 3 0 3 O 4 R 1 O 2 4 D}
    {D O 4 3 O 4 O 3 4 2 O 4 D 4 O 4 O 3 D}
    {D D D D D D D D D D D D D D D D D D D}
}
set array_x 39.0
set array_y 19.5
set column_pitch 1.4
set row_pitch 12.0
set last_column [expr {$array_x + 17 * $column_pitch}]
set edge_column [expr {$array_x + 18 * $column_pitch}]
array set lane {
    unit_offset {-4.7 -4.2} unit3 {-3.8 -3.3} unit1 {-2.9 -2.4} pref {0.0 0.5}
    unit4 {0.9 1.4} unit2 {1.8 2.3} unit0 {2.7 3.2}
}
set supply_lanes {{-2.0 -0.4} {3.6 4.7}}
array set bus {
    unit0 28.5 unit1 29.5 unit2 30.5 unit3 31.5 unit4 32.5 unit_offset 33.5 vdd 34.7 pref 36.0
}
set pref_right 67.3
set ring_left [expr {$array_x - 1.72}]
set ring_right_array [expr {$edge_column + 1.72}]

for {set r 0} {$r < 5} {incr r} {
    set y [expr {$array_y + $r * $row_pitch}]
    set letters [lindex $plan [expr {4 - $r}]]
    array unset drains
    set sources {}
    for {set c 0} {$c < 19} {incr c} {
        set x [expr {$array_x + $c * $column_pitch}]
        set letter [lindex $letters $c]
        set name xu_${r}_$c
        if {$letter eq "R"} {
            device $name pfet_01v8 $x $y w 5 l 0.5 nf 1 guard 0
            set net pref
            # reference gate to its drain
            rect metal1 [expr {$x - 0.51}] [expr {$y + 2.705}] [expr {$x + 0.1}] [expr {$y + 2.935}]
            rect metal1 [expr {$x - 0.51}] [expr {$y + 2.4}] [expr {$x - 0.28}] [expr {$y + 2.935}]
        } else {
            device $name pfet_01v8 $x $y w 10.5 l 0.5 nf 1 guard 0
            switch $letter {
                D {set net vdd}
                O {set net unit_offset}
                default {set net unit$letter}
            }
        }
        lappend drains($net) [expr {$x - 0.395}]
        lappend sources [expr {$x + 0.395}]
        # dummy gate to its source
        if {$letter eq "D"} {
            rect metal1 [expr {$x - 0.1}] [expr {$y + 5.3}] [expr {$x + 0.51}] [expr {$y + 5.685}]
            rect metal1 [expr {$x + 0.28}] [expr {$y + 5.0}] [expr {$x + 0.51}] [expr {$y + 5.685}]
        }
    }
    # supply lanes, tied to the well ring on both sides
    set vdd_strips [concat $sources $ring_left $ring_right_array]
    if {[info exists drains(vdd)]} {set vdd_strips [concat $vdd_strips $drains(vdd)]}
    foreach supply $supply_lanes {
        lassign $supply low high
        track $vdd_strips [expr {$bus(vdd) - 0.4}] [expr {$y + $low}] [expr {$ring_right_array + 0.2}] [expr {$y + $high}]
        rect via2 [expr {$bus(vdd) - 0.14}] [expr {$y + $low + 0.05}] [expr {$bus(vdd) + 0.14}] [expr {$y + $high - 0.05}]
    }
    if {$r == 0 || $r == 4} continue
    # unit and reference lanes
    foreach net [array names drains] {
        if {$net eq "vdd"} continue
        lassign $lane($net) low high
        lappend bus_span($net) [expr {$y + $low}] [expr {$y + $high}]
        set right [expr {$net eq "pref" ? $pref_right + 0.25 : $last_column + 0.3}]
        track $drains($net) [expr {$bus($net) - 0.25}] [expr {$y + $low}] $right [expr {$y + $high}]
        rect via2 [expr {$bus($net) - 0.14}] [expr {$y + $low + 0.05}] [expr {$bus($net) + 0.14}] [expr {$y + $high - 0.05}]
        if {$net eq "pref"} {
            rect via2 [expr {$pref_right - 0.14}] [expr {$y + $low + 0.05}] [expr {$pref_right + 0.14}] [expr {$y + $high - 0.05}]
        }
    }
    # gate lines to pref on both sides, broken around the inner dummy
    set first [expr {$array_x + $column_pitch}]
    set dummy [expr {$array_x + [lsearch [lrange $letters 1 17] D] * $column_pitch + $column_pitch}]
    foreach side {1 -1} {
        set gy [expr {$y + $side * 5.57}]
        rect metal1 [expr {$first - 0.23}] [expr {$gy - 0.115}] [expr {$dummy - $column_pitch + 0.23}] [expr {$gy + 0.115}]
        rect metal1 [expr {$dummy + $column_pitch - 0.23}] [expr {$gy - 0.115}] [expr {$last_column + 0.23}] [expr {$gy + 0.115}]
        gate_via $first $gy
        gate_via $last_column $gy
        rect metal2 [expr {$bus(pref) - 0.25}] [expr {$gy - 0.18}] [expr {$first + 0.2}] [expr {$gy + 0.18}]
        rect metal2 [expr {$last_column - 0.2}] [expr {$gy - 0.18}] [expr {$pref_right + 0.25}] [expr {$gy + 0.18}]
        rect via2 [expr {$bus(pref) - 0.14}] [expr {$gy - 0.14}] [expr {$bus(pref) + 0.14}] [expr {$gy + 0.14}]
        rect via2 [expr {$pref_right - 0.14}] [expr {$gy - 0.14}] [expr {$pref_right + 0.14}] [expr {$gy + 0.14}]
    }
}

# array well, its tap ring and the buses beside it
set array_top [expr {$array_y + 4 * $row_pitch}]
tap_ring nsubdiff nsubdiffcont $ring_left [expr {$array_y - 6.75}] $ring_right_array [expr {$array_top + 6.75}]
rect nwell 4.3 12.0 [expr {$ring_right_array + 0.7}] [expr {$array_top + 7.5}]
rect metal3 [expr {$pref_right - 0.25}] [expr {$array_y + $row_pitch - 5.75}] [expr {$pref_right + 0.25}] [expr {$array_y + 3 * $row_pitch + 5.75}]
rect metal3 [expr {$bus(vdd) - 0.4}] [expr {$array_y - 2.0}] [expr {$bus(vdd) + 0.4}] [expr {$array_top + 4.7}]

# steering switches
# Each row steers one weight: xd to vss while its code bit is low, xs to vb1 while it is
# high. The row's unit lane is the lane of the same net in one array row, so it runs
# straight into the array.
proc tap_island {diffusion contact x y1 y2} {
    rect $diffusion [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect metal1 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
}

set switch_rows {
    {offset 15 1 25.4 {}}
    {4 16 1 32.2 {4 2}}
    {3 8 2 39.0 {2 1}}
    {2 4 2 45.8 {1 0.5}}
    {1 2 3 52.6 {1 0.5}}
    {0 1 3 59.4 {1 0.5}}
}
set xd_left 8.8
set xs_left 18.0
set vss_x 1.0
set vdd_x 7.0
set tap_x 17.24
set vb1_x 27.3
set xd_link [expr {$xd_left - 0.6}]
foreach row $switch_rows {
    lassign $row bit units r y inverter
    set net [expr {$bit eq "offset" ? "unit_offset" : "unit$bit"}]
    lassign $lane($net) low high
    set d_low [expr {$array_y + $r * $row_pitch + $low}]
    set d_high [expr {$array_y + $r * $row_pitch + $high}]
    if {$d_low + $d_high > 2 * $y - 0.4} {
        set s_low [expr {$y - 1.9}]; set s_high [expr {$y - 0.9}]
    } else {
        set s_low [expr {$y + 0.9}]; set s_high [expr {$y + 1.9}]
    }
    lappend bus_span($net) $d_low $d_high

    # switches
    set xs_x [expr {$xs_left + $units * 0.24}]
    device xs$bit pfet_01v8 $xs_x $y w 4 l 0.15 nf $units guard 0
    set xs_strips [strips $xs_x 0.15 $units]
    set xs_link [expr {[lindex $xs_strips end] + 0.6}]
    rect metal1 [expr {$xs_left + 0.095}] [expr {$y + 2.205}] [expr {$xs_link + 0.115}] [expr {$y + 2.435}]
    rect metal1 [expr {$xs_left + 0.095}] [expr {$y - 2.435}] [expr {$xs_link + 0.115}] [expr {$y - 2.205}]
    rect metal1 [expr {$xs_link - 0.115}] [expr {$y - 2.83}] [expr {$xs_link + 0.115}] [expr {$y + 2.435}]
    set d_strips [pick $xs_strips [range 0 $units 2]]
    track [pick $xs_strips [range 1 $units 2]] [expr {$xs_left + 0.35}] $s_low [expr {$vb1_x + 0.25}] $s_high
    rect via2 [expr {$vb1_x - 0.14}] [expr {$s_low + 0.05}] [expr {$vb1_x + 0.14}] [expr {$s_high - 0.05}]
    tap_island nsubdiff nsubdiffcont $tap_x [expr {$y - 2.0}] [expr {$y + 2.0}]
    rect metal2 [expr {$tap_x - 0.25}] $s_low [expr {$tap_x + 0.25}] $s_high
    rect via1 [expr {$tap_x - 0.13}] [expr {$s_low + 0.05}] [expr {$tap_x + 0.13}] [expr {$s_high - 0.05}]
    rect via2 [expr {$tap_x - 0.14}] [expr {$s_low + 0.05}] [expr {$tap_x + 0.14}] [expr {$s_high - 0.05}]
    tap_island psubdiff psubdiffcont $vss_x [expr {$y - 2.0}] [expr {$y + 2.0}]
    set vss_strips $vss_x
    if {$bit eq "offset"} {
        # the offset switches are always on: gate to vss
        rect metal1 [expr {$vss_x - 0.2}] [expr {$y - 2.83}] [expr {$vss_x + 0.2}] [expr {$y - 1.9}]
        set output_start [expr {$vss_x - 0.2}]
    } else {
        set xd_x [expr {$xd_left + $units * 0.24}]
        device xd$bit pfet_01v8 $xd_x $y w 4 l 0.15 nf $units guard 0
        set xd_strips [strips $xd_x 0.15 $units]
        set xd_end [expr {[lindex $xd_strips end] - 0.095}]
        rect metal1 [expr {$xd_link - 0.115}] [expr {$y + 2.205}] $xd_end [expr {$y + 2.435}]
        rect metal1 [expr {$xd_link - 0.115}] [expr {$y - 2.435}] $xd_end [expr {$y - 2.205}]
        rect metal1 [expr {$xd_link - 0.115}] [expr {$y - 2.435}] [expr {$xd_link + 0.115}] [expr {$y + 2.83}]
        set d_strips [concat [pick $xd_strips [range 0 $units 2]] $d_strips]
        set vss_strips [concat $vss_strips [pick $xd_strips [range 1 $units 2]]]

        # inverter
        lassign $inverter p_width n_width
        device xi${bit}p pfet_01v8 5.6 $y w $p_width l 0.15 nf 1 guard 0
        device xi${bit}n nfet_01v8 3.0 $y w $n_width l 0.15 nf 1 guard 0
        rect metal1 0.2 [expr {$y + 2.6}] [expr {$xd_link + 0.115}] [expr {$y + 2.83}]
        rect metal1 2.885 [expr {$y + $n_width / 2.0 + 0.16}] 3.115 [expr {$y + 2.83}]
        rect metal1 5.485 [expr {$y + $p_width / 2.0 + 0.205}] 5.715 [expr {$y + 2.83}]
        # the unused lower gate contacts, widened to metal1's minimum area
        rect metal1 2.805 [expr {$y - $n_width / 2.0 - 0.39}] 3.195 [expr {$y - $n_width / 2.0 - 0.16}]
        rect metal1 5.405 [expr {$y - $p_width / 2.0 - 0.435}] 5.795 [expr {$y - $p_width / 2.0 - 0.205}]
        rect metal1 3.105 [expr {$y - 0.115}] 5.495 [expr {$y + 0.115}]
        rect metal1 4.185 [expr {$y - 2.83}] 4.415 [expr {$y + 0.115}]
        rect metal1 [expr {$vss_x + 0.2}] [expr {$y - 0.115}] 2.895 [expr {$y + 0.115}]
        rect metal1 5.705 [expr {$y - 0.115}] [expr {$vdd_x - 0.2}] [expr {$y + 0.115}]
        tap_island nsubdiff nsubdiffcont $vdd_x [expr {$y - 2.0}] [expr {$y + 2.0}]
        rect metal2 [expr {$vdd_x - 0.25}] $d_low [expr {$vdd_x + 0.25}] $d_high
        rect via1 [expr {$vdd_x - 0.13}] [expr {$d_low + 0.05}] [expr {$vdd_x + 0.13}] [expr {$d_high - 0.05}]
        rect via2 [expr {$vdd_x - 0.14}] [expr {$d_low + 0.05}] [expr {$vdd_x + 0.14}] [expr {$d_high - 0.05}]
        set output_start 4.185
    }
    rect metal1 $output_start [expr {$y - 2.83}] [expr {$xs_link + 0.115}] [expr {$y - 2.6}]
    track $d_strips [expr {[lindex $d_strips 0] - 0.13}] $d_low [expr {$bus($net) + 0.25}] $d_high
    rect via2 [expr {$bus($net) - 0.14}] [expr {$d_low + 0.05}] [expr {$bus($net) + 0.14}] [expr {$d_high - 0.05}]
    track $vss_strips [expr {$vss_x - 0.5}] $s_low [expr {max([lindex $vss_strips end] + 0.13, $vss_x + 0.5)}] $s_high
    rect via2 [expr {$vss_x - 0.14}] [expr {$s_low + 0.05}] [expr {$vss_x + 0.14}] [expr {$s_high - 0.05}]
}

# switch supplies and vb1
set top_row 59.4
rect metal3 [expr {$vss_x - 0.5}] [expr {$yr + 3.45}] [expr {$vss_x + 0.5}] [expr {$top_row + 2.0}]
rect metal2 [expr {$vss_x - 0.4}] [expr {$yr + 3.45}] [expr {$vss_x + 0.4}] [expr {$yr + 3.95}]
rect via1 [expr {$vss_x - 0.13}] [expr {$yr + 3.57}] [expr {$vss_x + 0.13}] [expr {$yr + 3.83}]
rect via2 [expr {$vss_x - 0.14}] [expr {$yr + 3.56}] [expr {$vss_x + 0.14}] [expr {$yr + 3.84}]
set supply_low [expr {$array_y + [lindex $supply_lanes 0 0]}]
set supply_high [expr {$array_y + [lindex $supply_lanes 0 1]}]
rect metal2 [expr {$vdd_x - 0.4}] $supply_low [expr {$bus(vdd)}] $supply_high
foreach x [list $vdd_x $tap_x] {
    rect metal3 [expr {$x - 0.25}] $supply_low [expr {$x + 0.25}] [expr {$top_row + 2.0}]
    rect via2 [expr {$x - 0.14}] [expr {$supply_low + 0.05}] [expr {$x + 0.14}] [expr {$supply_high - 0.05}]
}
rect metal3 [expr {$vdd_x - 0.4}] $supply_low [expr {$vdd_x + 0.4}] [expr {$top_row + 2.0}]
rect metal3 [expr {$vb1_x - 0.25}] [expr {$yr - 2.35}] [expr {$vb1_x + 0.25}] [expr {$top_row + 1.9}]
rect via2 [expr {$vb1_x - 0.14}] [expr {$yr - 2.25}] [expr {$vb1_x + 0.14}] [expr {$yr + 0.05}]

# via from a generator's narrow metal1 strip up to metal2, on a short m2 stub
proc strip_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# m2 stub between two via centres
proc stub {x1 x2 y} {
    rect metal2 [expr {$x1 - 0.25}] [expr {$y - 0.18}] [expr {$x2 + 0.25}] [expr {$y + 0.18}]
}

proc bus_via {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# reference mirror
# One column of 2/1 nfets in a guard ring: the iref diode R in the middle, the five pref
# copies C and five stack copies S on either side with a common centroid, a dummy at each end.
set mirror_x 70.0
set mirror_y 44.3
set mirror_pitch 3.09
set mirror_plan {D S C S C S R C C C S S D}
set mirror_vss [expr {$mirror_x - 1.215}]
set sink_x 72.3
set pref_far 73.3
device xn_mirror nfet_01v8 $mirror_x $mirror_y w 2 l 1 nf 1 m 13 guard 1 viagl 100
set mirror_bottom [expr {$mirror_y - 6 * $mirror_pitch}]
set left [expr {$mirror_x - 0.645}]
set right [expr {$mirror_x + 0.645}]
# gate spine over the channels, which is iref
rect metal1 [expr {$mirror_x - 0.2}] [expr {$mirror_bottom + $mirror_pitch - 1.39}] [expr {$mirror_x + 0.2}] [expr {$mirror_y + 5 * $mirror_pitch + 1.39}]
set j 0
foreach role $mirror_plan {
    set y [expr {$mirror_bottom + $j * $mirror_pitch}]
    strip_via $left [expr {$y - 0.5}]
    stub $mirror_vss $left [expr {$y - 0.5}]
    strip_via $mirror_vss [expr {$y - 0.5}]
    bus_via $mirror_vss [expr {$y - 0.5}]
    set dy [expr {$y + 0.5}]
    switch $role {
        D {
            rect metal1 [expr {$mirror_x - 0.76}] [expr {$y + 0.9}] [expr {$mirror_x - 0.3}] [expr {$y + 1.39}]
            strip_via $right $dy
            stub $mirror_vss $right $dy
            strip_via $mirror_vss $dy
            bus_via $mirror_vss $dy
        }
        R {
            rect metal1 [expr {$mirror_x + 0.15}] [expr {$y - 0.2}] [expr {$right}] [expr {$y + 0.2}]
            strip_via $right $dy
            stub $right 74.6 $dy
        }
        C {
            strip_via $right $dy
            stub $pref_right $pref_far $dy
            bus_via $pref_right $dy
            bus_via $pref_far $dy
        }
        S {
            strip_via $right $dy
            stub $right $sink_x $dy
            bus_via $sink_x $dy
        }
    }
    incr j
}
rect metal3 [expr {$mirror_vss - 0.25}] [expr {$yr + 3.45}] [expr {$mirror_vss + 0.25}] [expr {$mirror_y + 20.0}]
rect metal2 [expr {$mirror_vss - 0.4}] [expr {$yr + 3.45}] [expr {$mirror_vss + 0.4}] [expr {$yr + 3.95}]
rect via1 [expr {$mirror_vss - 0.13}] [expr {$yr + 3.57}] [expr {$mirror_vss + 0.13}] [expr {$yr + 3.83}]
bus_via $mirror_vss [expr {$yr + 3.7}]
rect metal3 [expr {$sink_x - 0.25}] 29.0 [expr {$sink_x + 0.25}] [expr {$mirror_y + 16.8}]
rect metal3 [expr {$pref_far - 0.25}] [expr {$mirror_y - 13.0}] [expr {$pref_far + 0.25}] 60.7

# pref copies for the cascode bias and the detector
set copy_x 77.0
set vdd_right 80.5
device xp_cascode pfet_01v8 $copy_x 56.0 w 8 l 0.5 nf 4 guard 1 viagr 100
set copy_strips [strips $copy_x 0.5 4]
rect metal1 [expr {$copy_x - 1.415}] 60.205 [expr {$copy_x + 1.415}] 60.435
gate_via [expr {$copy_x - 1.185}] 60.32
stub $pref_far [expr {$copy_x - 1.185}] 60.32
bus_via $pref_far 60.32
track [pick $copy_strips {0 2 4}] [expr {$copy_x - 1.71}] 56.4 [expr {$vcas_x + 0.25}] 58.4
bus_via $vcas_x 57.4
track [concat [pick $copy_strips {1 3}] [expr {$copy_x + 2.15}]] [expr {$copy_x - 0.92}] 53.6 [expr {$vdd_right + 0.4}] 55.6
rect via2 [expr {$vdd_right - 0.14}] 53.65 [expr {$vdd_right + 0.14}] 55.55
# the detector copy sits where its gate meets a pref stub of the mirror
set det_y 46.57
device xp_det pfet_01v8 $copy_x $det_y w 2 l 0.5 nf 1 guard 1 viagr 100
gate_via $copy_x [expr {$det_y + 1.32}]
stub $pref_far $copy_x [expr {$det_y + 1.32}]
strip_via [expr {$copy_x - 0.395}] [expr {$det_y - 0.5}]
stub 74.6 [expr {$copy_x - 0.395}] [expr {$det_y - 0.5}]
strip_via [expr {$copy_x + 0.395}] [expr {$det_y + 0.5}]
strip_via [expr {$copy_x + 0.965}] [expr {$det_y + 0.5}]
stub [expr {$copy_x + 0.395}] $vdd_right [expr {$det_y + 0.5}]
bus_via $vdd_right [expr {$det_y + 0.5}]
rect metal3 [expr {$vdd_right - 0.4}] 34.4 [expr {$vdd_right + 0.4}] [expr {$array_top - 0.4}]
rect metal2 [expr {$ring_right_array}] [expr {$array_top - 2.0}] [expr {$vdd_right + 0.4}] [expr {$array_top - 0.4}]
rect via2 [expr {$vdd_right - 0.14}] [expr {$array_top - 1.95}] [expr {$vdd_right + 0.14}] [expr {$array_top - 0.45}]

# cascode bias: diode, resistor and hold capacitor on vcas
device xn_cascode nfet_01v8 90.0 20.0 w 5 l 0.15 nf 16 guard 1 viagt 100
set diode_strips [strips 90.0 0.15 16]
rect metal1 [expr {[lindex $diode_strips 0] + 0.095}] 22.66 [expr {[lindex $diode_strips end] - 0.095}] 22.89
rect metal1 [expr {[lindex $diode_strips 0] + 0.095}] 17.11 [expr {[lindex $diode_strips end] - 0.095}] 17.34
gate_via [expr {[lindex $diode_strips 1] + 0.24}] 22.775
gate_via [expr {[lindex $diode_strips 0] + 0.24}] 17.225
stub $vcas_x [expr {[lindex $diode_strips 1] + 0.24}] 22.775
stub $vcas_x [expr {[lindex $diode_strips 0] + 0.24}] 17.225
bus_via $vcas_x 22.775
bus_via $vcas_x 17.225
track [pick $diode_strips [range 0 16 2]] [expr {$vcas_x - 0.25}] 20.4 [expr {[lindex $diode_strips end] + 0.13}] 22.2
rect via2 [expr {$vcas_x - 0.14}] 20.45 [expr {$vcas_x + 0.14}] 22.15
device xr_cascode_low res_high_po_0p69 97.5 20.0 l 4.3 viagt 100
track [pick $diode_strips [range 1 15 2]] [expr {[lindex $diode_strips 1] - 0.13}] 17.8 97.8 19.6
rect metal2 97.2 17.45 97.8 19.6
rect via1 97.37 17.55 97.63 17.81
device xc_cascode cap_mim_m3_1 110.5 22.0 w 15 l 15
rect metal4 [expr {$vcas_x - 0.3}] 21.5 103.0 22.5
via34 $vcas_x 22.0
rect metal3 [expr {$vcas_x - 0.25}] [expr {$yr + 2.55}] [expr {$vcas_x + 0.25}] 58.4
rect via2 [expr {$vcas_x - 0.14}] [expr {$yr + 2.635}] [expr {$vcas_x + 0.14}] [expr {$yr + 2.915}]
# vss of the bias: resistor end, both guard rings and the capacitor's bottom plate, down to the plate
foreach {x y} {97.5 23.15 97.5 24.795 93.5 23.285} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via23 $x $y
}
rect metal3 93.2 22.9 102.2 25.1
rect metal3 103.0 [expr {$yr}] 117.0 14.5

# stack bias: thick-oxide cascode under vdd, and the thick-oxide mirror at vpa
set stack_x 134.0
set stack_y 45.0
set stack_pitch 11.18
set stack_ref_x 128.0
set ib_stack_x 129.5
set vpa_x 137.0
device xk_stack nfet_g5v0d10v5 124.0 32.0 w 5 l 0.5 nf 1 guard 1 viagb 100
gate_via 124.0 34.775
stub $vdd_right 124.0 34.775
bus_via $vdd_right 34.775
strip_via 123.605 32.5
stub 123.605 $stack_ref_x 32.5
bus_via $stack_ref_x 32.5
strip_via 124.395 31.5
stub $sink_x 124.395 31.5
bus_via $sink_x 31.5
rect metal1 123.8 28.405 124.2 28.665
rect via1 123.87 28.405 124.13 28.665
via23 124.0 28.535
rect metal3 123.6 [expr {$yr}] 124.4 28.8
device xp_stack pfet_g5v0d10v5 $stack_x $stack_y w 10 l 1 nf 1 m 5 guard 1 viagr 100
set stack_bottom [expr {$stack_y - 2 * $stack_pitch}]
rect metal1 [expr {$stack_x - 0.2}] [expr {$stack_bottom - 5.435}] [expr {$stack_x + 0.2}] [expr {$stack_y + 2 * $stack_pitch + 5.435}]
for {set j 0} {$j < 5} {incr j} {
    set y [expr {$stack_bottom + $j * $stack_pitch}]
    strip_via [expr {$stack_x - 0.645}] [expr {$y + 2.0}]
    if {$j == 2} {
        # the reference diode of the stack mirror
        rect metal1 [expr {$stack_x - 0.7}] [expr {$y - 0.2}] [expr {$stack_x - 0.15}] [expr {$y + 0.2}]
        stub $stack_ref_x [expr {$stack_x - 0.645}] [expr {$y + 2.0}]
        bus_via $stack_ref_x [expr {$y + 2.0}]
    } else {
        stub $ib_stack_x [expr {$stack_x - 0.645}] [expr {$y + 2.0}]
        bus_via $ib_stack_x [expr {$y + 2.0}]
    }
    strip_via [expr {$stack_x + 0.645}] [expr {$y - 2.0}]
    strip_via [expr {$stack_x + 1.315}] [expr {$y - 2.0}]
    stub [expr {$stack_x + 0.645}] $vpa_x [expr {$y - 2.0}]
    bus_via $vpa_x [expr {$y - 2.0}]
}
rect metal3 [expr {$stack_ref_x - 0.25}] 32.2 [expr {$stack_ref_x + 0.25}] [expr {$stack_y + 2.3}]
rect metal3 [expr {$ib_stack_x - 0.25}] [expr {$stack_bottom + 1.7}] [expr {$ib_stack_x + 0.25}] [expr {$stack_y + 2 * $stack_pitch + 2.3}]
rect metal3 [expr {$vpa_x - 0.25}] [expr {$stack_bottom - 2.3}] [expr {$vpa_x + 0.25}] [expr {$stack_y + 2 * $stack_pitch - 1.7}]

# unit buses, each from its lowest lane to its highest
foreach net [array names bus_span] {
    set span [lsort -real $bus_span($net)]
    if {$net eq "pref"} {
        set span [list [expr {$array_y + $row_pitch - 5.75}] [expr {$array_y + 3 * $row_pitch + 5.75}]]
    }
    rect metal3 [expr {$bus($net) - 0.25}] [lindex $span 0] [expr {$bus($net) + 0.25}] [lindex $span end]
}

# ports
proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
pin vss metal3 [expr {$replica_right - 2.0}] [expr {$yr - 4.2}] $replica_right [expr {$yr - 3.2}]
pin vdd metal3 [expr {$bus(vdd) - 0.4}] [expr {$array_top + 3.7}] [expr {$bus(vdd) + 0.4}] [expr {$array_top + 4.7}]
pin vpa metal3 [expr {$vpa_x - 0.25}] [expr {$stack_y + 2 * $stack_pitch - 2.7}] [expr {$vpa_x + 0.25}] [expr {$stack_y + 2 * $stack_pitch - 1.7}]
pin vb1 metal3 [expr {$vb1_x - 0.25}] [expr {$top_row + 0.9}] [expr {$vb1_x + 0.25}] [expr {$top_row + 1.9}]
pin vcas metal3 [expr {$vcas_x - 0.25}] 57.4 [expr {$vcas_x + 0.25}] 58.4
pin replica_gate metal2 [expr {$edge_x - 0.5}] [expr {$yr - 3.0}] $edge_x [expr {$yr - 2.55}]
pin iref metal2 74.35 [expr {$mirror_y + 0.32}] 74.85 [expr {$mirror_y + 0.68}]
pin ib_stack metal3 [expr {$ib_stack_x - 0.25}] [expr {$stack_y + 2 * $stack_pitch + 1.3}] [expr {$ib_stack_x + 0.25}] [expr {$stack_y + 2 * $stack_pitch + 2.3}]
pin ib_det metal2 74.35 [expr {$det_y - 0.68}] 74.85 [expr {$det_y - 0.32}]
foreach row $switch_rows {
    lassign $row bit units r y
    if {$bit ne "offset"} {
        pin code$bit metal1 0.2 [expr {$y + 2.6}] 0.6 [expr {$y + 2.83}]
    }
}

select top cell
gds write bias_dac.gds
quit -noprompt
