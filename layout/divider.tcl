# ------------------------------------------------------------------------------
# divider.tcl  draws the output divider and its discharge stack
# ------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/divider.tcl
# Writes build/layout/divider.gds, its cells in build/layout/divider/.
# The level_shifter tile is read from its GDS, as in clock_driver.tcl.
# Coordinates are in um; x grows to the right, y upwards, the string's row
# centred on the origin.

source [file join [file dirname [file normalize [info script]]] paint.tcl]

set tile_box [open_block divider]

# ---- string ------------------------------------------------------------------
# One row of 114 res_high_po units, r0 up, a dummy at each end. Column c
# (0 to 113) lies at x = (c - 56.5) * pitch. The 15 units from vss to fb
# stand in the columns below, in pairs about the row's middle with one unit
# in column 56, so their centroid lies half a pitch from the row's. The
# others fill the remaining columns in order, vout's unit in column 1.

set pitch   1.17
set columns 114
set tap     15
set units   112
set bottom_columns {108 101 94 86 79 71 64 56 49 42 34 27 19 12 5}

proc column_x {c} { global pitch; return [expr {($c - 56.5) * $pitch}] }

place row sky130_fd_pr__res_high_po_0p69 0 0 0 w 0.69 l 33.0 nx $columns \
    viagb 100 viagt 100

# unit number to column
set column {}
set taken {}
set index $tap
foreach c [lrange $bottom_columns 0 [expr {$tap - 1}]] {
    dict set column $index $c
    lappend taken $c
    incr index -1
}
set index $units
for {set c 1} {$c <= $units} {incr c} {
    if {$c in $taken} continue
    dict set column $index $c
    incr index -1
}

# ---- channel over the row ------------------------------------------------------
# Each unit has two metal 2 leads into the channel: a stub from its top
# contact (r0, at x - 0.16) and a riser from its bottom contact (r1, at
# x + 0.33) that runs up over its own body. Every unit and dummy carries a
# riser, so all see the same metal above them. A link joins one unit's riser
# to the next unit's stub on a metal 3 track. Neighbouring links overlap at
# their shared column, so the links alternate between two tracks.

set pad_y   17.5
set ring_y  19.26
set track   {top_even 20.3 top_odd 21.3 bottom_even 22.3 bottom_odd 23.3 end 24.3}

# a via2 narrow enough for a stub beside a riser
proc small_via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stub {c y} {
    set x [expr {[column_x $c] - 0.16}]
    wire m2 0.2 $x $::pad_y $x $y
    small_via2 $x $y
    return $x
}

proc riser {c {y ""}} {
    set x [expr {[column_x $c] + 0.33}]
    set top [expr {$y eq "" ? 18.8 : $y}]
    wire m2 0.2 $x -$::pad_y $x $top
    if {$y ne ""} { small_via2 $x $y }
    return $x
}

# contact vias at both ends of every unit, the lower one joined to its riser
for {set c 0} {$c < $columns} {incr c} {
    set x [column_x $c]
    stripe_via [expr {$x + 0.16}] -$pad_y
    rect m2 [expr {$x + 0.03}] [expr {-$pad_y - 0.16}] [expr {$x + 0.43}] [expr {-$pad_y + 0.16}]
    stripe_via [expr {$x - 0.16}] $pad_y
}

# link from unit k's riser to unit k - 1's stub; returns the link's middle
proc link {k name} {
    global column track
    set y [dict get $track $name]
    set x1 [riser [dict get $column $k] $y]
    set x2 [stub [dict get $column [expr {$k - 1}]] $y]
    wire m3 0.33 [expr {min($x1, $x2) - 0.165}] $y [expr {max($x1, $x2) + 0.165}] $y
    return [list [expr {($x1 + $x2) / 2.0}] $y]
}

set node {}
for {set k $units} {$k > $tap + 1} {incr k -1} {
    dict set node [expr {$k - 1}] [link $k [expr {$k % 2 ? "top_odd" : "top_even"}]]
}
dict set node $tap [link [expr {$tap + 1}] end]
for {set k $tap} {$k > 1} {incr k -1} {
    dict set node [expr {$k - 1}] [link $k [expr {$k % 2 ? "bottom_odd" : "bottom_even"}]]
}

# vout on the end track, led left to the discharge stack
set vout_y [dict get $track end]
set vout_x [stub [dict get $column $units] $vout_y]

# dummies and the risers that lead nowhere; unit 1's bottom and both dummies
# are tied to the row's guard ring
foreach c [list 0 [dict get $column 1] [expr {$columns - 1}]] { riser $c }
foreach c [list 0 [expr {$columns - 1}]] {
    set x [column_x $c]
    rect m1 [expr {$x - 0.295}] [expr {$pad_y + 1.0}] [expr {$x + 0.295}] $ring_y
    rect m1 [expr {$x - 0.295}] -$ring_y [expr {$x + 0.295}] [expr {-$pad_y - 1.0}]
}
set x [column_x [dict get $column 1]]
rect m1 [expr {$x - 0.295}] -$ring_y [expr {$x + 0.295}] [expr {-$pad_y - 1.0}]

# ---- compensation --------------------------------------------------------------
# Each MIM sits over its segment of the string, its top plate on the left
# (the higher node) and its bottom plate's metal 4 strip on the right. Metal 4
# drops from each plate land on the segment's end links. The fb MIM stands
# right of the row, its bottom plate led to the ring.

set mim_y 37.6
set segments {
    comp4 88  112 16.1
    comp3 64  88  21.9
    comp2 39  64  20.1
    comp1 15  39  18.1
}
set fb_side 15.5

