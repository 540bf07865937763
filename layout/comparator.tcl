# ------------------------------------------------------------------------------
# comparator.tcl  draws the comparator
# ------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl
# Writes build/layout/comparator.gds, its cells in build/layout/comparator/.
# The level_shifter tile is read from its GDS, as in clock_driver.tcl.
# Coordinates are in um; x grows to the right, y upwards. One row of devices
# lies on y = 0, the input quad at its left end, under a channel of tracks;
# the output stage stands in a column across the row.

source [file join [file dirname [file normalize [info script]]] paint.tcl]

set tile_box [open_block comparator]

# ---- row and tracks ------------------------------------------------------------
# The output path's nets run in narrow tracks just over its short devices,
# because every fF on out_h slows the decision: out_h slews on the small
# difference current of the mirror. The other nets run in the channel over
# the tallest device. Nets on one y must not overlap in x (the tracks proc
# checks it). fb and vref have no track: they rise from the quad straight to
# their pins, and no track reaches over the quad.

set floor   -14.0
set left    -2.0
set track_y {}
set track_reach {}
foreach {nets y} {
    {node_a hyst} 2.4   outb_h 4.0   outd_h 5.6   node_b 8.0
    tail 11   pbias 12   activeb_h 13   active_h 14   {nbias cmp_b} 15
    {bias_top cmp_l} 16   cmp_out 17   vddl 18   vdd 20} {
    foreach net $nets { dict set track_y $net $y }
}
set track_w {vdd 2.0}
foreach net {node_a node_b outb_h outd_h hyst} { dict set track_w $net 0.3 }

# right-hand edge of the last item, and whether it has a well
set cursor 0.0
set walled 0

# Moves the cursor past a 2 um gap, with a tap strip in it where a well is
# on either side, and returns the x of an item of half width edge.
proc advance {edge well {strip 1}} {
    global cursor walled floor
    if {$cursor > 0} {
        if {$strip == 2 || ($strip && ($well || $walled))} {
            ptap [expr {$cursor + 0.75}] $floor [expr {$cursor + 1.25}] 9.0
        }
        set cursor [expr {$cursor + 2.0}]
    }
    set x [expr {$cursor + $edge}]
    set cursor [expr {$cursor + 2 * $edge}]
    set walled $well
    return $x
}

# A device with its guard ring, w a finger's width. NMOS bodies drop to the
# vss rail, PMOS bodies lead up to their supply; a drain on vss drops too.
proc device {name device w l nf drain gate source body} {
    global floor
    set p [string match pfet* $device]
    set hv [string match *g5v0d10v5 $device]
    set half [expr {$nf * ($l + 0.29) / 2.0}]
    set reach [expr {$half + ($hv ? 0.645 : 0.545) + ($p && $source ne $body ? 1.2 : 0.5) + 0.22}]
    set well [expr {$half + ($p ? ($hv ? 1.145 : 0.835) : ($hv ? 0.995 : 0.835))}]
    set x [advance [expr {max($reach, $well)}] $p]
    set e [fet $name $device $x 0 $w $l $nf 0 [expr {$source eq $body}]]
    if {$drain eq "vss"} {
        lassign [dict get $e drain] xd yd
        wire m1 0.3 $xd $yd $xd $floor
    } else {
        lead $drain {*}[dict get $e drain]
    }
    lead $gate {*}[dict get $e gate]
    if {$source ne $body} { lead $source {*}[dict get $e source] }
    if {$p} {
        lead $body {*}[dict get $e body]
    } else {
        wire m1 0.4 $x [dict get $e bar] $x $floor
    }
    return $x
}

# ---- matched rows --------------------------------------------------------------
# Six fingers of one generated device, D A B B A D: devices a and b of two
# fingers each and a dummy at each end. The even stripes are the rail (the
# guard ring's net). Drain a is on stripes 1 and 5, drain b on stripe 3;
# on a tall device each joins its own metal 2 strap, on a short one drain b
# drops below the stripe in metal 2 and, unless the caller routes it, runs
# under the guard ring to an exit. A's gates are bridged in metal 2, B's in
# metal 1, and the dummies' gates reach the guard ring in local
# interconnect. Where both gates and drain a are one net (a diode) they are
# joined inside the row. Options: -side (rail exit: left, right or none),
# -flip, -strip 0 (no tap strip before it), -at {x y} (placed there, not
# in the row), -route 0 (drain b left at its stripe). Returns the exits.

