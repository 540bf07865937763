# ------------------------------------------------------------------------------
# pump_core.tcl  draws the pump stage tile and the pump core
# ------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pump_core.tcl
# Writes build/layout/{pump_stage,pump_core}.{mag,gds}. Devices come from the
# kit's generators; the script paints only wells, taps, wires and labels.
# Coordinates are in um; x grows to the right, y upwards.

source [file join [file dirname [file normalize [info script]]] paint.tcl]

drc off
snap internal
set out build/layout
file delete -force $out   ;# load would read an earlier run's cells
file mkdir $out
cd $out

# ---- pockets -------------------------------------------------------------------

# A p-well in a deep n-well of its own around a device of half size hw x hh at
# (x, y): the n-well ring overlaps the deep n-well edge, and its n-tap on the
# bottom side is tied in metal 1 to the guard bar at ybar, so p-well and deep
# n-well sit on the device's body node.
proc pocket {x y hw hh ybar} {
    set ri [expr {$hw + 1.0}]
    set rj [expr {$hh + 1.0}]
    rect dnwell [expr {$x - $ri - 1.3}] [expr {$y - $rj - 1.3}] [expr {$x + $ri + 1.3}] [expr {$y + $rj + 1.3}]
    foreach {x1 y1 x2 y2} [list \
            [expr {-$ri - 1.8}] [expr {-$rj - 1.8}] [expr {$ri + 1.8}] [expr {-$rj}] \
            [expr {-$ri - 1.8}] [expr {$rj}]        [expr {$ri + 1.8}] [expr {$rj + 1.8}] \
            [expr {-$ri - 1.8}] [expr {-$rj}]       [expr {-$ri}]      [expr {$rj}] \
            [expr {$ri}]        [expr {-$rj}]       [expr {$ri + 1.8}] [expr {$rj}]] {
        rect nwell [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
    }
    set ty [expr {$y - $rj - 0.9}]
    rect mvnsubdiff [expr {$x - $hw}] [expr {$ty - 0.25}] [expr {$x + $hw}] [expr {$ty + 0.25}]
    rect mvnsc [expr {$x - $hw + 0.2}] [expr {$ty - 0.085}] [expr {$x + $hw - 0.2}] [expr {$ty + 0.085}]
    rect li [expr {$x - $hw + 0.1}] [expr {$ty - 0.085}] [expr {$x + $hw - 0.1}] [expr {$ty + 0.085}]
    via mcon $x $ty
    wire m1 0.34 $x $ty $x $ybar
}

# an NMOS in a pocket of its own; returns the exits of mos
proc nmos {name x y w l nf {flip 0}} {
    set e [mos $name nfet $x $y $w $l $nf $flip]
    pocket $x $y [lindex $e 6] [lindex $e 7] [lindex $e 3]
    return $e
}

# leads an exit up from y1 to a track at y2 and drops a via onto it
proc up {x y1 y2} {
    wire m1 0.3 $x $y1 $x $y2
    via via1 $x $y2
}

# ---- pump stage tile -----------------------------------------------------------
# Pass device, pull device, lift device and bootstrap capacitor of one stage.
# Tracks in metal 2 above the devices: gate, input, output, lift. The pins leave
# upwards in metal 1 at the top edge (y = 25); the gate's is only probed.

set ttrack {gate 17 input 19 output 21 lift 23}
set ttop 25.0

load pump_stage -force
set e_pass [nmos pass  6.845 9.09 2 0.5 1]   ;# pass: tied = input, gate, other = output
set e_pull [nmos pull 20.93  9.09 5 0.5 2]   ;# pull: tied = input, gate = output, other = gate
set e_lift [mos  lift pfet 31.81 9.09 1 2 1] ;# lift: tied = lift, gate = output, other = gate

# x extents that the substrate taps keep clear of: pockets to their n-well
# ring, the PMOS to its n-well
set tile_keep [list 6.845 [expr {[lindex $e_pass 6] + 2.8}] \
                    20.93 [expr {[lindex $e_pull 6] + 2.8}] \
                    31.81 [expr {[lindex $e_lift 6] + 1.0}]]

foreach {e tied gate other} [list $e_pass input gate output  $e_pull input output gate  $e_lift lift output gate] {
    lassign $e xl xg xr ybar ygate ymid
    up $xl $ybar  [dict get $ttrack $tied]
    up $xg $ygate [dict get $ttrack $gate]
    up $xr $ymid  [dict get $ttrack $other]
}

# bootstrap capacitor over the lift and pull devices: bottom plate on the
# lift track, top plate led round to the gate track
place boot sky130_fd_pr__cap_mim_m3_1 29.5 19.5 0 w 10 l 10
stack via2 via2 34.4 23
rect m4 21.7 18.5 24.4 20.5
rect m4 21.7 16.7 22.3 20.5
stack via1 via3 22.0 17

# tracks
wire m2 0.8 [lindex $e_pass 1] 17 [lindex $e_lift 2] 17
wire m2 0.8 [lindex $e_pass 0] 19 [lindex $e_pull 0] 19
wire m2 0.8 [lindex $e_pass 2] 21 [lindex $e_lift 1] 21
wire m2 0.8 26.5 23 34.8 23

# pins
foreach {name x} {gate 15.0 input 11.0 output 13.0 lift 26.5} {
    set y [dict get $ttrack $name]
    up $x $ttop $y
    pin $name m1 [expr {$x - 0.15}] [expr {$ttop - 0.5}] [expr {$x + 0.15}] $ttop
}


select top cell
set tile_box [box values]
writeall force
gds write pump_stage

# ---- pump core -----------------------------------------------------------------
# Branch a on the left, branch b its mirror image on the right, the input header
# in the middle. From the bottom: the device row (y 0 to 25), the node tracks
# in metal 2, the midpoint taps, the coupler columns and the phase buses. Each
# x below is branch a's distance from the middle, mirrored for branch b.

load pump_core -force
set row 9.09
set tracks {input 27 vout 29 a1 31 b1 33 a2 35 b2 37 a3 39 b3 41 a4 43 b4 45 vdd 47 off_h 49}
set reach {}
set midpoint_x {}

# connection of an exit to a track; returns the track's y
proc track {net x} {
    global tracks reach
    dict lappend reach $net $x
    return [dict get $tracks $net]
}

# header: tied = vdd, gate = off_h, other = input
set header [mos header pfet 0 $row 10 0.5 4]
lassign $header xl xg xr ybar ygate ymid
set keep [list 0 [expr {[lindex $header 6] + 1.0}]]
up $xl $ybar  [track vdd $xl]
up $xg $ygate [track off_h $xg]
up $xr $ymid  [track input $xr]

# coupler columns of 27.3 um units: top net, bottom net, units
set yb 56.5
set yt [expr {$yb + 57.8}]
set bus {pha 116.3 phb 118.3}

foreach br {a b} {
    set o [expr {$br eq "a" ? "b" : "a"}]
    set s [expr {$br eq "a" ? -1 : 1}]
    set flip [expr {$br eq "b"}]

    # devices in pockets: name, x, w per finger, fingers, tied, gate, other
    foreach {name x w nf tied gate oth} [list \
            pass1  11.82   2  1 input  ${o}1  ${br}1 \
            clamp2 25.51   1  1 input  input  ${br}2 \
            clamp3 81.855  1  1 ${br}1 ${br}1 ${br}3 \
            clamp4 131.895 1  1 ${br}2 ${br}2 ${br}4 \
            out    182.33  10 2 ${br}4 ${br}4 vout] {
        set e [nmos ${name}$br [expr {$s * $x}] $row $w 0.5 $nf $flip]
        lassign $e xl xg xr ybar ygate ymid hw
        lappend keep [expr {$s * $x}] [expr {$hw + 2.8}]
        up $xl $ybar  [track $tied $xl]
        up $xg $ygate [track $gate $xg]
        up $xr $ymid  [track $oth $xr]
    }

    # stage tiles, the tile's x = 0 at gx from the middle
    foreach {stage gx} {2 75.01 3 125.05 4 175.09} {
        foreach {tx half} $tile_keep { lappend keep [expr {$s * ($gx - $tx)}] $half }
        box 0 0 0 0
        getcell pump_stage
        if {$flip} {
            sideways
            set llx [expr {[u $gx] - [lindex $tile_box 2]}]
        } else {
            set llx [expr {[u [expr {-$gx}]] + [lindex $tile_box 0]}]
        }
        move to $llx [lindex $tile_box 1]
        select clear
        set prev [expr {$stage - 1}]
        foreach {lx net} [list 11.0 ${br}$prev 13.0 ${br}$stage 26.5 ${o}$stage] {
            set x [expr {$s * ($gx - $lx)}]
            up $x 25.0 [track $net $x]
        }
        # the lifted gate keeps its schematic name, gate2a and so on
        set x [expr {$s * ($gx - 15.0)}]
        rect m1 [expr {$x - 0.15}] 24.5 [expr {$x + 0.15}] 25.0
        box [u [expr {$x - 0.15}]] [u 24.5] [u [expr {$x + 0.15}]] [u 25.0]
        label gate$stage$br c m1
    }

    # coupler columns of two units each; the phase of a stage alternates
    # along each branch. Stage 1's column has a dummy unit above its coupler
    # and column 7 is two dummies, so every unit has the same neighbours; a
    # dummy's plates are both tied to its column's phase, shorted.
    set ph [expr {$br eq "a" ? {pha phb} : {phb pha}}]
    set h 57.8
    foreach {k top bot tc} [list \
            0 ${br}1 [lindex $ph 0] 0 \
            1 ${br}2 mid2 1   2 mid2 [lindex $ph 1] 1 \
            3 ${br}3 mid3 1   4 mid3 [lindex $ph 0] 1 \
            5 ${br}4 mid4 1   6 mid4 [lindex $ph 1] 1 \
            7 dummy [lindex $ph 1] 1] {
        set xc [expr {$s * (15.18 + 30.36 * $k)}]
        place couple${k}$br sky130_fd_pr__cap_mim_m3_1 $xc [expr {$yb + $h / 2.0}] [expr {!$flip}] \
            w 27.3 l 27.3 ny 2 tconnect $tc bconnect 1
        set xt($k) [expr {$xc - $s * 0.73}]
        set xb($k) [expr {$xc + $s * 14.32}]
        if {[string match ph* $bot]} {
            # bottom plates up to their phase bus
            wire m4 0.52 $xb($k) [expr {$yb + $h - 0.5}] $xb($k) [dict get $bus $bot]
            via via3 $xb($k) [dict get $bus $bot]
        }
        if {$k == 0 || $k == 7} {
            # the upper unit's top plate over to the bottom plate's wire
            set ytie [expr {$yb + $h + 0.9}]
            wire m4 0.52 $xt($k) [expr {$yb + $h - 2.0}] $xt($k) $ytie
            wire m4 0.52 $xt($k) $ytie $xb($k) $ytie
        }
        if {[string match mid* $top] || $top eq "dummy"} continue
        # top plates down to their node track
        wire m4 0.52 $xt($k) 54.0 $xt($k) [expr {$yb + 1.0}]
        via via3 $xt($k) 54.0
        set y [track $top $xt($k)]
        wire m3 0.6 $xt($k) 54.0 $xt($k) $y
        via via2 $xt($k) $y
    }
    # series midpoints: bottom plates of the upper pair to the top plates of
    # the lower pair, with the n+ tap between them
    foreach k {1 3 5} {
        set k2 [expr {$k + 1}]
        wire m4 0.6 $xb($k) 55.0 $xt($k2) 55.0
        wire m4 0.52 $xb($k) 55.0 $xb($k) [expr {$yb + 0.5}]
        wire m4 0.52 $xt($k2) 55.0 $xt($k2) [expr {$yb + 0.5}]
        set xd [expr {($xb($k) + $xt($k2)) / 2.0}]
        stack via1 via3 $xd 55.0
        wire m1 0.4 $xd 55.0 $xd 52.5
        place tap${k}$br sky130_fd_pr__diode_pw2nd_11v0 $xd 52.5 0 w 1 l 1
        lappend midpoint_x $xd
    }
}

# tracks in metal 2, the outer pins at the left edge
foreach {net y} $tracks {
    set xs [dict get $reach $net]
    if {$net in {vout vdd off_h}} { lappend xs -198.0 }
    wire m2 1.0 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] $y [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] $y
}
foreach net {vout vdd off_h} {
    set y [dict get $tracks $net]
    pin $net m2 -198.5 [expr {$y - 0.5}] -197.5 [expr {$y + 0.5}]
}

