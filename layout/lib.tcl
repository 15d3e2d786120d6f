# UNITS AND SHAPES
# Coordinates are in um on Magic's 5 nm grid.

proc u {value} { expr {round($value * 200.0)} }
proc on_grid {value} { expr {round($value * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half {long 0}} {
    rect $layer [expr {$x - $half - $long}] [expr {$y - $half}] [expr {$x + $half + $long}] [expr {$y + $half}]
}

# Cut sizes are Magic's, which include the enclosure by the metal below.
# Pads on m3 and m4 are 0.5 um squares, so that they meet the minimum area.
proc via1 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    square via1 $x $y 0.13
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square m2 $x $y 0.13 0.03
}

proc via2 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    square via2 $x $y 0.14
    square m2 $x $y 0.14 0.045
    square m3 $x $y 0.25
}

proc via3 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    square via3 $x $y 0.16
    square m3 $x $y 0.25
    square m4 $x $y 0.25
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# Port on the left end of a net's leftmost track, or on its riser at x
proc port_on {net {x {}}} {
    if {$x eq ""} {
        lassign [lindex [lsort -real -index 1 $::tracks($net)] 0] y x1
        pin $net m2 $x1 [expr {$y - 0.15}] [expr {$x1 + 0.6}] [expr {$y + 0.15}]
        return
    }
    set ys {}
    foreach t $::tracks($net) {
        lassign $t y x1 x2
        if {$x1 <= $x && $x <= $x2} { lappend ys $y }
    }
    set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    pin $net m3 [expr {$x - 0.165}] [expr {$y - 0.3}] [expr {$x + 0.165}] [expr {$y + 0.3}]
}

# DEVICES
# Every device is a kit gencell. Its terminals are kept in ::term in the
# parent's coordinates: MOS drain and source columns {x ybottom ytop}, the
# gate bar {x1 x2 y}, resistor end pads {x1 y1 x2 y2} and MIM plates.

proc gencell {device args} {
    magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args
}

proc place {cell inst x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [u $x] [u $y]
    identify $inst
}

# Short fingers are spread to a 0.55 um pitch, because the kit would
# otherwise put every other gate contact at the bottom, out of reach.
proc stretch {l nf} {
    if {$nf > 1 && $l < 0.26} { return {min_effl 0.26 min_allc 0} }
    return {}
}

proc pitch {l nf} {
    if {$nf > 1 && $l < 0.26} { return 0.55 }
    expr {$l + 0.29}
}

proc mos_width {w l nf} { expr {$nf * [pitch $l $nf] + 0.29} }

# Drain and source columns alternate from the left, drain first
proc columns {x l nf} {
    set pitch [pitch $l $nf]
    set xs {}
    for {set j 0} {$j <= $nf} {incr j} { lappend xs [expr {$x + ($j - $nf / 2.0) * $pitch}] }
    return $xs
}

proc gate_top {type} { expr {[string match p* $type] ? 0.32 : 0.275} }