proc matched {name device w l gate_a gate_b drain_a drain_b rail args} {
    global floor
    set opt [dict merge {-side left -flip 0 -strip 1 -at {} -route 1} $args]
    set p [string match pfet* $device]
    set tall [expr {$w >= 4}]
    set s [expr {[dict get $opt -flip] ? -1 : 1}]
    set side [dict get $opt -side]
    set nf 6
    set pitch [expr {$l + 0.29}]
    set half [expr {$nf * $pitch / 2.0}]
    set hw [expr {$half + 0.645}]
    set well [expr {$half + ($p ? 1.145 : 0.995)}]
    set far [expr {$side eq "right" ? 1.6 : 0.8}]
    if {[llength [dict get $opt -at]]} {
        lassign [dict get $opt -at] x yc
    } else {
        set x [advance [expr {max($well, $hw + 0.5 + $far + 0.4)}] $p [dict get $opt -strip]]
        set yc 0.0
    }
    if {$tall} {
        place $name sky130_fd_pr__$device $x $yc 0 w $w l $l nf $nf guard 1 botc 0 viagb 100 \
            viasrc +20 viadrn +20
    } else {
        place $name sky130_fd_pr__$device $x $yc 0 w $w l $l nf $nf guard 1 botc 0 viagb 100
    }

    set bot [expr {$yc - $w / 2.0 - ($p ? 0.18 : 0.155)}]
    set mid [expr {$bot + $w / 2.0}]
    set gpad [expr {$bot + $w + ($p ? 0.205 : 0.16)}]
    set bar [expr {$bot - 0.655}]
    set ring [expr {$yc + $w / 2.0 + ($p ? 0.835 : 0.81)}]
    set xr [expr {$x + $s * ($hw + 0.5)}]
    set xy [expr {$xr + $s * $far}]
    set ya [expr {$tall ? $bot + 0.8 : $mid}]
    set yb [expr {$tall ? $bot + 2.3 : $bar - 0.6}]

    # stripes
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + $s * ($i - $nf / 2.0) * $pitch}]
        switch $i {
            0 - 2 - 4 - 6 { wire m1 0.23 $sx $bar $sx [expr {$bot + ($tall ? 0.2 : 0)}] }
            1 - 5         { stripe_via $sx $ya }
            3 {
                if {$tall} {
                    stripe_via $sx $yb
                } else {
                    rect m1 [expr {$sx - 0.13}] [expr {$bot - 0.39}] [expr {$sx + 0.13}] $bot
                    stripe_via $sx [expr {$bot - 0.23}]
                }
                if {[dict get $opt -route]} {
                    if {!$tall} { wire m2 0.28 $sx [expr {$bot - 0.23}] $sx $yb }
                    wire m2 0.28 $sx $yb $xy $yb
                    via via1 $xy $yb
                }
            }
        }
    }
    wire m2 0.28 [expr {$x - $s * 2 * $pitch}] $ya $xr $ya
    via via1 $xr $ya

    # gates
    set fx {}
    for {set j 0} {$j < $nf} {incr j} { lappend fx [expr {$x + $s * ($j + 0.5 - $nf / 2.0) * $pitch}] }
    foreach j {0 5} {
        set f [lindex $fx $j]
        rect li [expr {$f - 0.3}] [expr {$gpad + 0.03}] [expr {$f + 0.3}] [expr {$ring + 0.1}]
    }
    set yg [expr {$gpad + 0.115}]
    via via1 [lindex $fx 1] $yg
    via via1 [lindex $fx 4] $yg
    wire m2 0.32 [lindex $fx 1] $yg [lindex $fx 4] $yg
    rect m1 [lindex $fx 2] $gpad [lindex $fx 3] [expr {$gpad + 0.23}]
    if {$gate_a eq $gate_b && $gate_a eq $drain_a} {
        via via1 [lindex $fx 2] $yg
        wire m2 0.28 [lindex $fx 4] $ya [lindex $fx 4] $yg
        lassign {"" "" ""} gate_a gate_b drain_a
    }

    # rail
    set exits [dict create x $x gate_a [list [lindex $fx 1] [expr {$gpad + 0.23}]] \
        gate_b [list $x [expr {$gpad + 0.23}]] drain_a [list $xr $ya] drain_b [list $xy $yb] \
        stripe_b [list $x [expr {$bot - 0.23}]] bar $bar hw $hw ring $ring]
    if {$side eq "right"} {
        set xb [expr {$xr + $s * 0.8}]
        wire m1 0.23 $x $bar [expr {$xb + $s * 0.15}] $bar
        dict set exits rail [list $xb $bar]
    } elseif {$side eq "left" && $p} {
        set xb [expr {$x - $s * ($hw + 0.5)}]
        wire m1 0.23 [expr {$xb - $s * 0.15}] $bar $x $bar
        dict set exits rail [list $xb $bar]
    } elseif {$side eq "left"} {
        wire m1 0.4 $x $bar $x $floor
    }

    foreach {key net} [list gate_a $gate_a gate_b $gate_b drain_a $drain_a drain_b $drain_b rail $rail] {
        if {$net ne "" && [dict exists $exits $key]} { lead $net {*}[dict get $exits $key] }
    }
    return $exits
}

