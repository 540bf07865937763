# ------------------------------------------------------------------------------
# fit.tcl  model parameters from the block runs' figures
# ------------------------------------------------------------------------------
# Units are SI throughout: V, A, Ohm, F, s.

namespace eval fit {
    namespace export pump_dc pump_current internal_charge discharge_resistance
}

proc fit::error {message} {
    return -code error "fit: $message"
}

proc fit::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        fit::error "$name must be a positive number, not '$value'"
    }
}

# open-circuit voltage and output resistance from two settled loads
# Each load is {vout iout}, iout being all the current the output delivers.
proc fit::pump_dc {light heavy} {
    lassign $light v1 i1
    lassign $heavy v2 i2
    if {$i2 <= $i1} { fit::error "the heavier load draws no more current ($i1 A, then $i2 A)" }
    if {$v2 >= $v1} { fit::error "the output does not fall under load ($v1 V, then $v2 V)" }
    set rout [expr {($v1 - $v2) / ($i2 - $i1)}]
    return [dict create voc [expr {$v1 + $i1 * $rout}] rout $rout]
}

# mean pump current while the output rises from v1 at t1 to v2 at t2 with all
# of ctotal on it, and the level halfway; returns {level current}
proc fit::pump_current {ctotal rdiv isink v1 t1 v2 t2} {
    foreach name {ctotal rdiv} { fit::positive $name [set $name] }
    if {$t2 <= $t1 || $v2 <= $v1} { fit::error "the crossings must rise in time and level" }
    set level [expr {0.5 * ($v1 + $v2)}]
    return [list $level [expr {$ctotal * ($v2 - $v1) / ($t2 - $t1) + $isink + $level / $rdiv}]]
}

# source line through two points {level current} of a pump's output
proc fit::line {lower upper} {
    lassign $lower v1 i1
    lassign $upper v2 i2
    if {$v2 <= $v1} { fit::error "the points must be given in rising level ($v1 V, then $v2 V)" }
    if {$i2 >= $i1} { fit::error "the current does not fall as the level rises ($i1 A, then $i2 A)" }
    set rout [expr {($v2 - $v1) / ($i1 - $i2)}]
    return [dict create voc [expr {$v1 + $i1 * $rout}] rout $rout]
}

# three whole-volt levels, 1 V apart, that the output climbs once the pump
# runs: from 2 V, or from the first whole volt above what the header gives
proc fit::climb {vstart} {
    if {![string is double -strict $vstart] || $vstart < 0} {
        fit::error "the header's level must be a number of at least 0 V, not '$vstart'"
    }
    set first [expr {max(2, int(floor($vstart)) + 1)}]
    return [list $first [expr {$first + 1}] [expr {$first + 2}]]
}

# settled level and time constant of a source voc behind rout, loaded by a
# resistor rdiv and a constant sink isink
proc fit::thevenin {voc rout rdiv isink} {
    set conductance [expr {1.0 / $rout + 1.0 / $rdiv}]
    return [list [expr {($voc / $rout - $isink) / $conductance}] $conductance]
}

# whole capacitance that the pump charges while the output rises from v1 at
# t1 to v2 at t2, and the part of it inside the pump (review R9)
proc fit::internal_charge {voc rout rdiv isink v1 t1 v2 t2 cout} {
    foreach name {rout rdiv cout} { fit::positive $name [set $name] }
    if {$t2 <= $t1 || $v2 <= $v1} { fit::error "the crossings must rise in time and level" }
    lassign [fit::thevenin $voc $rout $rdiv $isink] settled conductance
    if {$settled <= $v2} { fit::error "the pump settles at $settled V, below the crossing at $v2 V" }
    set ctotal [expr {($t2 - $t1) * $conductance / log(($settled - $v1) / ($settled - $v2))}]
    return [dict create ctotal $ctotal cint [expr {$ctotal - $cout}] settled $settled]
}

# time for a capacitance c to fall from v0 to level through a resistor r,
# while a sink isink also draws from it
proc fit::fall_time {c r isink v0 level} {
    set offset [expr {$isink * $r}]
    return [expr {$r * $c * log(($v0 + $offset) / ($level + $offset))}]
}

# discharge path resistance that gives the measured fall time, with the
# divider and the sink still on the output
proc fit::discharge_resistance {c rdiv isink v0 level tfall} {
    foreach name {c rdiv tfall} { fit::positive $name [set $name] }
    if {$v0 <= $level} { fit::error "the output starts at $v0 V, not above $level V" }
    set low 1.0
    set high [expr {1e3 * $rdiv}]
    set parallel [expr {1.0 / (1.0 / $high + 1.0 / $rdiv)}]
    if {[fit::fall_time $c $parallel $isink $v0 $level] < $tfall} {
        fit::error "the divider and sink alone fall faster than $tfall s"
    }

    # bisection in log scale, 60 halvings
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set parallel [expr {1.0 / (1.0 / $middle + 1.0 / $rdiv)}]
        if {[fit::fall_time $c $parallel $isink $v0 $level] > $tfall} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}
