# ------------------------------------------------------------------------------
# post_driver.tcl  phase levels of the driver bench
# ------------------------------------------------------------------------------
# usage: tclsh scripts/post_driver.tcl [RUN_FOLDER]   (default $SIGNOFF_DIR)
source [file join [file dirname [info script]] measure.tcl]

namespace eval driver {
    variable phases {pha phb}
}

# Low stretches of a phase, as sample index pairs. A stretch opens where the
# phase falls through 10% of vdd after it was above 90%, and closes at its
# last rise through 10% before it next reaches 90%, so a kick that crosses
# 10% and falls back stays inside. A stretch still open at the end of the run
# closes there, and the phase's start before its first rise is not one.
proc driver::low_stretches {values low high} {
    set stretches {}
    set state [expr {[lindex $values 0] >= $high ? "high" : "unknown"}]
    set opened -1
    set closed -1
    set index 0
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        incr index
        if {$state ne "low" && $value >= $high} {
            set state high
        } elseif {$state eq "high" && $previous > $low && $value <= $low} {
            set state low
            set opened $index
            set closed -1
        } elseif {$state eq "low"} {
            if {$previous < $low && $value >= $low} {
                set closed [expr {$index - 1}]
            } elseif {$previous >= $low && $value < $low} {
                set closed -1
            }
            if {$value >= $high} {
                if {$closed < 0} { set closed [expr {$index - 1}] }
                lappend stretches [list $opened $closed]
                set state high
            }
        }
        set previous $value
    }
    if {$state eq "low"} {
        lappend stretches [list $opened [expr {$closed < 0 ? $index : $closed}]]
    }
    return $stretches
}

# Highest sample of a phase while low. The fall into a stretch and the rise
# out of it pass through 10% by definition, so each stretch is trimmed to run
# from the first minimum after the fall to the last minimum before the rise.
proc driver::low_max {times values low high} {
    set last [expr {[llength $values] - 1}]
    set best ""
    set best_time ""
    foreach stretch [driver::low_stretches $values $low $high] {
        lassign $stretch first final
        while {$first < $final && [lindex $values $first+1] <= [lindex $values $first]} { incr first }
        if {$final < $last} {
            while {$final > $first && [lindex $values $final-1] <= [lindex $values $final]} { incr final -1 }
        }
        for {set index $first} {$index <= $final} {incr index} {
            set value [lindex $values $index]
            if {$best eq "" || $value > $best} {
                set best $value
                set best_time [lindex $times $index]
            }
        }
    }
    if {$best eq ""} { measure::error "phase never falls from above 90% to below 10% of vdd" }
    return [list $best $best_time]
}

# lowest and highest sample, each with its time
proc driver::extremes {times values} {
    set low [lindex $values 0]
    set high $low
    set low_time [lindex $times 0]
    set high_time $low_time
    foreach t $times v $values {
        if {$v < $low} {
            set low $v
            set low_time $t
        }
        if {$v > $high} {
            set high $v
            set high_time $t
        }
    }
    return [list $low $low_time $high $high_time]
}

proc driver::figures {wave} {
    variable phases
    set time [measure::column $wave time]
    set supply [measure::column $wave v(vdd)]
    set vdd [measure::mean $time $supply [lindex $time 0] [lindex $time end]]
    if {$vdd < 1.0} { measure::error "vdd is not up (mean $vdd V)" }
    set low  [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]

    set result [dict create]
    foreach phase $phases {
        set values [measure::column $wave v($phase)]
        lassign [driver::low_max $time $values $low $high] low_max low_max_time
        lassign [driver::extremes $time $values] minimum minimum_time maximum maximum_time

        # above the supply node at the same time, for the PMOS drain over its well
        set over ""
        set over_time ""
        foreach t $time v $values s $supply {
            if {$over eq "" || $v - $s > $over} {
                set over [expr {$v - $s}]
                set over_time $t
            }
        }

        dict set result ${phase}_low_max_v   $low_max
        dict set result ${phase}_low_max_ns  [expr {$low_max_time * 1e9}]
        dict set result ${phase}_min_v       $minimum
        dict set result ${phase}_min_ns      [expr {$minimum_time * 1e9}]
        dict set result ${phase}_max_v       $maximum
        dict set result ${phase}_max_ns      [expr {$maximum_time * 1e9}]
        dict set result ${phase}_over_vdd_v  $over
        dict set result ${phase}_over_vdd_ns [expr {$over_time * 1e9}]
    }

    # worst of the two phases
    set a [dict get $result pha_low_max_v]
    set b [dict get $result phb_low_max_v]
    dict set result low_max_phase [expr {$b > $a ? "phb" : "pha"}]
    dict set result low_max_v [expr {max($a, $b)}]
    set a [dict get $result pha_min_v]
    set b [dict get $result phb_min_v]
    dict set result below_vss_phase [expr {$b < $a ? "phb" : "pha"}]
    dict set result below_vss_v [expr {-min($a, $b)}]
    set a [dict get $result pha_over_vdd_v]
    set b [dict get $result phb_over_vdd_v]
    dict set result over_vdd_phase [expr {$b > $a ? "phb" : "pha"}]
    dict set result over_vdd_v [expr {max($a, $b)}]
    return $result
}

proc driver::print {result} {
    variable phases
    foreach phase $phases {
        foreach figure {low_max_v low_max_ns min_v min_ns max_v max_ns over_vdd_v over_vdd_ns} {
            set name ${phase}_$figure
            puts [format "%s = %.6g" $name [dict get $result $name]]
        }
    }
    foreach name {low_max_v below_vss_v over_vdd_v} {
        puts [format "%s = %.6g" $name [dict get $result $name]]
    }

    set below [dict get $result below_vss_phase]
    set over  [dict get $result over_vdd_phase]
    set kick  [dict get $result low_max_phase]
    puts [format "worst: %s %.3f V below ground at %.2f ns, %s %.3f V over vdd at %.2f ns, %s %.3f V while low at %.2f ns" \
        $below [dict get $result below_vss_v] [dict get $result ${below}_min_ns] \
        $over [dict get $result over_vdd_v] [dict get $result ${over}_over_vdd_ns] \
        $kick [dict get $result low_max_v] [dict get $result ${kick}_low_max_ns]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]}]
    if {[catch {driver::print [driver::figures [measure::read_wave [file join $folder driver.dat]]]} message]} {
        puts stderr "post_driver: $message"
        exit 1
    }
}
