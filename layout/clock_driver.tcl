# ------------------------------------------------------------------------------
# clock_driver.tcl  draws the two-phase clock driver
# ------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/clock_driver.tcl
# Writes build/layout/clock_driver.gds, its cells in build/layout/clock_driver/.
# The level_shifter tile is read from its GDS, because Magic writes generated
# devices' .mag files on a 10 nm grid, which loses their 5 nm offsets.
# Coordinates are in um; x grows to the right, y upwards. Phase a lies left of
# the axis (x = 0), phase b its mirror image on the right.

source [file join [file dirname [file normalize [info script]]] paint.tcl]

set tile_box [open_block clock_driver]

# ---- row and tracks ------------------------------------------------------------
# One row of devices on y = 0 above the vss rail, a channel of metal 2 tracks
# above it, pins on the top edge. A net pair (a, b) shares a track, each net
# on its own side of the axis. The vddl track keeps the nets that swing to
# VDD above it, away from the 1.8 V logic below.

set floor   -6.9
set tile_y  0.0
set track_y {}
set track_reach {}
foreach {nets y} {
    {request_an request_bn run_n enable_bn} 11   {request_ap request_bp run_s enable_s} 12
    {request_a1 request_b1 off_h0 enable_d} 13   {request_a2 request_b2 off_h1} 14
    {request_a request_b off_h} 15   run_g 16   {enable_b active} 17   {clk_b run} 18
    pump_clk 19   vddl 20   {phb_n_h pha_n_h} 21   {drive_a0 drive_b0} 22
    {drive_a1 drive_b1} 23   {drive_a2 drive_b2} 24   pha 25   phb 26   vdd 28.6} {
    foreach net $nets { dict set track_y $net $y }
}
set track_w {vdd 4.0}
set top 33.5

# distance from the axis to the outer edge of each side's last item, and
# whether that item has a well
set cursor {-1 1.0 1 1.0}
set walled {-1 0 1 0}

# Moves a side's cursor past a 2 um gap, with a tap strip in it where a well
# is on either side, and returns the x of an item of half width edge.
proc advance {side edge well} {
    global cursor walled floor
    set c [dict get $cursor $side]
    if {$c > 0} {
        if {$well || [dict get $walled $side]} {
            ptap [expr {$side * ($c + 0.75)}] $floor [expr {$side * ($c + 1.25)}] 4.0
        }
        set c [expr {$c + 2.0}]
    }
    dict set cursor $side [expr {$c + 2 * $edge}]
    dict set walled $side $well
    return [expr {$side * ($c + $edge)}]
}

# A device with its guard ring on the given side, w a finger's width, its
# source towards the axis. NMOS bodies drop to the vss rail, PMOS bodies lead
# up to their supply.
proc device {side name device w l nf drain gate source body} {
    global floor
    set p [string match pfet* $device]
    set hv [string match *g5v0d10v5 $device]
    set half [expr {$nf * ($l + 0.29) / 2.0}]
    set reach [expr {$half + ($hv ? 0.645 : 0.545) + ($p && $source ne $body ? 1.2 : 0.5) + 0.22}]
    set well [expr {$half + ($p ? ($hv ? 1.145 : 0.835) : ($hv ? 0.995 : 0.835))}]
    set x [advance $side [expr {max($reach, $well)}] $p]
    set e [fet $name $device $x 0 $w $l $nf [expr {$side < 0}] [expr {$source eq $body}]]
    lead $drain {*}[dict get $e drain]
    lead $gate  {*}[dict get $e gate]
    if {$source ne $body} { lead $source {*}[dict get $e source] }
    if {$p} {
        lead $body {*}[dict get $e body]
    } else {
        wire m1 0.4 $x [dict get $e bar] $x $floor
    }
}

