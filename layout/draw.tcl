# drawing helpers of every block, in um

proc place {cell x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc wire {layer x0 y0 x1 y1 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
        [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via with its landing pads, count cuts a side, stacked for a list of kinds
array set cut {mcon {locali 0.17 0.33 metal1 0.29 0.36} via1 {metal1 0.26 0.32 metal2 0.32 0.32}
               via2 {metal2 0.28 0.38 metal3 0.5 0.4} via3 {metal3 0.32 0.5 metal4 0.38 0.4}}
proc via {kinds x y {count 1}} {
    foreach kind $kinds {
        lassign $::cut($kind) below size padbelow above padabove pitch
        set grow [expr {($count - 1) * $pitch}]
        square $below $x $y [expr {$padbelow + $grow}]
        square $above $x $y [expr {$padabove + $grow}]
        square $kind $x $y [expr {$size + $grow}]
    }
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# device cell from a generator, with any drawing of its own
proc unit {name device params {extra {}}} {
    load $name
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    eval $extra
    save $name
}