# ---- input pair, loads and output mirror ---------------------------------------
# The pair is one quad in the tail's n-well: Xin on fb (a), Xref on vref (b).
# Its gates rise straight to the pins, so the quad's inputs get no lead. In
# the other rows out_h is always the middle drain, so that the dummies and
# the second stripe load the low-impedance side: node_b, mirror.

set quad [matched pair pfet_g5v0d10v5 15 2.5 "" "" node_a node_b tail -side right]
matched load nfet_g5v0d10v5 0.5 2 node_b node_a node_b node_a vss

# ---- output node ---------------------------------------------------------------
# out_h slews on the small difference current of the mirror, so every fF on
# it slows the decision. The out row stands over the mirror row with their
# middle stripes (out_h) on one x, joined in metal 3. out_off and the first
# inverter sit in a short row under the mirror row with their gates up to
# the out_h line. Their other nets leave in metal 2 lines to risers on the
# column's right, beside the rows' mirror join and the mirror row's vdd.
# The out row's guard ring reaches the tap strip on the column's left.

set hw_out [expr {3 * 2.29 + 0.645}]
set xc [advance [expr {$hw_out + 4.7}] 1 2]
set strip_x [expr {$xc - $hw_out - 4.7 - 2.0 + 1.0}]
set ym  -4.2
set y0  -9.5
set yh  -7.3
set ya  -8.5
set ydown {outb_h -12.0 vdd -13.0}

set out_row [matched out nfet_g5v0d10v5 1 2 node_b node_a "" "" vss \
    -side none -at [list $xc 0.0] -route 0]
set mirror_row [matched mirror pfet_g5v0d10v5 0.8 2 mirror mirror mirror "" vdd \
    -side right -at [list $xc $ym] -route 0]
wire m1 0.23 $strip_x [dict get $out_row bar] $xc [dict get $out_row bar]

# out_h: out row's stripe down in metal 3, mirror row's in metal 2 to the line
lassign [dict get $out_row stripe_b] x y
wire m2 0.28 $x $y $x [expr {$y - 0.17}]
via via2 $x [expr {$y - 0.17}]
lassign [dict get $mirror_row stripe_b] x ys
wire m2 0.28 $x $ys $x $yh
via via2 $x [expr {$ys - 0.6}]
wire m3 0.3 $x [expr {$y - 0.17}] $x [expr {$ys - 0.6}]
wire m2 0.28 [expr {$xc - 3.6}] $yh [expr {$xc + 3.4}] $yh

# mirror: the two rows' drain a exits, one above the other
lassign [dict get $out_row drain_a] x y1
lassign [dict get $mirror_row drain_a] x y2
wire m1 0.3 $x $y2 $x $y1

proc drop_to {net x y} {
    global ydown
    set yt [dict get $ydown $net]
    wire m1 0.3 $x $y $x $yt
    via via1 $x $yt
}
proc up_to {x y yt} {
    wire m1 0.3 $x $y $x $yt
    via via1 $x $yt
}