# Gate contacts on top only, joined by an m1 bar
proc mos {inst type w l nf x y} {
    set cell [gencell $type w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 {*}[stretch $l $nf]]
    place $cell $inst $x $y

    set gtp [gate_top $type]
    set yc [expr {$y - ($gtp + 0.035) / 2.0}]
    set ::term($inst,d) {}
    set ::term($inst,s) {}
    set j 0
    foreach xc [columns $x $l $nf] {
        lappend ::term($inst,[expr {$j % 2 ? "s" : "d"}]) \
            [list $xc [expr {$yc - $w / 2.0}] [expr {$yc + $w / 2.0}]]
        incr j
    }
    set xg [expr {($nf - 1) / 2.0 * [pitch $l $nf] + max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set yg [expr {$yc + $w / 2.0 + $gtp}]
    rect m1 [expr {$x - $xg}] [expr {$yg - 0.115}] [expr {$x + $xg}] [expr {$yg + 0.115}]
    set ::term($inst,g) [list [expr {$x - $xg}] [expr {$x + $xg}] $yg]
}

# res_high_po at one of the kit's widths, upright or turned (orient 90)
proc res {inst w l x y {orient 0}} {
    set cell [gencell res_high_po_[string map {. p} [format %.2f $w]] w $w l $l guard 0]
    place $cell $inst $x $y $orient
    set half [expr {max($w - 0.16, 0.17) / 2.0 + 0.03}]
    set near [expr {$l / 2.0 - 0.08 + 0.025}]
    set far [expr {$l / 2.0 - 0.08 + 2.13}]
    foreach end {1 2} sign {-1 1} {
        set pad [list [expr {-$half}] [expr {$sign * $near}] $half [expr {$sign * $far}]]
        if {$orient == 90} { lassign $pad b a d c } else { lassign $pad a b c d }
        set ::term($inst,$end) [list [expr {$x + min($a, $c)}] [expr {$y + min($b, $d)}] \
            [expr {$x + max($a, $c)}] [expr {$y + max($b, $d)}]]
    }
}

# A long resistor is drawn as n upright segments in series, stepping along
# x and joined by m1 at alternate ends, which LVS merges into one. The first
# end is at the bottom, and the second is at the top when n is odd.
proc res_chain {inst w l n x y pitch} {
    for {set k 0} {$k < $n} {incr k} {
        res $inst.$k $w [expr {double($l) / $n}] [expr {$x + $k * $pitch}] $y
        if {$k == 0} continue
        set end [expr {$k % 2 ? 2 : 1}]
        lassign $::term($inst.[expr {$k - 1}],$end) a1 b1 a2 b2
        lassign $::term($inst.$k,$end) c1 d1 c2 d2
        rect m1 [expr {min($a1, $c1)}] [expr {min($b1, $d1)}] [expr {max($a2, $c2)}] [expr {max($b2, $d2)}]
    }
    set ::term($inst,1) $::term($inst.0,1)
    set ::term($inst,2) $::term($inst.[expr {$n - 1}],[expr {$n % 2 ? 2 : 1}])
}

# Square MIM; x y is the centre of the top plate, which plate reaches on
# m4. The bottom plate is reached on the kit's m4 strip at its right.
proc mim {inst w x y} {
    place [gencell cap_mim_m3_1 w $w l $w] $inst [expr {$x + 0.73}] $y
    set h [expr {$w / 2.0 - 0.2}]
    set ::term($inst,top) [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
    set ::term($inst,bottom) [list [expr {$x + $w / 2.0 + 1.4}] $y]
}

# TRACKS
# Nets run on short horizontal m2 tracks, kept in ::tracks as {y x1 x2}, and
# tracks of one net are joined by m3 risers. Via2 and m3 must keep 2 um from
# a MIM, so its plates are met by m4 from via stacks outside it.

proc track {net y x1 x2} {
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    lappend ::tracks($net) [list $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
}

# m3 riser at x through every track of the net that reaches x
proc riser {net x {low -1e9} {high 1e9}} {
    set ys {}
    foreach t $::tracks($net) {
        lassign $t y x1 x2
        if {$x1 <= $x && $x <= $x2 && $low <= $y && $y <= $high} { lappend ys $y }
    }
    set ys [lsort -real $ys]
    if {[llength $ys] < 2} { error "riser $net at $x meets [llength $ys] track" }
    rect m3 [expr {$x - 0.165}] [lindex $ys 0] [expr {$x + 0.165}] [lindex $ys end]
    foreach y $ys { via2 $x $y }
}

# m1 pad (a resistor end) up to a short track of its net towards x
proc pad {net rectangle x} {
    lassign $rectangle x1 y1 x2 y2
    set xp [on_grid [expr {($x1 + $x2) / 2.0}]]
    set yp [on_grid [expr {($y1 + $y2) / 2.0}]]
    via1 $xp $yp
    track $net $yp [expr {min($x, $xp - 0.2)}] [expr {max($x, $xp + 0.2)}]
}

# Via stack from m4 down to a stub of track, which a riser at x can take
proc stack {net x y} {
    via3 $x $y
    via2 $x $y
    track $net $y [expr {$x - 0.3}] [expr {$x + 0.3}]
}

# m4 from a MIM's top plate to a stack at x y
proc plate {inst net x y} {
    lassign $::term($inst,top) x1 y1 x2 y2
    set xc [expr {min(max($x, $x1 + 0.5), $x2 - 0.5)}]
    set yc [expr {min(max($y, $y1 + 0.5), $y2 - 0.5)}]
    rect m4 [expr {min($x, $xc) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $xc) + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$xc - 0.25}] [expr {min($y, $yc) - 0.25}] [expr {$xc + 0.25}] [expr {max($y, $yc) + 0.25}]
    stack $net $x $y
}

# m4 from a MIM's bottom-plate strip to a stack at x, level with the strip
proc strip {inst net x} {
    lassign $::term($inst,bottom) xb yb
    rect m4 $xb [expr {$yb - 0.25}] [expr {$x + 0.25}] [expr {$yb + 0.25}]
    stack $net $x $yb
}

# GUARD RINGS
# The kit draws the ring on the centrelines of the box; it is covered in
# mcon and m1, and a supply track is tied to it where it crosses a side.

proc ring {name kind x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    if {$kind eq "n"} { sky130::nwell_draw } else { sky130::subconn_guard_draw }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect mcon [expr {$a1 + 0.3}] [expr {$b1 - 0.085}] [expr {$a2 - 0.3}] [expr {$b2 + 0.085}]
        rect m1 [expr {$a1 - 0.115}] [expr {$b1 - 0.115}] [expr {$a2 + 0.115}] [expr {$b2 + 0.115}]
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect mcon [expr {$a1 - 0.085}] [expr {$b1 + 0.3}] [expr {$a2 + 0.085}] [expr {$b2 - 0.3}]
        rect m1 [expr {$a1 - 0.115}] [expr {$b1 - 0.115}] [expr {$a2 + 0.115}] [expr {$b2 + 0.115}]
    }
    set ::box($name) [list $x1 $y1 $x2 $y2]
}

proc tie {name net} {
    lassign $::box($name) x1 y1 x2 y2
    foreach t $::tracks($net) {
        lassign $t y a b
        if {$y < $y1 || $y > $y2} continue
        if {$a < $x1 && $x1 < $b} { via1 $x1 $y }
        if {$a < $x2 && $x2 < $b} { via1 $x2 $y }
    }
}

# One ring around several rows, tied to its supply
proc enclose {name kind supply rows} {
    set boxes [lmap row $rows { set ::box($row) }]
    ring $name $kind \
        [tcl::mathfunc::min {*}[lmap b $boxes { lindex $b 0 }]] \
        [tcl::mathfunc::min {*}[lmap b $boxes { lindex $b 1 }]] \
        [tcl::mathfunc::max {*}[lmap b $boxes { lindex $b 2 }]] \
        [tcl::mathfunc::max {*}[lmap b $boxes { lindex $b 3 }]]
    tie $name $supply
}

# ROWS
# A row places devices left to right from x: MOS {inst type w l nf drain
# gate source}, a turned resistor {inst res w l end1 end2}, {gap width} or
# {at x}, which moves on to x.
# Drains, sources and resistor ends reach m2 tracks below the devices, and
# gates reach tracks above them. A track spans only its own terminals and
# the x of its net's risers in ::reach(net) or ::reach(row,net), and nets
# whose spans do not meet share a level. y is the bottom of the row's box, and the top is returned.

proc widen {spans net x} {
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] x1 x2
        dict set spans $net [list [expr {min($x1, $x - 0.3)}] [expr {max($x2, $x + 0.3)}]]
    } else {
        dict set spans $net [list [expr {$x - 0.3}] [expr {$x + 0.3}]]
    }
    return $spans
}

