# acardet_amp_net from the kit's device generators

source [file join [file dirname [info script]] draw.tcl]

# 7 folds of 72.14 um extract as l = 501.6 um, the schematic's unit
unit runit sky130_fd_pr__res_high_po_0p35 {l 72.14 nx 7 snake 1 guard 0}
unit c2 sky130_fd_pr__cap_mim_m3_1 {w 3 l 3}

# guard ring cell, sized to the contact centres
proc ring {name gw gh params} {
    load $name
    box values 0 0 0 0
    sky130::guard_ring $gw $gh [dict merge $sky130::ruleset $params]
    save $name
}
ring pring 58.75 73.27 {plus_diff_type psd plus_contact_type psc sub_type psub viagl 100 viagr 100}
ring nring 41.93 74.56 {plus_diff_type nsd plus_contact_type nsc sub_type nwell viagl 100 viagr 100}

units microns
load runit
select top cell
lassign [box values] ux0 uy0 ux1 uy1
load acardet_amp_net

# one row of equal units: the OUT well, the substrate units between dummies, the VREF well
set pitch 5.81
set half [expr {($ux1 - $ux0) / 2.0}]
set finger [expr {$half - 0.175}]
set ypad [expr {($uy1 - $uy0) / 2.0 - 1.08}]
proc slotx {s} {
    global pitch
    if {$s < 7} { return [expr {-33.975 - (6 - $s) * $pitch}] }
    if {$s > 16} { return [expr {33.975 + ($s - 17) * $pitch}] }
    return [expr {($s - 11.5) * $pitch}]
}
for {set s 0} {$s < 24} {incr s} {
    place runit [expr {[slotx $s] - ($ux0 + $ux1) / 2.0}] [expr {-($uy0 + $uy1) / 2.0}]
}

# unit ends: the first finger's end at the bottom, the last finger's at the top
proc bottom {s} { return [list [expr {[slotx $s] - $::finger}] -$::ypad] }
proc top {s} { return [list [expr {[slotx $s] + $::finger}] $::ypad] }
proc contact {end s {kinds mcon}} {
    lassign [$end $s] x y
    via $kinds $x $y
    return $x
}

# wells and substrate ring
place pring 0 0
place nring [slotx 3] 0
place nring [slotx 20] 0

# series jumpers inside each well, over the units' own turns
foreach {end a b} {bottom 6 5 top 5 4 bottom 4 3 top 3 2 bottom 2 1 top 1 0
                   bottom 17 18 top 18 19 bottom 19 20 top 20 21 bottom 21 22 top 22 23} {
    set xa [contact $end $a]
    set xb [contact $end $b]
    lassign [$end $a] - y
    wire metal1 $xa $y $xb $y
}

# well strings to the substrate units: N3 and P3, with P1 beside them on the same track
foreach {a b} {6 8 9 13 15 17} {
    set xa [contact top $a]
    set xb [contact top $b]
    wire metal1 $xa $ypad $xa 38.5
    wire metal1 $xb $ypad $xb 38.5
    wire metal1 $xa 38.5 $xb 38.5
}

# N1 on the outer track, reached on metal2 over P1
foreach s {10 14} {
    set x [contact top $s {mcon via1}]
    wire metal2 $x $ypad $x 40.0
    via via1 $x 40.0
}
wire metal1 [lindex [top 10] 0] 40.0 [lindex [top 14] 0] 40.0

# inputs from the chopper
foreach {s xpin name} {11 -3.0 INB 12 3.0 INA} {
    set x [contact top $s {mcon via1}]
    wire metal2 $x $ypad $x 41.5
    wire metal2 $x 41.5 $xpin 41.5
    wire metal2 $xpin 41.5 $xpin 43.0
    pin $name metal2 $xpin 42.8
}

# dummies on the substrate ring
foreach s {7 16} {
    set x [contact top $s]
    wire metal1 $x $ypad $x 36.635
    via mcon $x 36.635
    set x [contact bottom $s]
    wire metal1 $x -$ypad $x -36.635
    via mcon $x -36.635
}
wire metal1 -29.375 -2.0 -29.375 2.0
pin VSS metal1 -29.375 0

# op-amp inputs: INN and INP on metal2 at x = -10 and +10, down to the bottom edge
set ybot -47.0
contact bottom 10
contact bottom 11
wire metal1 [lindex [bottom 10] 0] -$ypad [lindex [bottom 11] 0] -$ypad
contact bottom 12
contact bottom 13
wire metal1 [lindex [bottom 12] 0] -$ypad 10.0 -$ypad
foreach x {-10.0 10.0} {
    via via1 $x -$ypad
    rect metal2 [expr {$x - 0.25}] $ybot [expr {$x + 0.25}] -$ypad
}
pin INN metal2 -10.0 [expr {$ybot + 0.2}]
pin INP metal2 10.0 [expr {$ybot + 0.2}]

# N2 and P2 under the array, P2 reached on metal2 over N2
foreach s {8 14} {
    set x [contact bottom $s]
    wire metal1 $x -$ypad $x -38.6
}
wire metal1 [lindex [bottom 8] 0] -38.6 [lindex [bottom 14] 0] -38.6
foreach s {9 15} {
    set x [contact bottom $s {mcon via1}]
    wire metal2 $x -$ypad $x -39.8
    via via1 $x -39.8
}
wire metal1 [lindex [bottom 9] 0] -39.8 [lindex [bottom 15] 0] -39.8

# C2 at the inputs, top plates on INN and INP, bottom plates on OUT and VREF
set yc -42.5
place c2 -14.6 $yc h
place c2 14.6 $yc
foreach side {-1 1} {
    wire metal4 [expr {$side * 12.8}] $yc [expr {$side * 10.0}] $yc 0.4
    via {via2 via3} [expr {$side * 10.0}] $yc
}

# OUT and VREF: the last unit of each string, the outer side of its well's ring and C2's bottom plate
foreach {s side name} {0 -1 OUT 23 1 VREF} {
    set x [contact bottom $s]
    set xring [expr {[slotx [expr {$s == 0 ? 3 : 20}]] + $side * 20.965}]
    wire metal1 $xring -36.0 $xring -38.0
    wire metal1 $xring -38.0 $x -38.0
    wire metal1 $x -$ypad $x $yc
    via {via1 via2} $x $yc
    wire metal3 $x $yc [expr {$side * 17.03}] $yc 1.0
    pin $name metal3 [expr {$x - $side * 6.0}] $yc
}

# INP shielded by VREF: metal2 either side, metal3 over it below the via, joined to C2P's plate
rect metal3 8.6 -46.6 17.03 -44.0
foreach x {9.0 11.0} {
    wire metal2 $x -38.0 $x -46.1
    via via2 $x -46.1
}

select top cell
puts "acardet_amp_net bbox [box values]"
save acardet_amp_net
gds write acardet_amp_net.gds
quit -noprompt