set off [fet out_off nfet_g5v0d10v5 [expr {$xc - 0.6}] $y0 0.42 0.5 1 0 1]
up_to {*}[dict get $off gate] $ya
up_to {*}[dict get $off drain] $yh
wire m1 0.4 [expr {$xc - 0.6}] [dict get $off bar] [expr {$xc - 0.6}] $floor

set inv1_n [fet inv1_n nfet_g5v0d10v5 [expr {$xc - 3.6}] $y0 0.42 0.5 1 0 1]
up_to {*}[dict get $inv1_n gate] $yh
drop_to outb_h {*}[dict get $inv1_n drain]
wire m1 0.4 [expr {$xc - 3.6}] [dict get $inv1_n bar] [expr {$xc - 3.6}] $floor

set inv1_p [fet inv1_p pfet_g5v0d10v5 [expr {$xc + 3.4}] $y0 0.42 0.5 1 0 1]
up_to {*}[dict get $inv1_p gate] $yh
drop_to outb_h {*}[dict get $inv1_p drain]
drop_to vdd {*}[dict get $inv1_p body]

# risers on the right: vdd (the mirror row's rail), outb_h, activeb_h
lassign [dict get $mirror_row rail] xv yv
wire m1 0.3 $xv $yv $xv [dict get $ydown vdd]
via via1 $xv [dict get $ydown vdd]
wire m2 0.3 [lindex [dict get $inv1_p body] 0] [dict get $ydown vdd] $xv [dict get $ydown vdd]
set xo [expr {$xv + 1.2}]
wire m2 0.3 [lindex [dict get $inv1_n drain] 0] [dict get $ydown outb_h] $xo [dict get $ydown outb_h]
via via1 $xo [dict get $ydown outb_h]
lead outb_h $xo [dict get $ydown outb_h]
set xa [expr {$xv + 2.8}]
wire m2 0.3 [expr {$xc - 0.6}] $ya $xa $ya
via via1 $xa $ya
lead activeb_h $xa $ya

# ---- hysteresis and the down shifter -------------------------------------------
# The hysteresis current is a fraction of a microamp, so the three devices
# on its node stand together on one short track. Each fF there slows the
# node by several ns per volt of swing, and 6.5 fF removed the hysteresis at
# ss_cold.

device hyst     pfet_g5v0d10v5 0.5  5   1 hyst    pbias     vdd  vdd
device hyst_on  pfet_g5v0d10v5 0.42 0.5 1 node_b  outb_h    hyst vdd
device hyst_off pfet_g5v0d10v5 0.42 0.5 1 vss     outd_h    hyst vdd
device inv2_p   pfet_g5v0d10v5 1    0.5 1 outd_h  outb_h    vdd  vdd
device inv2_n   nfet_g5v0d10v5 0.5  0.5 1 outd_h  outb_h    vss  vss
device down_l   nfet_g5v0d10v5 1    0.5 1 cmp_l   outb_h    vss  vss
device down_b   nfet_g5v0d10v5 1    0.5 1 cmp_b   outd_h    vss  vss

# ---- vddl output ---------------------------------------------------------------

device up_l  pfet_01v8 0.42 0.25 1 cmp_l   cmp_b vddl vddl
device up_b  pfet_01v8 0.42 0.25 1 cmp_b   cmp_l vddl vddl
device buf_p pfet_01v8 1    0.25 1 cmp_out cmp_b vddl vddl
device buf_n nfet_01v8 0.65 0.25 1 cmp_out cmp_b vss  vss

# ---- enable shifter ------------------------------------------------------------

set edge [expr {[lindex $tile_box 2] / 200.0}]
set shift_x [advance $edge 0]
box 0 0 0 0
getcell level_shifter
identify shift
move to [expr {[u $shift_x] + [lindex $tile_box 0]}] [lindex $tile_box 1]
select clear
rect m1 [expr {$shift_x - $edge + 0.2}] [expr {$floor - 0.5}] [expr {$shift_x + $edge - 0.2}] -4.0
foreach {net px} {active_h 3.0 activeb_h -4.4 vdd 0.0 vddl 1.0} {
    lead3 $net [expr {$shift_x + $px}] 10.5
}

# ---- bias ----------------------------------------------------------------------