# Left-edge packing: level of each net, and the number of levels
proc levels {spans} {
    set order [lsort -real -index 1 [lmap {net span} $spans { list $net {*}$span }]]
    set ends {}
    set level {}
    foreach item $order {
        lassign $item net x1 x2
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] > $x1 - 0.5} { incr k }
        if {$k == [llength $ends]} { lappend ends $x2 } else { lset ends $k $x2 }
        dict set level $net $k
    }
    list $level [llength $ends]
}

proc res_ends {xc l} {
    set half [expr {$l / 2.0 + 0.9975}]
    list [expr {$xc - $half}] [expr {$xc + $half}]
}

proc row {name x y devices {gap 0.6}} {
    set left [expr {$x - 0.855}]
    set placed {}
    set below {}
    set above {}
    set depth 0.3
    foreach device $devices {
        lassign $device inst type w l nf drain gate source
        if {$inst eq "gap"} {
            set x [expr {$x + $type + $gap}]
            continue
        }
        if {$inst eq "at"} {
            if {$type < $x} { error "row $name is already at $x, beyond $type" }
            set x $type
            continue
        }
        if {$type eq "res"} {
            set width [expr {$l + 4.16}]
            set xc [expr {$x + $width / 2.0}]
            foreach net [lrange $device 4 5] end [res_ends $xc $l] {
                set below [widen $below $net $end]
            }
        } else {
            set width [mos_width $w $l $nf]
            set xc [expr {$x + $width / 2.0}]
            set j 0
            foreach column [columns $xc $l $nf] {
                set below [widen $below [expr {$j % 2 ? $source : $drain}] $column]
                incr j
            }
            set above [widen $above $gate $xc]
            set depth [expr {max($depth, ([gate_top $type] + 0.035) / 2.0 + $w / 2.0)}]
        }
        lappend placed $device $xc
        set x [expr {$x + $width + $gap}]
    }
    foreach side {below above} {
        foreach net [dict keys [set $side]] {
            foreach key [list $net $name,$net] {
                if {![info exists ::reach($key)]} continue
                foreach xr $::reach($key) { set $side [widen [set $side] $net $xr] }
            }
        }
    }
    lassign [levels $below] low nlow
    lassign [levels $above] high nhigh

    set yd [expr {$y + 0.7 + 0.5 * $nlow + $depth}]
    set top [expr {$yd + 0.3}]
    foreach {device xc} $placed {
        lassign $device inst type w l nf
        if {$type eq "res"} {
            res $inst $w $l $xc $yd 90
        } else {
            mos $inst $type $w $l $nf $xc $yd
            set top [expr {max($top, [lindex $::term($inst,g) 2])}]
        }
    }
    dict for {net span} $below {
        set yt [expr {$y + 0.6 + 0.5 * ($nlow - 1 - [dict get $low $net])}]
        dict set place $net $yt
        track $net $yt {*}$span
    }
    dict for {net span} $above {
        set yt [expr {$top + 0.6 + 0.5 * [dict get $high $net]}]
        dict set place $net,g $yt
        track $net $yt {*}$span
    }
    foreach {device xc} $placed {
        lassign $device inst type w l nf drain gate source
        if {$type eq "res"} {
            foreach end {1 2} net [lrange $device 4 5] {
                lassign $::term($inst,$end) x1 y1 x2 y2
                set ::term($inst,$end) [list [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]]
                hook $inst $end [dict get $place $net]
            }
            continue
        }
        hook $inst d [dict get $place $drain]
        hook $inst s [dict get $place $source]
        hook $inst g [dict get $place $gate,g]
    }
    set top [expr {$top + 0.7 + 0.5 * $nhigh}]
    set ::box($name) [list $left $y [expr {$x - $gap + 0.855}] $top]
    return $top
}

proc hook {inst terminal y} {
    if {$terminal eq "g"} {
        lassign $::term($inst,g) x1 x2 yg
        set x [expr {($x1 + $x2) / 2.0}]
        rect m1 [expr {$x - 0.115}] $yg [expr {$x + 0.115}] $y
        via1 $x $y
        return
    }
    foreach column $::term($inst,$terminal) {
        lassign $column x y1 y2
        rect m1 [expr {$x - 0.115}] [expr {min($y, $y1)}] [expr {$x + 0.115}] [expr {max($y, $y2)}]
        via1 $x $y
    }
}

# Device list from a pattern of letters, for interdigitated and common-
# centroid rows: "DABBAD" with A, B and D each {name type w l nf d g s}.
# Units are numbered on from earlier rows, so names stay unique.
proc interleave {pattern kinds} {
    set devices {}
    foreach letter [split $pattern {}] {
        set device [dict get $kinds $letter]
        set name [lindex $device 0]
        set count [expr {[info exists ::unit($name)] ? $::unit($name) + 1 : 1}]
        set ::unit($name) $count
        lappend devices [lreplace $device 0 0 ${name}_$count]
    }
    return $devices
}