# metal 4 from a plate edge at x to a node's link
proc drop {x index} {
    global node mim_y
    lassign [dict get $node $index] xn yn
    wire m4 1.0 $x $mim_y $xn $mim_y
    wire m4 1.0 $xn [expr {$mim_y + 0.5}] $xn [expr {$yn - 0.3}]
    via via3 $xn $yn
}
dict set node $units [list [expr {$vout_x - 2.5}] $vout_y]

foreach {name low high side} $segments {
    set xc [expr {([column_x [dict get $column [expr {$low + 1}]]] + [column_x [dict get $column $high]]) / 2.0 + 0.5}]
    place $name sky130_fd_pr__cap_mim_m3_1 $xc $mim_y 0 w $side l $side
    drop [expr {$xc - $side / 2.0 - 0.1}] $high
    drop [expr {$xc + $side / 2.0 + 0.67}] $low
}

set fb_x [lindex [dict get $node $tap] 0]
set xc [expr {$fb_x + 2.5 + $fb_side / 2.0 + 0.93}]
place comp_fb sky130_fd_pr__cap_mim_m3_1 $xc $mim_y 0 w $fb_side l $fb_side
drop [expr {$xc - $fb_side / 2.0 - 0.1}] $tap
set fb_strip [expr {$xc + $fb_side / 2.0 + 0.67}]

# ---- discharge stack -----------------------------------------------------------
# Left of the row, from the outside in: the level shifter, the lower and
# upper switches and the 10 kOhm. vout and dis_drain reach 9.36 V. Only the
# upper switch's drain and the resistor's poly carry them. Both stand more
# than 10 um from the shifter's n-wells (nwell.8 asks 2 um of a
# high-voltage well), and the upper switch 3.9 um from the lower one.

set limit_x -71.5
set row_y   -12.0
set floor   -25.9
set track_y {discharge_h 0.5 discharge 1.5 vdd 2.5 vddl 3.5}
set track_reach {}

place dis_limit sky130_fd_pr__res_high_po_1p41 $limit_x 0 0 w 1.41 l 42.2 \
    viagb 100 viagt 100

set top_switch [fet dis_top nfet_g5v0d10v5 -77.0 $row_y 2 0.5 1 0 0]
set bottom_switch [fet dis_bot nfet_g5v0d10v5 -82.0 $row_y 2 0.5 1 0 1]
lead vdd {*}[dict get $top_switch gate]
lead discharge_h {*}[dict get $bottom_switch gate]
foreach {e x} [list $top_switch -77.0 $bottom_switch -82.0] {
    wire m1 0.4 $x [dict get $e bar] $x $floor
}

# dis_mid between the switches, dis_drain down to the resistor's lower end
lassign [dict get $bottom_switch drain] x1 y1
lassign [dict get $top_switch source] x2 y2
wire m2 0.32 $x1 $y1 $x2 $y2
lassign [dict get $top_switch drain] x1 y1
wire m2 0.4 $x1 $y1 [expr {$limit_x + 0.2}] $y1
wire m2 0.4 $limit_x [expr {$y1 + 0.2}] $limit_x -22.1
via via1 $limit_x -22.1

# vout from the row to the resistor's upper end
wire m3 0.4 [expr {$limit_x - 0.3}] $vout_y $vout_x $vout_y
via via1 $limit_x 22.1
wire m2 0.5 $limit_x 22.1 $limit_x $vout_y
via via2 $limit_x $vout_y

# level shifter tile
set shifter_x -100.0
box 0 0 0 0
getcell level_shifter
identify shift
move to [expr {[u $shifter_x] + [lindex $tile_box 0]}] [expr {[u $row_y] + [lindex $tile_box 1]}]
select clear
set edge [expr {[lindex $tile_box 2] / 200.0}]
rect m1 [expr {$shifter_x - $edge + 0.2}] [expr {$floor - 0.5}] [expr {$shifter_x + $edge - 0.2}] [expr {$row_y - 4.0}]
foreach {net dx} {discharge -3.0 discharge_h 3.0 vdd 0.0 vddl 1.0} {
    lead3 $net [expr {$shifter_x + $dx}] [expr {$row_y + 10.5}]
}

# ---- substrate ring and pins ---------------------------------------------------
# The row's and the resistor's guard rings are substrate taps with metal 1
# over them; each is strapped to the block's ring below it.

set left  -118.0
set right [expr {$fb_strip + 3.0}]
set top   [expr {$mim_y + 13.0}]
set bottom [expr {$floor - 0.6}]

foreach net {discharge vdd vddl} { dict lappend track_reach $net [expr {$left + 2.0}] }
tracks
foreach net {discharge vdd vddl} {
    set y [dict get $track_y $net]
    pin $net m2 [expr {$left + 1.7}] [expr {$y - 0.3}] [expr {$left + 2.3}] [expr {$y + 0.3}]
}

pring $left $bottom $right $top 0.6
foreach x {-60.0 -20.0 20.0 60.0} {
    rect m1 [expr {$x - 0.5}] $floor [expr {$x + 0.5}] -19.0
}
rect m1 [expr {$limit_x - 0.5}] $floor [expr {$limit_x + 0.5}] -23.5

# fb MIM's bottom plate to the ring on the right
wire m4 1.0 $fb_strip $mim_y [expr {$right - 0.3}] $mim_y
stack via1 via3 [expr {$right - 0.3}] $mim_y

pin vout m3 [expr {$limit_x - 0.3}] [expr {$vout_y - 0.2}] [expr {$limit_x + 0.3}] [expr {$vout_y + 0.2}]
lassign [dict get $node $tap] x y
pin fb m4 [expr {$x - 0.5}] [expr {$mim_y - 0.5}] [expr {$x + 0.5}] [expr {$mim_y + 0.5}]
pin vss m1 $left $bottom $right [expr {$bottom + 0.6}]

close_block divider
quit -noprompt
