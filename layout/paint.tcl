# ------------------------------------------------------------------------------
# paint.tcl  painting and device placement procs for the Magic scripts
# ------------------------------------------------------------------------------
# Coordinates are in um; x grows to the right, y upwards.

# ---- painting ----------------------------------------------------------------

proc u {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
        [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

# a straight wire of width w between two points on one axis
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    }
}

# contacts with their metal pads; a stack goes from the first to the last
proc via {kind x y} {
    switch $kind {
        mcon { rect li  [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
               rect m1  [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
               rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}] }
        via1 { rect m1  [expr {$x-0.22}] [expr {$y-0.22}] [expr {$x+0.22}] [expr {$y+0.22}]
               rect m2  [expr {$x-0.22}] [expr {$y-0.22}] [expr {$x+0.22}] [expr {$y+0.22}]
               rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
        via2 { rect m2  [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
               rect m3  [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
               rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }
        via3 { rect m3  [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
               rect m4  [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
               rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }
    }
}
proc stack {from to x y} {
    set kinds {mcon via1 via2 via3}
    foreach k [lrange $kinds [lsearch $kinds $from] [lsearch $kinds $to]] { via $k $x $y }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}

# ---- devices -------------------------------------------------------------------

# Places a generated device with its origin at (x, y); flip mirrors it left to
# right. The generator centres every device on its origin.
proc place {name device x y flip args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$flip} { sideways }
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2}]
    move to [expr {[lindex $b 0] + [u $x] - $cx}] [expr {[lindex $b 1] + [u $y] - $cy}]
    select clear
}

# A g5v0d10v5 transistor with its guard ring, the gate contacted on top and the
# guard ring in metal on the bottom. The even source/drain stripes are tied to
# the guard ring (the body); the odd stripes are strapped in metal 2. Returns
# the x of the three exits that leave it upwards in metal 1 (tied, gate,
# other) and the y where they start.
proc mos {name type x y w l nf {flip 0}} {
    set s [expr {$flip ? -1 : 1}]
    place $name sky130_fd_pr__${type}_g5v0d10v5 $x $y $flip \
        w $w l $l nf $nf guard 1 botc 0 viagb 100
    set pitch [expr {$l + 0.29}]
    if {$type eq "nfet"} {
        set hw [expr {$nf * $pitch / 2.0 + 1.0}]
        set hh [expr {$w / 2.0 + 1.14}]
        set bot [expr {$y - $hh + 0.985}]
        set gpad [expr {$bot + $w + 0.16}]
        set bar [expr {$y - $hh + 0.33}]
    } else {
        set hw [expr {$nf * $pitch / 2.0 + 1.145}]
        set hh [expr {$w / 2.0 + 1.31}]
        set bot [expr {$y - $hh + 1.13}]
        set gpad [expr {$bot + $w + 0.205}]
        set bar [expr {$y - $hh + 0.475}]
    }
    set xl [expr {$x - $s * ($hw + 0.5)}]
    set xr [expr {$x + $s * ($hw + 0.5)}]
    set mid [expr {$bot + $w / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + $s * ($i - $nf / 2.0) * $pitch}]
        if {$i % 2 == 0} {
            wire m1 0.23 $sx $bar $sx $bot
        } else {
            via via1 $sx $mid
        }
    }
    # odd stripes strapped to the right-hand exit
    wire m2 0.44 [expr {$x + $s * ((1 - $nf / 2.0) * $pitch - 0.22)}] $mid $xr $mid
    via via1 $xr $mid
    # gate pads bridged; tied stripes led out along the guard bar
    rect m1 [expr {$x - $nf * $pitch / 2.0 + 0.145}] [expr {$gpad + 0.045}] \
            [expr {$x + $nf * $pitch / 2.0 - 0.145}] [expr {$gpad + 0.23}]
    wire m1 0.23 [expr {$xl - $s * 0.115}] $bar $x $bar
    return [list $xl $x $xr $bar [expr {$gpad + 0.23}] $mid $hw $hh]
}

# ---- devices of both voltage classes -----------------------------------------

# a via1 narrow enough to sit on a diffusion stripe between its neighbours
proc stripe_via {x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# Places a generated nfet_01v8, pfet_01v8, nfet_g5v0d10v5 or pfet_g5v0d10v5
# with its guard ring at (x, y); flip mirrors it left to right. Even stripes
# are sources, odd stripes drains. The drains are strapped in metal 2 to an
# exit beyond the ring on the far side. A tied source goes down to the guard
# bar (the body); a free source is strapped like the drains to an exit on the
# near side. A PMOS bar is led out to a body exit beyond the source's; an NMOS
# bar is left for the caller to drop to the substrate ring. Returns the exits
# {x y}, from which a lead may leave upwards in metal 1, and the bar's y and
# half width.
proc fet {name device x y w l nf flip {tied 1}} {
    set s [expr {$flip ? -1 : 1}]
    place $name sky130_fd_pr__$device $x $y $flip \
        w $w l $l nf $nf guard 1 botc 0 viagb 100
    set pitch [expr {$l + 0.29}]
    set hv [string match *g5v0d10v5 $device]
    set p [string match pfet* $device]
    set bot [expr {$y - $w / 2.0 - ($p ? 0.18 : 0.155)}]
    set mid [expr {$bot + $w / 2.0}]
    set gpad [expr {$bot + $w + ($p ? 0.205 : 0.16)}]
    set bar [expr {$bot - ($hv ? 0.655 : 0.475)}]
    set hw [expr {$nf * $pitch / 2.0 + ($hv ? 0.645 : 0.545)}]
    set xd [expr {$x + $s * ($hw + 0.5)}]
    set xs [expr {$x - $s * ($hw + 0.5)}]
    set xb [expr {$tied ? $xs : $x - $s * ($hw + 1.2)}]

    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + $s * ($i - $nf / 2.0) * $pitch}]
        if {$i % 2 || !$tied} {
            stripe_via $sx $mid
        } else {
            wire m1 0.23 $sx $bar $sx $bot
        }
    }
    set first [expr {$x + $s * (1 - $nf / 2.0) * $pitch}]
    wire m2 0.32 $first $mid $xd $mid
    via via1 $xd $mid
    if {!$tied} {
        wire m2 0.32 [expr {$x - $s * $nf / 2.0 * $pitch}] $mid $xs $mid
        via via1 $xs $mid
    }

    # gate pads bridged
    set hg [expr {max(0.145, $l / 2.0 - 0.02)}]
    rect m1 [expr {$x - ($nf / 2.0 - 0.5) * $pitch - $hg}] $gpad \
            [expr {$x + ($nf / 2.0 - 0.5) * $pitch + $hg}] [expr {$gpad + 0.23}]

    set exits [dict create drain [list $xd $mid] gate [list $x [expr {$gpad + 0.23}]] \
        bar $bar hw $hw]
    if {!$tied} { dict set exits source [list $xs $mid] }
    if {$p} {
        wire m1 0.23 [expr {$xb - $s * 0.15}] $bar $x $bar
        dict set exits body [list $xb $bar]
    }
    return $exits
}

