# ------------------------------------------------------------------------------
# divider.tcl  types out divider.spice, the output divider
# ------------------------------------------------------------------------------
# The string is 112 equal res_high_po units, too regular to write by hand.
# Usage: tclsh spice/divider.tcl ?output?   (default spice/divider.spice)

set output [expr {[llength $argv] ? [lindex $argv 0] : [file join [file dirname [info script]] divider.spice]}]

# string
set units      112
set tap        15
set unit_w     0.69
set unit_l     33.0

# discharge current limit
set limit_w    1.41
set limit_l    42.2

# compensation: segment {bottom top} in units and MIM side in um, bottom first
set segments {
    {15  39  18.1}
    {39  64  20.1}
    {64  88  21.9}
    {88  112 16.1}
}
set bottom_side 15.5

# ---- helpers ----

proc node {index} {
    global units tap
    if {$index == 0}      { return vss }
    if {$index == $tap}   { return fb }
    if {$index == $units} { return vout }
    return [format string_%03d $index]
}

proc resistor_ohm {width length} {
    # res_high_po: 325 Ohm/sq on the length grown by 0.247 um, and one head
    return [expr {325.0 * ($length + 0.247) / $width + 345.8 / ($width + 0.156)}]
}

proc mim_ff {side} {
    # kit MIM: 2 fF/um2 on the drawn size grown by 0.15 um
    return [expr {2.0 * ($side + 0.15) * ($side + 0.15)}]
}

# ---- netlist ----

set lines {}
lappend lines {* ------------------------------------------------------------------------------}
lappend lines {* divider.spice  output divider, compensation and discharge switch}
lappend lines {* ------------------------------------------------------------------------------}
lappend lines {* Typed out by spice/divider.tcl: change that script and run it again.}
lappend lines {}
lappend lines {.subckt divider vdd vddl vss vout fb discharge}
lappend lines {}
lappend lines {* discharge at VDD level}
lappend lines {Xshift     vddl      vdd          vss      discharge  discharge_h  discharge_hb  level_shifter}
lappend lines {}
lappend lines {* discharge stack}
lappend lines {* The upper gate sits at VDD, so while off the lower device holds VDD less a}
lappend lines {* threshold and the upper one the rest (7 V at 9.4 V out). The series resistor}
lappend lines {* keeps the upper device from carrying a high current at a high drain voltage,}
lappend lines {* a hot-carrier and snapback hazard: it peaks at about 0.5 mA and 4 V.}
lappend lines [format {Xdis_limit vout      dis_drain    vss  sky130_fd_pr__res_high_po w=%s l=%s  $ %.1f kOhm} \
    $limit_w $limit_l [expr {[resistor_ohm $limit_w $limit_l] / 1e3}]]
lappend lines {Xdis_top   dis_drain vdd          dis_mid  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.08 as=1.08 pd=5.08 ps=5.08  $ 60 pF to 3.6 V in 0.9 us}
lappend lines {Xdis_bot   dis_mid   discharge_h  vss      vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.08 as=1.08 pd=5.08 ps=5.08  $ same size as the upper one}
lappend lines {}

set unit_ohm [resistor_ohm $unit_w $unit_l]
lappend lines [format {* string, %d units of %.1f kOhm, tap %d units up} $units [expr {$unit_ohm / 1e3}] $tap]
lappend lines {* Units are equal and drawn the same way round (r0 up), so the ratio is a count}
lappend lines {* and follows neither the resistor corner nor temperature.}
for {set i $units} {$i > 0} {incr i -1} {
    lappend lines [format {Xr%03d  %-10s %-10s vss  sky130_fd_pr__res_high_po w=%s l=%s} \
        $i [node $i] [node [expr {$i - 1}]] $unit_w $unit_l]
}
lappend lines {}

lappend lines {* compensation}
lappend lines {* Each MIM spans one segment (top plate up) and stays under 2.2 V at 9.4 V out.}
lappend lines {* The values balance every capacitance of the drawn string as extracted:}
lappend lines {* resistor bodies, plates, wiring and the comparator gate. Simulated as this}
lappend lines {* schematic alone, without the wiring, the divider is overcompensated.}
set number 0
foreach segment $segments {
    lassign $segment low high side
    incr number
    lappend lines [format {Xcomp%d     %-10s %-10s sky130_fd_pr__cap_mim_m3_1 w=%s l=%s  $ %.0f fF, %d units} \
        $number [node $high] [node $low] $side $side [mim_ff $side] [expr {$high - $low}]]
}
lappend lines [format {Xcomp_fb   fb         vss        sky130_fd_pr__cap_mim_m3_1 w=%s l=%s  $ %.0f fF} \
    $bottom_side $bottom_side [mim_ff $bottom_side]]
lappend lines {}

lappend lines {.ends divider}

set channel [open $output w]
puts $channel [join $lines \n]
close $channel
