# acardet_core from the kit's device generators

source [file join [file dirname [info script]] draw.tcl]

unit diode  sky130_fd_pr__nfet_01v8_lvt {w 3 l 0.25 topc 1 botc 0} {rect metal1 0 1.3 0.385 1.735}
unit pmain  sky130_fd_pr__pfet_01v8_lvt {w 5 l 10 topc 0 botc 1}
unit pcasc  sky130_fd_pr__pfet_01v8_lvt {w 4 l 1 topc 1 botc 0}
unit pcasc2 sky130_fd_pr__pfet_01v8_lvt {w 8 l 1 topc 1 botc 0}
unit ppark  sky130_fd_pr__pfet_01v8_lvt {w 1 l 0.5 topc 1 botc 0}
unit nswitch sky130_fd_pr__nfet_01v8    {w 1 l 0.5 topc 1 botc 0}
unit rfilter sky130_fd_pr__res_high_po_0p35 {l 31.76 nx 8}
unit rcasc  sky130_fd_pr__res_high_po_0p35 {l 35.03 nx 8}
unit ctap   sky130_fd_pr__cap_mim_m3_1 {w 9.85 l 9.85}
unit cfilter sky130_fd_pr__cap_mim_m3_1 {w 19.23 l 19.23 nx 2 ny 2}

load acardet_core

# n-well ring to the supply line below the mirror
proc vddtie {x} {
    via mcon $x -3.155
    wire metal1 $x -3.155 $x -4.3
    via via1 $x -4.3
}

# mirror: main devices in one row, the output branches either side of the input
set pitch 11.43
set mains {dummy M4A M2 M1 M3 M4B dummy}
for {set i 0} {$i < 7} {incr i} {
    set x [expr {($i - 3) * $pitch}]
    place pmain $x 0
    rect locali [expr {$x - 5.8}] -2.0 [expr {$x - 5.06}] 2.2
    vddtie [expr {$x - 5.715}]
    if {[lindex $mains $i] eq "dummy"} {
        rect metal1 [expr {$x - 5.26}] -2.935 [expr {$x + 5.26}] 2.68
    } else {
        via via1 $x -2.73
    }
}
vddtie [expr {3 * $pitch + 5.715}]
wire metal2 -40.0 -4.3 40.0 -4.3
wire metal2 -22.86 -2.73 22.86 -2.73
pin VDD metal2 -39.8 -4.3

# cascodes over the drains of their main devices
set yc 8.6
foreach {cell xmain} {pcasc2 -22.86 pcasc -11.43 pcasc 0 pcasc 11.43} {
    set x [expr {$xmain + 5.79}]
    place $cell $x $yc
    wire metal1 [expr {$x - 0.645}] 2.6 [expr {$x - 0.645}] 6.5 0.23
    set ring [expr {$cell eq "pcasc2" ? 4.74 : 2.74}]
    rect locali [expr {$x + 0.9}] 3.1 [expr {$x + 1.2}] [expr {$yc - $ring + 0.1}]
    set ypad [expr {$yc + $ring - 0.6}]
    set ygate [expr {$xmain == 0 ? 15.0 : 14.2}]
    wire metal1 $x $ypad $x $ygate
    via via1 $x $ygate
    via {via1 via2} [expr {$x + 0.645}] $yc
}
rect nwell -40.27 -3.595 40.27 13.52

# output of the amplifier branch, and the joined amplifier drains
via via1 -17.715 0.5
via via1 28.005 0.5
wire metal2 -17.715 0.5 28.005 0.5
wire metal2 -16.425 $yc -44.0 $yc
pin IB_AMP metal2 -43.8 $yc

# input cascode's drain to the main gates
wire metal3 6.435 $yc 6.435 -2.73
via via2 6.435 -2.73

# power-down: park device and pass switch
place ppark 29.0 $yc
rect locali 27.95 [expr {$yc - 0.6}] 28.69 [expr {$yc + 0.2}]
rect locali 28.6 3.1 28.9 7.45
via via1 29.395 [expr {$yc - 0.2}]
wire metal2 29.395 [expr {$yc - 0.2}] 29.395 14.2
wire metal1 29.0 [expr {$yc + 0.64}] 29.0 15.8
via via1 29.0 15.8

place nswitch 43.0 $yc
via via1 42.605 [expr {$yc - 0.2}]
via via1 43.395 [expr {$yc - 0.2}]
wire metal2 42.605 [expr {$yc - 0.2}] 42.605 14.2
wire metal2 43.395 [expr {$yc - 0.2}] 43.395 15.0
wire metal1 43.0 [expr {$yc + 0.62}] 43.0 15.8
via via1 43.0 15.8
via mcon 43.965 $yc
wire metal1 43.965 $yc 45.0 $yc
wire metal1 45.0 $yc 45.0 16.6
via via1 45.0 16.6

