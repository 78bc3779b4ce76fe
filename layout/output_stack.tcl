file mkdir build/layout
cd build/layout
drc off
load output_stack

proc device {name type x y parameters {orientation 0}} {
    set cell [magic::gencell_makecell sky130::$type {*}$parameters]
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $name
}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc contact {type x1 y1 x2 y2} {
    set metals {mcon {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach layer [dict get $metals $type] {
        rect $layer [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    rect $type $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# floorplan
# The vb2 decoupling fills the left column. The replica, rg1 and rg2 sit in a narrow column
# beside the stack, and the hold cap and the top-gate divider sit above the stack.
set right 58.01
set top 94.8
set xm 36.37
set xs 48.8
set y1 13.9
set y2 [expr {$y1 + 21.62}]
set pitch 0.79

# vb2 decoupling and hold cap
# The decoupling is mirrored so that its top plates face the replica. The hold cap's bottom
# plate is joined to the decoupling's, which ties it to vss, and its MIM layer stays 0.9 um from
# the decoupling's (capm.2a asks 0.84 um). The metal3 between the two plates reaches 1.1 um past
# the hold cap's ends, because KLayout's capm.2b wants metal3 wherever two plates are closer than
# 1.2 um, corners included.
device xcb sky130_fd_pr__cap_mim_m3_1 15.93 47.4 {w 30 l 30 nx 1 ny 3} h
set xc2 40.29
set yc2 58.7
device xc2 sky130_fd_pr__cap_mim_m3_1 $xc2 $yc2 {w 14 l 14}
rect metal3 31.5 [expr {$yc2 - 8.3}] [expr {$xc2 - 7.5}] [expr {$yc2 + 8.3}]

# stack
# Both devices are one row of 18 fingers and share the guard ring side between them. The bottom
# device has its gate contacts below, the top device above, so the mid node runs straight
# between them.
device xm1 sky130_fd_pr__nfet_g5v0d10v5 $xs $y1 {w 20 l 0.5 nf 18 m 1 guard 1 topc 0 botc 1 viagb 100}
device xm2 sky130_fd_pr__nfet_g5v0d10v5 $xs $y2 {w 20 l 0.5 nf 18 m 1 guard 1 topc 1 botc 0}

# replica and gate resistors
set yrg1 [expr {$y1 - 8.0}]
set yr $y1
set yrb 18.8
set yrg2 47.0
device xrg1 sky130_fd_pr__res_high_po_5p73 $xm $yrg1 {w 5.73 l 1 m 2 nx 1 guard 0}
device xm3 sky130_fd_pr__nfet_g5v0d10v5 $xm $yr {w 1.5 l 0.5 nf 6 m 1 guard 1 topc 1 botc 0 viagb 100}
device xrb sky130_fd_pr__res_high_po_0p69 $xm $yrb {w 0.69 l 1 guard 0}
device xrg2 sky130_fd_pr__res_high_po_5p73 $xm $yrg2 {w 5.73 l 1 guard 0}

# top gate divider
# rbot is one snake of six fingers. Each finger is 26.525 um so that the extracted length,
# which counts the five bends, is the schematic's 160 um.
set xrbot 52.58
set yrbot 65.805
set xrtop 57.375
set yrtop 60.78
device xrbot sky130_fd_pr__res_high_po_0p69 $xrbot $yrbot {w 0.69 l 26.525 nx 6 snake 1 guard 0}
device xrtop sky130_fd_pr__res_high_po_0p69 $xrtop $yrtop {w 0.69 l 15 guard 0}

# finger metal
# Every source and drain strip gets a full-length via1 and a 0.4 um metal2 strip. Even strips are
# vss in the bottom device and drain in the top one. Odd strips are the mid node in both and run
# unbroken from one device into the other.
for {set k 0} {$k <= 18} {incr k} {
    set x [expr {$xs - 7.11 + $k * $pitch}]
    contact via1 [expr {$x - 0.13}] [expr {$y1 - 9.7}] [expr {$x + 0.13}] [expr {$y1 + 10.0}]
    contact via1 [expr {$x - 0.13}] [expr {$y2 - 10.0}] [expr {$x + 0.13}] [expr {$y2 + 9.7}]
    if {$k % 2 == 0} {
        rect metal2 [expr {$x - 0.2}] [expr {$y1 - 10.7}] [expr {$x + 0.2}] [expr {$y1 + 10.155}]
        rect metal2 [expr {$x - 0.2}] [expr {$y2 - 10.155}] [expr {$x + 0.2}] [expr {$y2 + 10.7}]
    } else {
        rect metal2 [expr {$x - 0.2}] [expr {$y1 - 9.845}] [expr {$x + 0.2}] [expr {$y2 + 9.845}]
        rect metal1 [expr {$x - 0.115}] [expr {$y1 + 10.155}] [expr {$x + 0.115}] [expr {$y2 - 10.155}]
    }
}

# mid node
set xfirst [expr {$xs - 7.11 + $pitch}]
set xlast [expr {$xs - 7.11 + 17 * $pitch}]
rect metal1 [expr {$xfirst - 0.115}] [expr {$y1 + 10.355}] [expr {$xlast + 0.115}] [expr {$y1 + 11.265}]
rect metal2 [expr {$xfirst - 0.2}] [expr {$y1 + 10.355}] [expr {$xlast + 0.2}] [expr {$y1 + 11.265}]

# vss bus
contact via1 [expr {$xs - 7.5}] [expr {$y1 - 10.94}] [expr {$xs + 7.5}] [expr {$y1 - 10.68}]
rect metal2 [expr {$xs - 8.11}] 0.5 [expr {$xs + 8.11}] [expr {$y1 - 10.6}]
rect metal3 0 0.5 $right [expr {$y1 - 10.6}]
contact via2 [expr {$xs - 7.9}] 0.7 [expr {$xs + 7.9}] [expr {$y1 - 10.8}]

# drain bus
rect metal2 [expr {$xs - 8.11}] [expr {$y2 + 10.6}] $right [expr {$y2 + 13.6}]
rect metal3 [expr {$xs - 8.11}] [expr {$y2 + 10.6}] $right [expr {$y2 + 13.6}]
contact via2 [expr {$xs - 7.9}] [expr {$y2 + 10.8}] [expr {$right - 0.2}] [expr {$y2 + 13.4}]

# bottom gate
rect metal1 [expr {$xm + 2.0}] [expr {$y1 - 10.4}] [expr {$xs + 6.945}] [expr {$y1 - 10.005}]
rect metal1 [expr {$xm - 2.845}] [expr {$yrg1 - 2.365}] [expr {$xm + 2.845}] [expr {$yrg1 + 2.365}]

# sec to both halves of rg1
rect metal1 [expr {$xm - 3.625}] [expr {$yrg1 - 5.36}] [expr {$xm - 3.125}] [expr {$yrg1 + 5.36}]
rect metal1 [expr {$xm - 3.625}] [expr {$yrg1 - 5.36}] [expr {$xm - 2.8}] [expr {$yrg1 - 3.315}]
rect metal1 [expr {$xm - 3.625}] [expr {$yrg1 + 3.315}] [expr {$xm - 2.8}] [expr {$yrg1 + 5.36}]

# replica
for {set k 0} {$k <= 6} {incr k} {
    set x [expr {$xm - 2.37 + $k * $pitch}]
    if {$k % 2 == 0} {
        rect metal1 [expr {$x - 0.115}] [expr {$yr - 1.5}] [expr {$x + 0.115}] [expr {$yr - 0.905}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$yr + 0.595}] [expr {$x + 0.115}] [expr {$yr + 0.755}]
    }
}
rect metal1 [expr {$xm - 2.205}] [expr {$yr + 0.755}] [expr {$xm + 2.205}] [expr {$yr + 0.985}]
rect metal1 [expr {$xm - 0.3}] [expr {$yr + 0.755}] [expr {$xm + 0.3}] [expr {$yrb - 0.5}]

# replica source to the decoupling's bottom plate
contact via1 [expr {$xm - 3.0}] [expr {$yr - 1.69}] [expr {$xm - 2.3}] [expr {$yr - 1.43}]
contact via2 [expr {$xm - 3.0}] [expr {$yr - 1.74}] [expr {$xm - 2.3}] [expr {$yr - 1.38}]
rect metal3 31.5 [expr {$yr - 1.79}] [expr {$xm - 2.3}] [expr {$yr - 1.33}]

# vb2 from the decoupling's top plate to rb
# Its metal3 landing keeps the 1.34 um that capm.11 asks from the decoupling's MIM layer.
contact via1 [expr {$xm - 0.25}] [expr {$yrb + 1.3}] [expr {$xm + 0.25}] [expr {$yrb + 1.8}]
rect metal2 33.1 [expr {$yrb + 1.3}] [expr {$xm + 0.25}] [expr {$yrb + 1.8}]
contact via2 33.1 [expr {$yrb + 1.3}] 33.6 [expr {$yrb + 1.8}]
contact via3 33.1 [expr {$yrb + 1.3}] 33.6 [expr {$yrb + 1.8}]
rect metal4 31.0 [expr {$yrb + 1.25}] 33.65 [expr {$yrb + 1.85}]

# top gate
rect metal1 [expr {$xm + 2.0}] [expr {$y2 + 10.005}] [expr {$xs + 6.945}] [expr {$y2 + 10.5}]

# top gate hold node
set yhold 49.4
rect metal1 [expr {$xm - 2.0}] $yhold [expr {$xrtop + 0.295}] [expr {$yhold + 0.8}]
rect metal4 34.0 [expr {$yhold - 0.1}] 35.0 [expr {$yc2 - 6.5}]
contact via3 34.1 $yhold 34.9 [expr {$yhold + 0.8}]
contact via2 34.1 $yhold 34.9 [expr {$yhold + 0.8}]
contact via1 34.1 $yhold 34.9 [expr {$yhold + 0.8}]
set yhead [expr {$yrbot - 14.605}]
rect metal1 [expr {$xrbot + 2.58}] $yhold [expr {$xrbot + 3.27}] [expr {$yhead + 2.16}]
contact mcon [expr {$xrbot + 2.725}] [expr {$yhead + 0.25}] [expr {$xrbot + 3.125}] [expr {$yhead + 1.91}]
rect metal1 [expr {$xrtop - 0.295}] $yhold [expr {$xrtop + 0.295}] [expr {$yrtop - 8.0}]

# rbot to vss through the hold cap's bottom plate
rect metal1 [expr {$xrbot - 3.27}] $yhead [expr {$xrbot - 2.58}] [expr {$yhead + 2.16}]
contact mcon [expr {$xrbot - 3.125}] [expr {$yhead + 0.25}] [expr {$xrbot - 2.725}] [expr {$yhead + 1.91}]
contact via1 [expr {$xrbot - 3.175}] [expr {$yhead + 0.7}] [expr {$xrbot - 2.675}] [expr {$yhead + 1.2}]
contact via2 [expr {$xrbot - 3.175}] [expr {$yhead + 0.7}] [expr {$xrbot - 2.675}] [expr {$yhead + 1.2}]
rect metal3 [expr {$xc2 + 7.7}] [expr {$yhead + 0.7}] [expr {$xrbot - 2.675}] [expr {$yhead + 1.2}]

# vpa to the top edge
contact via1 [expr {$xrtop - 0.25}] [expr {$yrtop + 7.7}] [expr {$xrtop + 0.25}] [expr {$yrtop + 9.3}]
rect metal2 [expr {$xrtop - 0.3}] [expr {$yrtop + 7.7}] [expr {$xrtop + 0.3}] $top

# ports
pin sec metal1 [expr {$xm - 3.625}] [expr {$yrg1 - 1.0}] [expr {$xm - 3.125}] [expr {$yrg1 + 1.0}]
pin drain metal3 [expr {$right - 2.0}] [expr {$y2 + 10.6}] $right [expr {$y2 + 13.6}]
pin vb2 metal4 31.0 [expr {$yrb + 1.3}] 33.6 [expr {$yrb + 1.8}]
pin ib_stack metal1 [expr {$xm - 0.3}] [expr {$yr + 1.2}] [expr {$xm + 0.3}] [expr {$yr + 2.0}]
pin vpa metal2 [expr {$xrtop - 0.3}] [expr {$top - 0.8}] [expr {$xrtop + 0.3}] $top
pin vss metal3 0 0.5 2.0 [expr {$y1 - 10.6}]

# output and check
# The full rule check loads the DRC CIF style, whose layers lack the poly resistor implant, so the
# GDS is written before it.
gds write output_stack.gds
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "magic drc errors: [drc list count total]"
quit -noprompt
