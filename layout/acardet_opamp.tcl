# acardet_opamp from the kit's device generators

source [file join [file dirname [info script]] draw.tcl]

# generator cell with its finger, row and gate-pad positions, relative to its centre
proc mos {name device w l nf m {more {}}} {
    unit $name $device [dict merge [list w $w l $l nf $nf m $m topc 1 botc 0] $more]
    set gtp [expr {[string match *pfet* $device] ? 0.32 : 0.275}]
    set shared [expr {![dict exists $more doverlap] || [dict get $more doverlap]}]
    set dx [expr {$shared ? $l + 0.29 : $l + 0.86}]
    set dy [expr {$w + $gtp + 0.505}]
    set fw [expr {$shared ? $dx + 0.29 : $dx - 0.28}]
    set ::geo($name) [dict create w $w l $l nf $nf m $m dx $dx dy $dy fw $fw gtp $gtp \
        y0 [expr {-(($m - 1) * $dy + $gtp + 0.035) / 2.0}]]
}
proc g {name key} { dict get $::geo($name) $key }
proc finger {name f} { expr {($f - ([g $name nf] - 1) / 2.0) * [g $name dx]} }
proc column {name k} { expr {($k - [g $name nf] / 2.0) * [g $name dx]} }
proc side {name f s} { expr {[finger $name $f] + $s * ([g $name l] / 2.0 + 0.145)} }
proc row {name r} { expr {[g $name y0] + $r * [g $name dy]} }
proc gatey {name r} { expr {[row $name $r] + [g $name w] / 2.0 + [g $name gtp]} }
proc padhalf {name} { expr {max([g $name l] - 0.04, 0.29) / 2.0} }

# strip of a source or drain column joined to the gate pad row above it
proc rise {x yrow w ypad} {
    rect metal1 [expr {$x - 0.115}] [expr {$yrow + $w / 2.0 - 0.1}] [expr {$x + 0.115}] [expr {$ypad + 0.115}]
}

# gate pads from x0 to x1 joined on metal1
proc strap {x0 x1 y} { rect metal1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}] }

# channel between the PMOS and NMOS halves: one metal2 track a net, metal3 drops to it
set tracks {VDD PB TAIL PC D1 FL FR NC X OUT PD_N PD IB VSS}
set ytrack0 25.7
proc track {net} { expr {$::ytrack0 - 0.8 * [lsearch $::tracks $net]} }
proc drop {net x y {kinds {via1 via2}}} {
    via $kinds $x $y
    set yt [track $net]
    wire metal3 $x $y $x $yt
    via via2 $x $yt
    lappend ::ends($net) $x
}

# single device at x y: escapes of the drain (left) and source (right) to via positions beside it
proc single {name x y} {
    set yc [expr {$y + [row $name 0]}]
    set c [side $name 0 1]
    set e [expr {$c + 0.6}]
    wire metal1 [expr {$x - $e}] $yc [expr {$x - $c}] $yc 0.23
    wire metal1 [expr {$x + $c}] $yc [expr {$x + $e}] $yc 0.23
    return [list [expr {$x - $e}] [expr {$x + $e}] $yc [expr {$y + [gatey $name 0]}]]
}
proc ringx {name} { expr {(([g $name nf] - 1) * [g $name dx] + [g $name fw] + 0.85) / 2.0} }
proc ringy {name} { expr {([g $name m] * [g $name dy] + 0.48) / 2.0} }

# metal1 point to a metal3 drop at slot x, over metal2
proc hop {net x y slot} {
    via via1 $x $y
    wire metal2 $x $y $slot $y 0.38
    drop $net $slot $y via2
}

# source or drain contact tied to the guard ring on local interconnect
proc ringtie {name x y s} {
    set c [expr {$x + [side $name 0 $s]}]
    set r [expr {$x + $s * [ringx $name]}]
    rect locali [expr {min($c, $r)}] [expr {$y + [row $name 0] - 0.085}] [expr {max($c, $r)}] [expr {$y + [row $name 0] + 0.085}]
}