# mirror lines: cascode gates, bias input, power-down
wire metal2 -17.07 14.2 42.605 14.2
wire metal2 5.79 15.0 47.0 15.0
wire metal2 29.0 15.8 47.0 15.8
pin IBIAS metal2 46.8 15.0
pin PD_N metal2 46.8 15.8

# cascode resistor under the main row, six units in series
set yr -8.5
place rcasc 0 $yr 90
set rows {}
for {set k 0} {$k < 8} {incr k} { lappend rows [expr {$yr - 2.905 + 0.83 * $k}] }
foreach {k side} {1 -1 3 -1 5 -1 2 1 4 1} {
    set x [expr {$side * 18.5}]
    wire metal1 $x [lindex $rows $k] $x [lindex $rows [expr {$k + 1}]] 0.25
}
foreach k {0 7} {
    foreach side {-1 1} {
        wire metal1 [expr {$side * 19.5}] [lindex $rows $k] [expr {$side * 20.16}] [lindex $rows $k] 0.25
        via mcon [expr {$side * 20.16}] [lindex $rows $k]
    }
}
via {via1 via2} 18.0 [lindex $rows 1]
wire metal3 18.0 [lindex $rows 1] 18.0 -2.73
via via2 18.0 -2.73
wire metal1 19.4 [lindex $rows 6] 20.0 [lindex $rows 6]
via {via1 via2} 20.0 [lindex $rows 6]
wire metal3 20.0 [lindex $rows 6] 20.0 15.0
via via2 20.0 15.0
via mcon 0 [expr {$yr - 3.645}]
wire metal1 0 [expr {$yr - 3.645}] 0 [expr {$yr - 4.6}]
via via1 0 [expr {$yr - 4.6}]
wire metal2 0 [expr {$yr - 4.6}] -41.0 [expr {$yr - 4.6}]
via via2 -41.0 [expr {$yr - 4.6}]
wire metal3 -41.0 [expr {$yr - 4.6}] -41.0 16.6
via via2 -41.0 16.6

# ground line under the detector band
wire metal2 -61.0 16.6 61.0 16.6
pin VSS metal2 -60.8 16.6

# Rf and Rb of both sides: dummy, RfA, RfB, RbA, RbB, RfB, RfA, dummy
set yf 37.93
place rfilter 0 $yf
set cols {}
for {set k 0} {$k < 8} {incr k} { lappend cols [expr {-2.905 + 0.83 * $k}] }
set ybot [expr {$yf - 17.93}]
set ytop [expr {$yf + 17.93}]
foreach {k y} {1 19.0 6 19.0 2 18.2 5 18.2 3 17.4 4 17.4} {
    set x [lindex $cols $k]
    wire metal1 $x $ybot $x $y 0.25
    via via1 $x $y
}
foreach {k y} {3 56.7 6 56.7 2 57.5 4 57.5 1 58.3 5 58.3} {
    set x [lindex $cols $k]
    wire metal1 $x $ytop $x $y 0.25
    via via1 $x $y
}
foreach k {0 7} {
    set x [lindex $cols $k]
    wire metal1 $x $ybot $x 16.6 0.25
    via mcon $x [expr {$yf - 18.525}]
    via via1 $x 16.6
    wire metal1 $x $ytop $x [expr {$yf + 18.525}] 0.25
    via mcon $x [expr {$yf + 18.525}]
}
wire metal2 [lindex $cols 1] 19.0 [lindex $cols 6] 19.0
wire metal2 [lindex $cols 2] 18.2 [lindex $cols 5] 18.2
wire metal2 -4.995 17.4 [lindex $cols 3] 17.4
wire metal2 [lindex $cols 4] 17.4 17.865 17.4
wire metal3 -4.995 $yc -4.995 17.4
via via2 -4.995 17.4
wire metal3 17.865 $yc 17.865 17.4
via via2 17.865 17.4
wire metal2 -3.8 56.7 [lindex $cols 6] 56.7
wire metal2 [lindex $cols 2] 57.5 3.8 57.5