# a level_shifter tile, mirrored on the left side
proc shifter {side name in out_h outb_h} {
    global tile_box tile_y floor
    set edge [expr {[lindex $tile_box 2] / 200.0}]
    set x [advance $side $edge 0]
    box 0 0 0 0
    getcell level_shifter
    identify $name
    if {$side < 0} {
        sideways
        move to [expr {[u $x] - [lindex $tile_box 2]}] [expr {[u $tile_y] + [lindex $tile_box 1]}]
    } else {
        move to [expr {[u $x] + [lindex $tile_box 0]}] [expr {[u $tile_y] + [lindex $tile_box 1]}]
    }
    select clear
    rect m1 [expr {$x - $edge + 0.2}] [expr {$floor - 0.5}] [expr {$x + $edge - 0.2}] [expr {$tile_y - 4.0}]
    foreach {net px} [list $in -3.0 $out_h 3.0 $outb_h -4.4 vdd 0.0 vddl 1.0] {
        if {$net ne ""} { lead3 $net [expr {$x + $side * $px}] [expr {$tile_y + 10.5}] }
    }
}

# ---- output stages -------------------------------------------------------------
# The phase current (15 to 20 mA peak at ff_hot, 1 mA mean) runs in plates:
# via columns on the lower half of each source stripe into a metal 2 plate,
# on the upper half of each drain stripe into a metal 2 plate, both doubled
# in metal 3. Each plate carries the whole current across its 2 um height.
# The NMOS's guard ring lies in an n-tap ring on vdd (the well 1 um out, 1.2 um
# wide), which collects the electrons its drain injects when the held phase is
# kicked below ground.

proc output {side name device w nf} {
    global floor
    set p [string match pfet* $device]
    set pitch 0.79
    set half [expr {$nf * $pitch / 2.0}]
    set x [advance $side [expr {$half + ($p ? 1.595 : 3.2)}] 1]
    place $name sky130_fd_pr__$device $x 0 0 w $w l 0.5 nf $nf guard 1 botc 0 viagb 100
    if {!$p} {
        set gx [expr {$half + 1.0}]
        set gy [expr {$w / 2.0 + 1.135}]
        foreach xr [nring [expr {$x - $gx}] -$gy [expr {$x + $gx}] $gy 1.0 0.45 0.375] {
            lead vdd $xr [expr {$gy + 1.0}]
        }
    }
    set bot [expr {-$w / 2.0 - ($p ? 0.18 : 0.155)}]
    set top [expr {$bot + $w}]
    set mid [expr {$bot + $w / 2.0}]
    set bar [expr {$bot - 0.655}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2} {
            set y1 [expr {$mid + 0.45}]
            set y2 [expr {$top - 0.15}]
        } else {
            set y1 [expr {$bot + 0.15}]
            set y2 [expr {$mid - 0.45}]
            wire m1 0.23 $sx $bar $sx $bot
        }
        rect m1 [expr {$sx - 0.13}] [expr {$y1 - 0.03}] [expr {$sx + 0.13}] [expr {$y2 + 0.03}]
        rect via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
    }
    set x1 [expr {$x - $half - 0.3}]
    set x2 [expr {$x + $half + 0.3}]
    set gy [expr {$top + ($p ? 0.205 : 0.16)}]
    rect m1 [expr {$x - $half + 0.165}] $gy [expr {$x + $half - 0.165}] [expr {$gy + 0.23}]

    # drains: plates and the phase strap up to the top edge
    set d1 [expr {$mid + 0.42}]
    set d2 [expr {$top - 0.12}]
    rect m2 $x1 $d1 $x2 $d2
    rect m3 $x1 $d1 $x2 $d2
    rect via2 [expr {$x1 + 0.1}] [expr {$d1 + 0.1}] [expr {$x2 - 0.1}] [expr {$d2 - 0.1}]
    return [dict create x $x x1 $x1 x2 $x2 s1 [expr {$bot + 0.12}] s2 [expr {$mid - 0.42}] \
        d1 $d1 d2 $d2 gate [list $x [expr {$gy + 0.23}]] bar $bar]
}

# a wide metal 3 strap from y up to a net's track, with a via array over
# the track's width
proc strap {net x y w} {
    global track_y track_reach track_w
    set yt [dict get $track_y $net]
    set h [expr {([dict exists $track_w $net] ? [dict get $track_w $net] : 0.6) / 2.0}]
    rect m3 [expr {$x - $w / 2.0}] $y [expr {$x + $w / 2.0}] [expr {$yt + $h}]
    rect via2 [expr {$x - $w / 2.0 + 0.1}] [expr {$yt - $h + 0.1}] [expr {$x + $w / 2.0 - 0.1}] [expr {$yt + $h - 0.1}]
    dict lappend track_reach $net [expr {$x - $w / 2.0 + 0.3}] [expr {$x + $w / 2.0 - 0.3}]
}