mos op_pair    sky130_fd_pr__pfet_01v8_lvt 10 2 6 2
mos op_mirror  sky130_fd_pr__pfet_01v8 10 2 6 1
mos op_casc    sky130_fd_pr__pfet_01v8 10 1 2 1 {doverlap 0}
mos op_pbank   sky130_fd_pr__pfet_01v8 1 2 24 4
mos op_tail    sky130_fd_pr__pfet_01v8 1 2 4 1
mos op_pdiode  sky130_fd_pr__pfet_01v8 1.2 8 1 1
mos op_pone    sky130_fd_pr__pfet_01v8 1 2 1 1
mos op_pinv    sky130_fd_pr__pfet_01v8 1 0.15 1 1
mos op_ppark   sky130_fd_pr__pfet_01v8 0.5 0.15 1 1
mos op_nbank   sky130_fd_pr__nfet_01v8 2 8 6 2 {doverlap 0}
mos op_nout    sky130_fd_pr__nfet_01v8 10 0.5 1 1
mos op_ndiode  sky130_fd_pr__nfet_01v8 1 16 1 1
mos op_ncasc   sky130_fd_pr__nfet_01v8 4 1 2 1 {doverlap 0}
mos op_npark   sky130_fd_pr__nfet_01v8 0.5 0.15 1 1
unit op_miller sky130_fd_pr__cap_mim_m3_1 {w 14 l 14}

load acardet_opamp

# second-stage source array: 4 rows of 11 finger pairs sharing their drain, O = XMP9, M = the master
# XMPB, D = dummy pair; all gates on PB but the dummies'
set ya 30.66
place op_pbank 0 $ya
set pbrows {{O O O O O O O O O O D} {O O O O O M O O O O D} {O O O O O O O O O O D} {O O O O O O O O O O O}}
set half [padhalf op_pbank]
for {set r 0} {$r < 4} {incr r} {
    set yc [expr {$ya + [row op_pbank $r]}]
    set yg [expr {$ya + [gatey op_pbank $r]}]
    set kinds [lindex $pbrows $r]
    rise [column op_pbank 0] $yc 1 $yg
    strap [column op_pbank 0] [expr {[finger op_pbank 0] + $half}] $yg
    set last 22
    if {[lindex $kinds 10] eq "D"} {
        set last 20
        rise [column op_pbank 22] $yc 1 $yg
        strap [expr {[finger op_pbank 21] - $half}] [column op_pbank 24] $yg
    } else {
        strap [expr {[finger op_pbank 23] - $half}] [column op_pbank 24] $yg
    }
    rise [column op_pbank 24] $yc 1 $yg
    strap [expr {[finger op_pbank 1] - $half}] [expr {[finger op_pbank $last] + $half}] $yg
    for {set k 0} {$k <= 24} {incr k} {
        set x [column op_pbank $k]
        set p [expr {($k - 2) / 2}]
        if {$k % 2 || $k == 0 || $k == 24 || [lindex $kinds $p] eq "D"} {
            via via1 $x [expr {$yc - 0.25}]
        } elseif {[lindex $kinds $p] eq "O"} {
            via via1 $x [expr {$yc + 0.25}]
        } else {
            rise $x $yc 1 $yg
        }
    }
    set xo [column op_pbank [expr {[lindex $kinds 0] eq "O" ? 2 : 4}]]
    wire metal2 $xo [expr {$yc + 0.25}] 29.6 [expr {$yc + 0.25}]
    via via2 29.6 [expr {$yc + 0.25}]
    wire metal2 -30.6 [expr {$yc - 0.25}] [ringx op_pbank] [expr {$yc - 0.25}]
    via via2 -30.6 [expr {$yc - 0.25}]
    foreach s {-1 1} { via {mcon via1} [expr {$s * [ringx op_pbank]}] [expr {$yc - 0.25}] }
    via via1 [finger op_pbank 1] $yg
    wire metal2 -29.6 $yg [finger op_pbank 1] $yg
    via via2 -29.6 $yg
}
drop VDD -30.6 [expr {$ya + [row op_pbank 3] - 0.25}] {}
drop PB -29.6 [expr {$ya + [gatey op_pbank 3]}] {}
drop OUT 29.6 [expr {$ya + [row op_pbank 3] + 0.25}] {}