# diodes on a common centroid, A B / B A, dummies at the row ends
set yd 66.0
set arrangement {{dummy A B dummy} {dummy B A dummy}}
foreach row {0 1} y [list [expr {$yd + 2.13}] [expr {$yd - 2.13}]] {
    foreach side [lindex $arrangement $row] x {-2.52 -0.84 0.84 2.52} {
        place diode $x $y
        rect locali [expr {$x - 0.925}] [expr {$y - 1.4}] [expr {$x - 0.185}] [expr {$y + 1.1}]
        if {$side eq "dummy"} {
            rect metal1 [expr {$x - 0.385}] [expr {$y - 1.655}] [expr {$x + 0.385}] [expr {$y + 1.735}]
        }
    }
}

# drains leave the array on their own metal1, the top row upward and the bottom row downward, so
# that no wire passes over a foreign gate
foreach {xdrain xbus} {-0.57 -3.8 1.11 3.8} {
    wire metal1 $xdrain [expr {$yd + 3.8}] $xdrain 71.0 0.23
    via via1 $xdrain 71.0
    wire metal2 $xdrain 71.0 $xbus 71.0
}
wire metal1 -0.57 [expr {$yd - 3.6}] -0.57 61.0 0.23
via via1 -0.57 61.0
wire metal2 -0.57 61.0 3.8 61.0
wire metal1 1.11 [expr {$yd - 3.6}] 1.11 60.4 0.23
wire metal1 1.11 60.4 -3.8 60.4
via via1 -3.8 60.4
wire metal2 -3.8 56.7 -3.8 71.0
wire metal2 3.8 57.5 3.8 71.0

# two ground ties of the substrate ring, each to the replica tap's bottom plate
foreach y [list [expr {$yd - 2.13}] [expr {$yd + 2.13}]] {
    rect locali 3.275 [expr {$y - 0.345}] 4.195 [expr {$y + 0.345}]
    via mcon 3.85 $y 2
    wire metal1 3.85 $y 4.75 $y 0.65
    via {via1 via2} 4.75 $y 2
    wire metal3 4.75 $y 5.5 $y 0.9
}

# taps either side of the diodes, mirrored, the replica's bottom plate on the ground plate
place ctap -11.0 $yd
place ctap 11.0 $yd h
set ystrap [expr {$yd - 6.75}]
foreach {xt xdet} {-8.1 -3.8 8.1 3.8} {
    rect metal4 [expr {$xt - 0.45}] [expr {$ystrap - 0.45}] [expr {$xt + 0.45}] [expr {$yd - 4.5}]
    via {via3 via2} $xt $ystrap 2
    wire metal2 $xt $ystrap $xdet $ystrap
}
rect metal3 16.0 59.0 18.5 61.2

# bottom-plate tabs above the top plates, so that a via stack dropped on the RF pin stays clear of DET
foreach x {-11.0 11.0} {
    rect metal3 [expr {$x - 1.0}] 71.0 [expr {$x + 1.0}] 72.5
}
pin RF metal3 -11.0 72.0

# filter capacitors side by side, mirrored, bottom plates joined on metal3
set ycf 39.0
foreach {xcf orient mirror side} {-39.6 0 1 -1 39.6 h -1 1} {
    place cfilter $xcf $ycf $orient
    rect metal3 [expr {$xcf - 21.69}] [expr {$ycf - 20.23}] [expr {$xcf + 21.69}] [expr {$ycf + 20.23}]
    foreach dx {-12 0 12} {
        set x [expr {$xcf + $dx}]
        wire metal3 $x 16.6 $x [expr {$ycf - 20.0}] 1.0
        via via2 $x 16.6
    }
    foreach {x0 x1} {-21.295 -2.455 0.995 19.835} {
        set xa [expr {$xcf + $mirror * $x0}]
        set xb [expr {$xcf + $mirror * $x1}]
        rect metal4 [expr {min($xa, $xb)}] [expr {$ycf + 19.5}] [expr {max($xa, $xb)}] 60.6
    }
    wire metal4 [expr {$xcf + $side * 21.295}] 60.4 [expr {$side * 15.0}] 60.4 0.4
    wire metal4 [expr {$side * 15.0}] 58.3 [expr {$side * 15.0}] 60.4 0.4
    via via3 [expr {$side * 15.0}] 58.3
}
via {via1 via2} [lindex $cols 1] 58.3
via {via1 via2} [lindex $cols 5] 58.3
wire metal3 [lindex $cols 1] 58.3 -15.0 58.3
wire metal3 [lindex $cols 5] 58.3 15.0 58.3
pin FDET metal4 -40.0 60.4
pin FREP metal4 40.0 60.4

select top cell
puts "acardet_core bbox [box values]"
save acardet_core
gds write acardet_core.gds
quit -noprompt
