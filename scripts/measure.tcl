# ------------------------------------------------------------------------------
# measure.tcl  waveform measurements for the bench post scripts
# ------------------------------------------------------------------------------
# Waveforms come from ngspice's wrdata with wr_singlescale and wr_vecnames set:
# one header line of names, then one time column and one column a vector.

namespace eval measure {
    namespace export read_wave column crossing mean extrema last_outside
}

proc measure::error {message} {
    return -code error "measure: $message"
}

# read a wrdata file into a dict: names -> list of columns, and each column
proc measure::read_wave {path} {
    if {![file readable $path]} { measure::error "no waveform file $path" }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} { measure::error "$path holds fewer than two points" }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} { measure::error "$path has no vector names in its first line" }
    foreach name $names { set column($name) {} }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} { measure::error "$path line $row has [llength $values] values, expected $width" }
        foreach name $names value $values {
            if {![string is double -strict $value] || [catch {expr {abs($value) <= 1e308}} finite] || !$finite} {
                measure::error "$path line $row: '$value' is not a number"
            }
            lappend column($name) $value
        }
    }

    set wave [dict create names $names]
    foreach name $names { dict set wave $name $column($name) }
    return $wave
}

proc measure::column {wave name} {
    if {![dict exists $wave $name] || $name eq "names"} {
        measure::error "no vector '$name' (have: [dict get $wave names])"
    }
    return [dict get $wave $name]
}

# time at which v crosses level in direction rise or fall, at or after from;
# the count-th such crossing; "" when there is none
proc measure::crossing {times values level direction {from 0.0} {count 1}} {
    if {$direction ni {rise fall}} { measure::error "direction must be rise or fall, not '$direction'" }
    if {[llength $times] != [llength $values]} { measure::error "time and value lengths differ" }
    set seen 0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 >= $from} {
            set hit [expr {$direction eq "rise" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)}]
            if {$hit} {
                set at [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
                if {$at >= $from && [incr seen] == $count} { return $at }
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return ""
}

# linear value of a waveform at time t
proc measure::value_at {times values t} {
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    if {$t <= $t0} { return $v0 }
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t <= $t1} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# the samples in [start, stop], with the end points interpolated
proc measure::window {times values start stop} {
    if {$stop <= $start} { measure::error "empty window $start to $stop" }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        measure::error "window $start to $stop lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set t_out [list $start]
    set v_out [list [measure::value_at $times $values $start]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend t_out $t
            lappend v_out $v
        }
    }
    lappend t_out $stop
    lappend v_out [measure::value_at $times $values $stop]
    return [list $t_out $v_out]
}

# time-weighted mean over [start, stop]
proc measure::mean {times values start stop} {
    lassign [measure::window $times $values $start $stop] t_in v_in
    set area 0.0
    set t0 [lindex $t_in 0]
    set v0 [lindex $v_in 0]
    foreach t1 [lrange $t_in 1 end] v1 [lrange $v_in 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set t0 $t1
        set v0 $v1
    }
    return [expr {$area / ($stop - $start)}]
}

# lowest and highest value over [start, stop]
proc measure::extrema {times values start stop} {
    lassign [measure::window $times $values $start $stop] t_in v_in
    set low [lindex $v_in 0]
    set high $low
    foreach v $v_in {
        if {$v < $low} { set low $v }
        if {$v > $high} { set high $v }
    }
    return [list $low $high]
}

# last time in [start, stop] at which v lies outside [low, high]; the time it
# entered the band for good. start when it never leaves, "" when it ends outside
proc measure::last_outside {times values low high start stop} {
    lassign [measure::window $times $values $start $stop] t_in v_in
    set v_end [lindex $v_in end]
    if {$v_end < $low || $v_end > $high} { return "" }
    set entered $start
    set t0 [lindex $t_in 0]
    set v0 [lindex $v_in 0]
    foreach t1 [lrange $t_in 1 end] v1 [lrange $v_in 1 end] {
        if {($v0 < $low && $v1 >= $low)} {
            set entered [expr {$t0 + ($low - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
        } elseif {($v0 > $high && $v1 <= $high)} {
            set entered [expr {$t0 + ($high - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $entered
}