# input pair: rows D B B A A D over D A A B B D, A = XMP1 (INP, FR), B = XMP2 (INN, FL); n-well on TAIL
set yp [expr {$ya + [ringy op_pbank] + 0.27 + 1.3 + [ringy op_pair] + 0.27}]
set ytop [expr {$yp + [ringy op_pair] + 0.27}]
place op_pair 0 $yp
set pins {INN -10 INP 10}
foreach r {0 1} groups {{INP FR INN FL} {INN FL INP FR}} {
    set yc [expr {$yp + [row op_pair $r]}]
    set yg [expr {$yp + [gatey op_pair $r]}]
    rise [column op_pair 0] $yc 10 $yg
    strap [column op_pair 0] [expr {[finger op_pair 0] + [padhalf op_pair]}] $yg
    rise [column op_pair 6] $yc 10 $yg
    strap [expr {[finger op_pair 5] - [padhalf op_pair]}] [column op_pair 6] $yg
    foreach {gate drain} $groups f {1 3} dy {4.0 3.2} {
        set xs [finger op_pair [expr {$f == 1 ? 2 : 3}]]
        strap [expr {[finger op_pair $f] - [padhalf op_pair]}] [expr {[finger op_pair [expr {$f + 1}]] + [padhalf op_pair]}] $yg
        wire metal1 $xs $yg $xs [expr {$yc + $dy}]
        via via1 $xs [expr {$yc + $dy}]
        wire metal2 $xs [expr {$yc + $dy}] [dict get $pins $gate] [expr {$yc + $dy}]
        set xd [column op_pair [expr {$f + 1}]]
        set yd [expr {$drain eq "FL" ? $yc + 1.0 : $yc}]
        via via1 $xd $yd
        wire metal2 $xd $yd [expr {$drain eq "FL" ? -3.4 : 3.4}] $yd
        drop $drain [expr {$drain eq "FL" ? -3.4 : 3.4}] $yd via2
    }
    foreach k {0 1 3 5 6} { via via1 [column op_pair $k] [expr {$yc - 2.0}] }
    wire metal2 [column op_pair 0] [expr {$yc - 2.0}] [column op_pair 6] [expr {$yc - 2.0}]
    drop TAIL 0 [expr {$yc - 2.0}] via2
}
via {mcon via1 via2} 0 [expr {$yp - [ringy op_pair]}]

# first-stage mirror: XMP5 and XMP6 side by side between dummies, the cascodes XMP7 and XMP8 below them
set xm -18.6
set ym [expr {$ytop - [ringy op_mirror] - 0.27}]
place op_mirror $xm $ym
set yc [expr {$ym + [row op_mirror 0]}]
set yg [expr {$ym + [gatey op_mirror 0]}]
rise [expr {$xm + [column op_mirror 0]}] $yc 10 $yg
strap [expr {$xm + [column op_mirror 0]}] [expr {$xm + [finger op_mirror 0] + [padhalf op_mirror]}] $yg
rise [expr {$xm + [column op_mirror 6]}] $yc 10 $yg
strap [expr {$xm + [finger op_mirror 5] - [padhalf op_mirror]}] [expr {$xm + [column op_mirror 6]}] $yg
strap [expr {$xm + [finger op_mirror 1] - [padhalf op_mirror]}] [expr {$xm + [finger op_mirror 4] + [padhalf op_mirror]}] $yg
foreach k {0 1 3 5 6} { via via1 [expr {$xm + [column op_mirror $k]}] [expr {$yc - 2.0}] }
wire metal2 [expr {$xm - [ringx op_mirror]}] [expr {$yc - 2.0}] [expr {$xm + [ringx op_mirror]}] [expr {$yc - 2.0}]
foreach s {-1 1} { via {mcon via1} [expr {$xm + $s * [ringx op_mirror]}] [expr {$yc - 2.0}] }
drop VDD [expr {$xm + 5.5}] [expr {$yc - 2.0}] via2
drop D1 [expr {$xm - 0.9}] $yg