device bias_sw   pfet_g5v0d10v5 1   0.5 1 bias_top activeb_h vdd vdd
device bias_off  nfet_g5v0d10v5 0.5 0.5 1 nbias    activeb_h vss vss
device bias_d    nfet_g5v0d10v5 2   4   1 nbias    nbias     vss vss
device pbias_n   nfet_g5v0d10v5 2   4   1 pbias    nbias     vss vss
device pbias_d   pfet_g5v0d10v5 2   2   1 pbias    pbias     vdd vdd
device pbias_off pfet_g5v0d10v5 0.5 0.5 1 pbias    active_h  vdd vdd
device tail      pfet_g5v0d10v5 18  2   2 tail     pbias     vdd vdd

# The four 550 um pieces are 20 units each, in series from bias_top to
# nbias, both ends at the bottom. Each unit adds a head of about 0.7 kOhm
# and 0.25 um of effective length, 3.3% on the whole string.
set units  80
set unit_l 27.5
set res_pitch 0.83
set res_half [expr {($units - 1) / 2.0 * $res_pitch + 0.825}]
set res_y [expr {$floor + 0.5 + $unit_l / 2.0 + 2.73}]
set res_x [advance [expr {$res_half + 0.5}] 0]
place string sky130_fd_pr__res_high_po_0p35 $res_x $res_y 0 \
    w 0.35 l $unit_l nx $units viagb 100 viagt 100
proc column_x {c} {
    global res_x res_pitch units
    return [expr {$res_x + ($c - ($units - 1) / 2.0) * $res_pitch}]
}
set head [expr {$unit_l / 2.0}]
for {set c 0} {$c < $units - 1} {incr c} {
    set y [expr {$c % 2 ? $res_y - $head - 2.0 : $res_y + $head + 1.6}]
    rect m1 [expr {[column_x $c] - 0.125}] $y [expr {[column_x [expr {$c + 1}]] + 0.125}] [expr {$y + 0.4}]
}
foreach {net c} [list bias_top 0 nbias [expr {$units - 1}]] {
    set x [column_x $c]
    set y [expr {$res_y - $head - 1.0}]
    stack via1 via2 $x $y
    lead3 $net $x $y
}
set ring_bottom [expr {$res_y - $head - 2.645}]
rect m1 [expr {$res_x - 1.0}] $floor [expr {$res_x + 1.0}] $ring_bottom

# ---- pins, shields, tracks and the substrate ring ------------------------------

set right [expr {$cursor + 2.0}]
set top   [expr {max(23.5, $res_y + $head + 2.73 + 2.0)}]

# inputs straight up from the quad, a vss shield on either side of each
set xa [lindex [dict get $quad gate_a] 0]
set xb [lindex [dict get $quad gate_b] 0]
set ya [lindex [dict get $quad gate_a] 1]
foreach {net x} [list fb $xa vref $xb] {
    wire m1 0.3 $x $ya $x [expr {$top - 2.2}]
    stack via1 via2 $x [expr {$top - 2.2}]
    wire m3 0.4 $x [expr {$top - 2.2}] $x $top
    pin $net m3 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top
}
set shield_y [expr {[dict get $quad ring] + 1.0}]
foreach x [list [expr {$xa - 1.6}] [expr {($xa + $xb) / 2.0}] [expr {$xb + 1.6}]] {
    wire m1 0.4 $x $shield_y $x [expr {$top - 1.0}]
}

# supplies and the enable over the shifter, the output beside it
set x [expr {$shift_x - 3.0}]
wire m3 0.4 $x 10.5 $x $top
pin active m3 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top
foreach {net x} [list vddl [expr {$shift_x + 5.0}] cmp_out [expr {$shift_x - 6.0}]] {
    lead3 $net $x $top
    pin $net m3 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top
}
set yv [dict get $track_y vdd]
set xv [expr {$shift_x + 8.0}]
rect m3 [expr {$xv - 1.0}] [expr {$yv - 1.0}] [expr {$xv + 1.0}] $top
rect via2 [expr {$xv - 0.9}] [expr {$yv - 0.9}] [expr {$xv + 0.9}] [expr {$yv + 0.9}]
dict lappend track_reach vdd [expr {$xv - 0.7}] [expr {$xv + 0.7}]
pin vdd m3 [expr {$xv - 1.0}] [expr {$top - 1.0}] [expr {$xv + 1.0}] $top

tracks

rail_ring $left $floor $right $top

close_block comparator
quit -noprompt