# ---- phase paths ---------------------------------------------------------------
# From the axis outwards: output stage, buffers, shifter, request gate, and
# the sensing inverter of the other phase, which feeds that request gate.

foreach {phase side supply clock enable other} {a -1 vdd pump_clk run_g b  b 1 vdd clk_b enable_b a} {
    set sense ph${other}_n_h

    # output PMOS, its sources strapped to the supply at the axis side
    set op [output $side out${phase}p pfet_g5v0d10v5 5 14]
    set near [expr {$side < 0 ? [dict get $op x2] : [dict get $op x1]}]
    set xs [expr {$near - $side * 1.4}]
    rect m2 [dict get $op x1] [dict get $op s1] [dict get $op x2] [dict get $op s2]
    rect m2 $near [dict get $op s1] [expr {$xs - $side * 1.0}] [dict get $op s2]
    rect m3 [dict get $op x1] [dict get $op s1] [dict get $op x2] [dict get $op s2]
    rect m3 $near [dict get $op s1] [expr {$xs - $side * 1.0}] [dict get $op s2]
    rect via2 [expr {[dict get $op x1] + 0.1}] [expr {[dict get $op s1] + 0.1}] \
              [expr {[dict get $op x2] - 0.1}] [expr {[dict get $op s2] - 0.1}]
    strap $supply $xs [dict get $op s1] 2.0
    lead drive_${phase}2 {*}[dict get $op gate]

    # output NMOS, its source plate down to the vss rail
    set on [output $side out${phase}n nfet_g5v0d10v5 6 14]
    rect m2 [dict get $on x1] [expr {$floor - 1.0}] [dict get $on x2] [dict get $on s2]
    lead drive_${phase}2 {*}[dict get $on gate]
    wire m1 0.4 [dict get $on x] [dict get $on bar] [dict get $on x] $floor

    # phase straps joined in the pin on the top edge
    foreach o [list $op $on] {
        set x [dict get $o x]
        rect m3 [expr {$x - 1.0}] [dict get $o d1] [expr {$x + 1.0}] $top
        rect via2 [expr {$x - 0.9}] [expr {[dict get $track_y ph$phase] - 0.2}] \
                  [expr {$x + 0.9}] [expr {[dict get $track_y ph$phase] + 0.2}]
        dict lappend track_reach ph$phase [expr {$x - 0.7}] [expr {$x + 0.7}]
    }
    set xp [dict get $op x]
    set xn [dict get $on x]
    pin ph$phase m3 [expr {min($xp, $xn) - 1.0}] [expr {$top - 2.0}] [expr {max($xp, $xn) + 1.0}] $top

    # buffers
    device $side buf${phase}2p pfet_g5v0d10v5 3  0.5 1 drive_${phase}2 drive_${phase}1 vdd vdd
    device $side buf${phase}2n nfet_g5v0d10v5 7  0.5 1 drive_${phase}2 drive_${phase}1 vss vss
    device $side buf${phase}1p pfet_g5v0d10v5 2  0.5 1 drive_${phase}1 drive_${phase}0 vdd vdd
    device $side buf${phase}1n nfet_g5v0d10v5 1  0.5 1 drive_${phase}1 drive_${phase}0 vss vss
    shifter $side shift$phase request_${phase}n drive_${phase}0 ""

    # request gate
    set q request_$phase
    device $side req${phase}ip pfet_01v8 1   0.25 1 $q      ${q}n   vddl   vddl
    device $side req${phase}in nfet_01v8 0.5 0.15 1 $q      ${q}n   vss    vss
    device $side req${phase}p1 pfet_01v8 1   0.25 1 ${q}n   $clock  vddl   vddl
    device $side req${phase}p2 pfet_01v8 1   0.25 1 ${q}n   $enable vddl   vddl
    device $side req${phase}p4 pfet_01v8 1   0.25 1 ${q}p   $q      vddl   vddl
    device $side req${phase}n1 nfet_01v8 1.5 0.15 1 ${q}n   $clock  ${q}1  vss
    device $side req${phase}n2 nfet_01v8 1.5 0.15 1 ${q}1   $enable ${q}2  vss
    device $side req${phase}n4 nfet_01v8 1.5 0.15 1 ${q}2   $q      vss    vss
    device $side req${phase}p3 pfet_g5v0d10v5 1 0.5 1 ${q}n $sense  ${q}p  vddl
    device $side req${phase}n3 nfet_g5v0d10v5 2 0.5 1 ${q}2 $sense  vss    vss

    # sensing inverter of the other phase
    device $side sen${other}p pfet_g5v0d10v5 0.5 3   1 $sense ph$other vdd vdd
    device $side sen${other}n nfet_g5v0d10v5 2   0.5 1 $sense ph$other vss vss
}