set yk [expr {$ym - [ringy op_mirror] - [ringy op_casc] - 0.54}]
place op_casc $xm $yk
set yck [expr {$yk + [row op_casc 0]}]
set ygk [expr {$yk + [gatey op_casc 0]}]
strap [expr {$xm + [finger op_casc 0] - [padhalf op_casc]}] [expr {$xm + [finger op_casc 1] + [padhalf op_casc]}] $ygk
drop PC $xm $ygk
foreach s {-1 1} net {S5 S6} inner {D1 X} {
    set xc [expr {$xm + $s * ([finger op_casc 1] + 0.645)}]
    set xt [expr {$xm + $s * 2.29}]
    via via1 $xc [expr {$yck + 2.0}]
    wire metal2 $xc [expr {$yck + 2.0}] $xt [expr {$yck + 2.0}]
    via via2 $xt [expr {$yck + 2.0}]
    wire metal3 $xt [expr {$yck + 2.0}] $xt [expr {$yc - 3.0}]
    via {via1 via2} $xt [expr {$yc - 3.0}]
    set xi [expr {$xm + $s * ([finger op_casc 1] - 0.645)}]
    via via1 $xi [expr {$yck - 1.2}]
    wire metal2 $xi [expr {$yck - 1.2}] [expr {$xm + $s * 0.9}] [expr {$yck - 1.2}]
    drop $inner [expr {$xm + $s * 0.9}] [expr {$yck - 1.2}] via2
}
rect locali [expr {$xm + [ringx op_casc] - 0.085}] [expr {$yk + [ringy op_casc]}] [expr {$xm + [ringx op_casc] + 0.085}] [expr {$ym - [ringy op_mirror]}]
rect nwell [expr {$xm - [ringx op_mirror] - 0.27}] [expr {$ya + [ringy op_pbank]}] [expr {$xm + [ringx op_mirror] + 0.27}] $ytop

# bias and park devices on the right, one a band, each terminal hopped over metal2 to its net's slot
array set slot {PC 11.3 NC 12.5 PB 13.7 PD 14.9 D1 16.1 TAIL 17.3 PD_N 18.5 VSS 27.0 VDD 28.1}
proc to {net x y} { hop $net $x $y $::slot($net) }

set y [expr {$ytop - [ringy op_pdiode] - 0.27}]
place op_pdiode 22.6 $y
lassign [single op_pdiode 22.6 $y] xd xs yc yg
rise [expr {22.6 + [side op_pdiode 0 -1]}] $yc 1.2 $yg
strap [expr {22.6 + [side op_pdiode 0 -1] - 0.115}] 22.6 $yg
ringtie op_pdiode 22.6 $y 1
to PC $xd $yc
to VDD $xs $yc

set y [expr {$y - [ringy op_pdiode] - [ringy op_tail] - 0.84}]
place op_tail 22.5 $y
set yc [expr {$y + [row op_tail 0]}]
set yg [expr {$y + [gatey op_tail 0]}]
strap [expr {22.5 + [finger op_tail 0] - [padhalf op_tail]}] [expr {22.5 + [finger op_tail 3] + [padhalf op_tail]}] $yg
foreach k {0 2 4} { via via1 [expr {22.5 + [column op_tail $k]}] [expr {$yc - 0.25}] }
foreach k {1 3} { via via1 [expr {22.5 + [column op_tail $k]}] [expr {$yc + 0.25}] }
wire metal2 [expr {22.5 + [column op_tail 3]}] [expr {$yc + 0.25}] $slot(TAIL) [expr {$yc + 0.25}]
drop TAIL $slot(TAIL) [expr {$yc + 0.25}] via2
wire metal2 [expr {22.5 + [column op_tail 0]}] [expr {$yc - 0.25}] $slot(VDD) [expr {$yc - 0.25}] 0.38
drop VDD $slot(VDD) [expr {$yc - 0.25}] via2
via {mcon via1} [expr {22.5 + [ringx op_tail]}] [expr {$yc - 0.25}]
to PB [expr {22.5 + [finger op_tail 0]}] $yg

set y [expr {$y - [ringy op_tail] - [ringy op_pone] - 0.84}]
place op_pone 23.0 $y
lassign [single op_pone 23.0 $y] xd xs yc yg
ringtie op_pone 23.0 $y 1
to NC $xd $yc
to PB 23.0 $yg
to VDD $xs $yc