# phase buses in metal 3 over the columns, their pins at the left edge
foreach {net y} $bus {
    wire m3 1.2 -243.0 $y 243.0 $y
    pin $net m3 -243.0 [expr {$y - 0.6}] -242.0 [expr {$y + 0.6}]
}

# ---- substrate ring and taps ---------------------------------------------------
# A p+ tap ring tied in metal 1 to vss surrounds the device row and the
# coupler block, with a bar between them. Tap strips stand in every gap of the
# device row, so no n-diffusion is more than 15 um from a p-tap (LU.2), and
# under every coupler column, where the bottom plates push their edge current
# into the substrate.

# a p+ tap strip with its contacts and metal 1 strap between two points on one
# axis; the contacts stop short of the ends, clear of a crossing strip's
proc tap_strip {x1 y1 x2 y2 {strap 1.0}} {
    if {$y1 == $y2} {
        set a [expr {min($x1,$x2)}]; set b [expr {max($x1,$x2)}]
        rect mvpsubdiff $a [expr {$y1 - 0.3}] $b [expr {$y1 + 0.3}]
        rect mvpsc [expr {$a + 0.8}] [expr {$y1 - 0.085}] [expr {$b - 0.8}] [expr {$y1 + 0.085}]
        rect li [expr {$a + 0.05}] [expr {$y1 - 0.25}] [expr {$b - 0.05}] [expr {$y1 + 0.25}]
        rect mcon [expr {$a + 0.8}] [expr {$y1 - 0.085}] [expr {$b - 0.8}] [expr {$y1 + 0.085}]
        rect m1 $a [expr {$y1 - $strap / 2.0}] $b [expr {$y1 + $strap / 2.0}]
    } else {
        set a [expr {min($y1,$y2)}]; set b [expr {max($y1,$y2)}]
        rect mvpsubdiff [expr {$x1 - 0.3}] $a [expr {$x1 + 0.3}] $b
        rect mvpsc [expr {$x1 - 0.085}] [expr {$a + 0.8}] [expr {$x1 + 0.085}] [expr {$b - 0.8}]
        rect li [expr {$x1 - 0.25}] [expr {$a + 0.05}] [expr {$x1 + 0.25}] [expr {$b - 0.05}]
        rect mcon [expr {$x1 - 0.085}] [expr {$a + 0.8}] [expr {$x1 + 0.085}] [expr {$b - 0.8}]
        rect m1 [expr {$x1 - $strap / 2.0}] $a [expr {$x1 + $strap / 2.0}] $b
    }
}