# ---- substrate taps ------------------------------------------------------------

# A p+ substrate tap over the rectangle, contacted along its middle through
# licon, li and mcon to metal 1, which covers the whole rectangle.
proc ptap {x1 y1 x2 y2} {
    lassign [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
                  [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]] x1 y1 x2 y2
    rect psubdiff $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 >= $y2 - $y1} {
        rect psc [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        rect li [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
        rect mcon [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    } else {
        rect psc [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect li [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
        rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
    }
}

# A ring of taps w wide (its bottom side wb) whose outer edge is the given
# rectangle. The sides stop at the top and bottom, so contacts never cross.
proc pring {x1 y1 x2 y2 w {wb 0}} {
    if {$wb == 0} { set wb $w }
    ptap $x1 $y1 $x2 [expr {$y1 + $wb}]
    ptap $x1 [expr {$y2 - $w}] $x2 $y2
    ptap $x1 [expr {$y1 + $wb}] [expr {$x1 + $w}] [expr {$y2 - $w}]
    ptap [expr {$x2 - $w}] [expr {$y1 + $wb}] $x2 [expr {$y2 - $w}]
}

# An n-tap ring w wide in a ring of n-well around the rectangle, the well
# starting gap outside it and overlapping the tap by well on either side. The
# tap is contacted to li all round but to metal 1 on its left and right sides
# only, so leads in metal 1 may cross the top and bottom sides. Returns the x
# of the left and right sides' middles.
proc nring {x1 y1 x2 y2 gap w well} {
    lassign [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
                  [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]] x1 y1 x2 y2
    set out [expr {$gap + 2 * $well + $w}]
    set tin [expr {$gap + $well}]
    set tout [expr {$tin + $w}]
    foreach {a b c d} [list \
            -$out -$out $out -$gap   -$out $gap $out $out \
            -$out -$gap -$gap $gap   $gap -$gap $out $gap] {
        rect nwell [expr {($a < 0 ? $x1 : $x2) + $a}] [expr {($b < 0 ? $y1 : $y2) + $b}] \
                   [expr {($c < 0 ? $x1 : $x2) + $c}] [expr {($d < 0 ? $y1 : $y2) + $d}]
    }
    set h [expr {$w / 2.0}]
    set xl [expr {$x1 - $tin - $h}]
    set xr [expr {$x2 + $tin + $h}]
    set yb [expr {$y1 - $tin - $h}]
    set yt [expr {$y2 + $tin + $h}]
    foreach y [list $yb $yt] {
        rect mvnsubdiff [expr {$x1 - $tout}] [expr {$y - $h}] [expr {$x2 + $tout}] [expr {$y + $h}]
        rect li [expr {$x1 - $tout}] [expr {$y - $h}] [expr {$x2 + $tout}] [expr {$y + $h}]
        rect mvnsc [expr {$x1 - $tout + 0.2}] [expr {$y - 0.085}] [expr {$x2 + $tout - 0.2}] [expr {$y + 0.085}]
    }
    foreach x [list $xl $xr] {
        rect mvnsubdiff [expr {$x - $h}] [expr {$y1 - $tin}] [expr {$x + $h}] [expr {$y2 + $tin}]
        rect li [expr {$x - $h}] [expr {$y1 - $tin}] [expr {$x + $h}] [expr {$y2 + $tin}]
        rect m1 [expr {$x - $h}] [expr {$y1 - $tin}] [expr {$x + $h}] [expr {$y2 + $tin}]
        rect mvnsc [expr {$x - 0.085}] [expr {$y1 - $tin + 0.2}] [expr {$x + 0.085}] [expr {$y2 + $tin - 0.2}]
        rect mcon [expr {$x - 0.085}] [expr {$y1 - $tin + 0.2}] [expr {$x + 0.085}] [expr {$y2 + $tin - 0.2}]
    }
    return [list $xl $xr]
}

# ---- leads to tracks -----------------------------------------------------------

# track_y holds the y of each net's metal 2 track; track_reach collects the x
# of every lead on it. Nets on the same y must not reach over each other.
# track_w may give a net a wider track than the default.
proc lead {net x y {layer m1}} {
    global track_y track_reach
    set yt [dict get $track_y $net]
    if {$layer eq "m1"} {
        wire m1 0.3 $x $y $x $yt
        via via1 $x $yt
    } else {
        wire m3 0.4 $x $y $x $yt
        via via2 $x $yt
    }
    dict lappend track_reach $net $x
}

# a lead in metal 3, from a subcell's pin or to a pin of the cell
proc lead3 {net x y} { lead $net $x $y m3 }

# the tracks, each over the reach of its leads
proc tracks {{width 0.6}} {
    global track_y track_reach track_w
    if {![info exists track_w]} { set track_w {} }
    set spans {}
    dict for {net xs} $track_reach {
        set y [dict get $track_y $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        foreach {other y0 a b} $spans {
            if {$y0 == $y && $x1 < $b + 0.5 && $a < $x2 + 0.5} {
                error "tracks of $net and $other overlap at y = $y"
            }
        }
        lappend spans $net $y $x1 $x2
        wire m2 [expr {[dict exists $track_w $net] ? [dict get $track_w $net] : $width}] $x1 $y $x2 $y
    }
}

# ---- blocks around the level_shifter tile ------------------------------------

# Opens cell name in build/layout/name/ after reading the level_shifter tile
# from its GDS, because Magic writes generated cells beside the layout.
# Returns the tile's bounding box in internal units.
proc open_block {name} {
    drc off
    snap internal
    set out build/layout/$name
    file delete -force $out
    file mkdir $out
    cd $out
    gds read ../level_shifter.gds
    load level_shifter
    select top cell
    set tile_box [box values]
    load $name -force
    return $tile_box
}

# the substrate ring with its bottom side doubled by a vss rail in metal 2
proc rail_ring {left floor right top} {
    pring $left [expr {$floor - 1.0}] $right [expr {$top - 1.0}] 0.6 1.0
    rect m2 $left [expr {$floor - 4.0}] $right $floor
    rect via1 [expr {$left + 0.3}] [expr {$floor - 0.8}] [expr {$right - 0.3}] [expr {$floor - 0.2}]
    pin vss m2 $left [expr {$floor - 4.0}] $right [expr {$floor - 3.0}]
}

proc close_block {name} {
    select top cell
    writeall force
    gds write ../$name.gds
}