set y [expr {$y - [ringy op_pone] - [ringy op_pinv] - 0.84}]
place op_pinv 23.0 $y
lassign [single op_pinv 23.0 $y] xd xs yc yg
ringtie op_pinv 23.0 $y 1
to PD $xd $yc
to PD_N 23.0 $yg
to VDD $xs $yc

# PB park device XMQ2: its source reaches its net through the slot alone, with no tie to its ring
set y [expr {$y - [ringy op_pinv] - [ringy op_ppark] - 0.84}]
place op_ppark 23.0 $y
lassign [single op_ppark 23.0 $y] xd xs yc yg
to PB $xd $yc
to PD_N 23.0 $yg
to VDD $xs $yc

foreach net {PC D1} {
    set y [expr {$y - 2 * [ringy op_ppark] - 0.84}]
    place op_ppark 23.0 $y
    lassign [single op_ppark 23.0 $y] xd xs yc yg
    ringtie op_ppark 23.0 $y 1
    to $net $xd $yc
    to PD_N 23.0 $yg
    to VDD $xs $yc
}
rect nwell 17.0 [expr {$ya + [ringy op_pbank]}] 28.4 $ytop

# folding sinks XMN3 (A) and XMN4 (B) interdigitated over the bias units: I = XMNB, P = XMN1, C = XMN2
set yb 11.9
place op_nbank 0 $yb
set half [padhalf op_nbank]
set ring [ringx op_nbank]
foreach r {0 1} drains {{IB PB PC PB IB VSS} {FL FR FL FR FL FR}} {
    set yc [expr {$yb + [row op_nbank $r]}]
    set yg [expr {$yb + [gatey op_nbank $r]}]
    set last [expr {$r ? 5 : 4}]
    strap [expr {[side op_nbank 0 -1] - 0.115}] [expr {[finger op_nbank $last] + $half}] $yg
    for {set f 0} {$f < 6} {incr f} {
        set xd [side op_nbank $f -1]
        set net [lindex $drains $f]
        via via1 [side op_nbank $f 1] [expr {$yc - 0.6}]
        switch $net {
            IB      { rise $xd $yc 2 $yg }
            VSS     { via via1 $xd [expr {$yc - 0.6}] }
            FL - PB { via via1 $xd $yc }
            default { via via1 $xd [expr {$yc + 0.6}] }
        }
    }
    if {!$r} {
        rise [side op_nbank 5 1] $yc 2 $yg
        strap [expr {[finger op_nbank 5] - $half}] [expr {[side op_nbank 5 1] + 0.115}] $yg
    }
    wire metal2 -$ring [expr {$yc - 0.6}] $ring [expr {$yc - 0.6}]
    foreach s {-1 1} { via {mcon via1} [expr {$s * $ring}] [expr {$yc - 0.6}] }
    via {via1 via2} -5.0 $yg
}
set yc0 [expr {$yb + [row op_nbank 0]}]
set yc1 [expr {$yb + [row op_nbank 1]}]
wire metal2 [side op_nbank 0 -1] $yc1 [side op_nbank 4 -1] $yc1
wire metal2 [side op_nbank 1 -1] [expr {$yc1 + 0.6}] [side op_nbank 5 -1] [expr {$yc1 + 0.6}]
wire metal2 [side op_nbank 1 -1] $yc0 21.0 $yc0
wire metal2 [side op_nbank 2 -1] [expr {$yc0 + 0.6}] 22.5 [expr {$yc0 + 0.6}]
drop FL -8.0 $yc1 via2
drop FR -6.5 [expr {$yc1 + 0.6}] via2
drop PB 21.0 $yc0 via2
drop PC 22.5 [expr {$yc0 + 0.6}] via2
drop IB -5.0 [expr {$yb + [gatey op_nbank 0]}] {}
via via2 6.5 [expr {$yc1 - 0.6}]
drop VSS 6.5 [expr {$yc0 - 0.6}] via2