set ring_x 247.0
set ring_bottom -0.9
set ring_bar 50.3
set ring_top 120.6
tap_strip -$ring_x $ring_bottom $ring_x $ring_bottom
tap_strip -$ring_x $ring_bar $ring_x $ring_bar
tap_strip -$ring_x $ring_top $ring_x $ring_top
foreach x [list -$ring_x $ring_x] { tap_strip $x $ring_bottom $x $ring_top }
pin vss m1 [expr {-$ring_x - 0.5}] 8.5 [expr {-$ring_x + 0.5}] 9.5

# taps in the gaps of the device row, up to below the exits' tracks
set spans {}
foreach {x half} $keep { lappend spans [list [expr {$x - $half}] [expr {$x + $half}]] }
set spans [lsort -real -index 0 $spans]
set edge [lindex $spans 0 1]
foreach span [lrange $spans 1 end] {
    lassign $span left right
    if {$left - $edge >= 1.6} { tap_strip [expr {($left + $edge) / 2.0}] $ring_bottom [expr {($left + $edge) / 2.0}] 15.5 0.6 }
    set edge [expr {max($edge, $right)}]
}
foreach x [list [expr {[lindex $spans 0 0] - 1.5}] [expr {$edge + 1.5}]] {
    tap_strip $x $ring_bottom $x 15.5 0.6
}

# taps under the coupler columns
for {set k 0} {$k < 8} {incr k} {
    foreach s {-1 1} {
        set x [expr {$s * (15.18 + 30.36 * $k)}]
        tap_strip $x $ring_bar $x $ring_top 0.6
    }
}

# midpoint diodes' p+ rings down to the bar in local interconnect and metal 1
foreach xd $midpoint_x {
    rect li [expr {$xd - 0.3}] [expr {$ring_bar + 0.2}] [expr {$xd + 0.3}] 51.5
    via mcon $xd 51.0
    rect m1 [expr {$xd - 0.17}] [expr {$ring_bar + 0.4}] [expr {$xd + 0.17}] 51.17
}

select top cell
writeall force
gds write pump_core
quit -noprompt