# ---- shared logic at the ends --------------------------------------------------

# run gated by active, and the header control, on the left
device -1 runp1 pfet_01v8 1   0.25 1 run_n run    vddl  vddl
device -1 runp2 pfet_01v8 1   0.25 1 run_n active vddl  vddl
device -1 runn1 nfet_01v8 1   0.15 1 run_n run    run_s vss
device -1 runn2 nfet_01v8 1   0.15 1 run_s active vss   vss
device -1 rungp pfet_01v8 1   0.25 1 run_g run_n  vddl  vddl
device -1 rungn nfet_01v8 0.5 0.15 1 run_g run_n  vss   vss
shifter -1 shifto active "" off_h0
device -1 bufo1p pfet_g5v0d10v5 2 0.5 1 off_h1 off_h0 vdd vdd
device -1 bufo1n nfet_g5v0d10v5 1 0.5 1 off_h1 off_h0 vss vss
device -1 bufo2p pfet_g5v0d10v5 4 0.5 1 off_h  off_h1 vdd vdd
device -1 bufo2n nfet_g5v0d10v5 2 0.5 1 off_h  off_h1 vss vss

# inverted clock and phase b enable on the right
device 1 clkbp pfet_01v8 1   0.25 1 clk_b     pump_clk  vddl     vddl
device 1 clkbn nfet_01v8 0.5 0.15 1 clk_b     pump_clk  vss      vss
device 1 enbp1 pfet_01v8 1   0.25 1 enable_bn run_g     vddl     vddl
device 1 enbp2 pfet_01v8 2   0.25 1 enable_bn pump_clk  enable_s vddl
device 1 enbp3 pfet_01v8 2   0.25 1 enable_s  enable_b  vddl     vddl
device 1 enbn1 nfet_01v8 1   0.15 1 enable_bn pump_clk  enable_d vss
device 1 enbn2 nfet_01v8 1   0.15 1 enable_bn enable_b  enable_d vss
device 1 enbn3 nfet_01v8 1   0.15 1 enable_d  run_g     vss      vss
device 1 enbip pfet_01v8 1   0.25 1 enable_b  enable_bn vddl     vddl
device 1 enbin nfet_01v8 0.5 0.15 1 enable_b  enable_bn vss      vss

# ---- pins, tracks and the substrate ring ---------------------------------------

set left  [expr {-[dict get $cursor -1] - 2.0}]
set right [expr {[dict get $cursor 1] + 2.0}]
set x [expr {$left - 1.0}]
foreach net {vddl pump_clk run active off_h} {
    set x [expr {$x - 1.5}]
    lead3 $net $x $top
    pin $net m3 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top
}
set left [expr {$x - 2.0}]

# supply pin over the axis, on the vdd rail
set yv [dict get $track_y vdd]
rect m3 -1.5 [expr {$yv - 2.0}] 1.5 $top
rect via2 -1.4 [expr {$yv - 1.9}] 1.4 [expr {$yv + 1.9}]
pin vdd m3 -1.5 [expr {$top - 2.0}] 1.5 $top

tracks

rail_ring $left $floor $right $top

close_block clock_driver
quit -noprompt