# NMOS cascode-bias diode XMNC, and the park devices and power-down inverter below it
set y 5.0
place op_ndiode -19.0 $y
lassign [single op_ndiode -19.0 $y] xd xs yc yg
rise [expr {-19.0 + [side op_ndiode 0 -1]}] $yc 1 $yg
strap [expr {-19.0 + [side op_ndiode 0 -1] - 0.115}] -19.0 $yg
ringtie op_ndiode -19.0 $y 1
drop NC $xd $yc
drop VSS $xs $yc

foreach x {-24.0 -20.0 -16.0 -12.0} drain {IB NC PD X} gate {PD PD PD_N PD} {
    place op_npark $x 1.0
    lassign [single op_npark $x 1.0] xd xs yc yg
    ringtie op_npark $x 1.0 1
    drop $drain $xd $yc
    wire metal1 $x $yg $x [expr {$yg + 0.25}] 0.23
    drop $gate $x [expr {$yg + 0.25}]
    drop VSS $xs $yc
}

# NMOS cascodes XMN5 and XMN6 side by side
set xn 2.0
set y 3.0
place op_ncasc $xn $y
set yc [expr {$y + [row op_ncasc 0]}]
set yg [expr {$y + [gatey op_ncasc 0]}]
strap [expr {$xn + [finger op_ncasc 0] - [padhalf op_ncasc]}] [expr {$xn + [finger op_ncasc 1] + [padhalf op_ncasc]}] $yg
wire metal1 $xn $yg $xn [expr {$yg + 0.25}] 0.23
drop NC $xn [expr {$yg + 0.25}]
foreach s {-1 1} outer {FL FR} inner {D1 X} {
    set xo [expr {$xn + $s * ([finger op_ncasc 1] + 0.645)}]
    set xe [expr {$xo + $s * 0.8}]
    wire metal1 $xo $yc $xe $yc 0.23
    drop $outer $xe $yc
    set xi [expr {$xn + $s * ([finger op_ncasc 1] - 0.645)}]
    via via1 $xi [expr {$yc - 1.2}]
    wire metal2 $xi [expr {$yc - 1.2}] [expr {$xn + $s * [finger op_ncasc 1]}] [expr {$yc - 1.2}]
    drop $inner [expr {$xn + $s * [finger op_ncasc 1]}] [expr {$yc - 1.2}] via2
}

# second stage XMN9 with the Miller MIM beside it, bottom plate on OUT
set xo 10.5
place op_nout $xo 0
lassign [single op_nout $xo 0] xd xs yc yg
ringtie op_nout $xo 0 -1
drop VSS $xd $yc
drop X $xo $yg
set xc 20.0
place op_miller $xc 0
foreach y {-3.0 0.0 3.0} {
    via via1 [expr {$xo + [side op_nout 0 1]}] $y
    wire metal2 [expr {$xo + [side op_nout 0 1]}] $y 11.7 $y
    via via2 11.7 $y
}
rect metal3 11.45 -3.25 12.3 3.25
drop OUT 13.0 6.9 {}
wire metal4 15.8 6.0 15.8 8.6 0.4
drop X 15.8 8.6 via3

# channel tracks, with the pins at their ends
set pinx {VDD -31.2 VSS -31.2 IB -31.2 PD_N -31.2 OUT 31.0}
foreach {net x} $pinx { lappend ends($net) $x }
foreach net $tracks {
    set xs [lsort -real $ends($net)]
    wire metal2 [lindex $xs 0] [track $net] [lindex $xs end] [track $net]
}
foreach {net x} $pinx { pin $net metal2 $x [track $net] }
foreach net $tracks {
    if {![dict exists $pinx $net]} {
        box values [lindex $ends($net) 0]um [track $net]um [lindex $ends($net) 0]um [track $net]um
        label $net c metal2
    }
}

# inputs on the top edge, each a metal2 wire down to its gate lines
foreach {net x} $pins {
    set y [expr {$yp + [row op_pair 0] + ($net eq "INN" ? 3.2 : 4.0)}]
    wire metal2 $x $y $x $ytop 0.5
    box values ${x}um ${ytop}um ${x}um ${ytop}um
    pin $net metal2 $x [expr {$ytop - 0.1}]
}

select top cell
puts "acardet_opamp bbox [box values]"
save acardet_opamp
gds write acardet_opamp.gds
quit -noprompt
