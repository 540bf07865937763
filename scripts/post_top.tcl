# ------------------------------------------------------------------------------
# post_top.tcl  figures of the top bench from its waveforms
# ------------------------------------------------------------------------------
# usage: tclsh scripts/post_top.tcl [RUN_FOLDER]   (default $SIGNOFF_DIR)
source [file join [file dirname [info script]] measure.tcl]

namespace eval top {
    # printed where a measure finds nothing, so the row fails rather than goes blank
    variable missing 999
    variable window_us  5.0
    variable settle_band 0.02
    variable discharge_level_v 3.6

    # ratings of the checked voltages, V: MIM, 5 V MOS gate and drain, wells
    variable ratings {mim 5.0 gate 5.5 drain 10.5 well 10.5}

    # junction classes of benches/junctions.inc, in print order
    variable junction_classes {lift header pull clamp substrate pass}
}

# lines "CLASS DEVICE VOLTS" of a stress or junction file, each checked
proc top::records {path kind classes} {
    if {![file readable $path]} { measure::error "no $kind file $path" }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set records {}
    foreach line $lines {
        if {[llength $line] != 3} { measure::error "$kind line '$line' is not CLASS DEVICE VOLTS" }
        lassign $line class device volts
        if {$class ni $classes} { measure::error "unknown $kind class '$class' of $device" }
        if {![string is double -strict $volts] || [catch {expr {abs($volts) <= 1e308}} finite] || !$finite} {
            measure::error "$kind value '$volts' of $device is not a number"
        }
        lappend records [list $class $device $volts]
    }
    return $records
}

# worst device voltage as a share of its rating
proc top::stress {path} {
    variable ratings
    set worst -1.0
    set worst_label ""
    foreach record [top::records $path stress [dict keys $ratings]] {
        lassign $record class label volts
        set share [expr {abs($volts) / [dict get $ratings $class] * 100.0}]
        if {$share > $worst} {
            set worst $share
            set worst_label "$class $label"
        }
    }
    return [list $worst $worst_label]
}

# largest signed forward bias of each junction class: a dict of class ->
# {volts device}
proc top::junctions {path} {
    variable junction_classes
    set worst [dict create]
    foreach record [top::records $path junction $junction_classes] {
        lassign $record class device volts
        if {![dict exists $worst $class] || $volts > [lindex [dict get $worst $class] 0]} {
            dict set worst $class [list $volts $device]
        }
    }
    foreach class $junction_classes {
        if {![dict exists $worst $class]} { measure::error "$path has no $class junction" }
    }
    return $worst
}

proc top::print_junctions {worst} {
    variable junction_classes
    foreach class $junction_classes {
        lassign [dict get $worst $class] volts device
        puts [format "junction_%s_v = %.6g" $class $volts]
    }
    foreach class $junction_classes {
        lassign [dict get $worst $class] volts device
        puts [format "largest forward bias, %s: %s at %.3f V" $class $device $volts]
    }
}

# enable and disable times, and the logic threshold from the enable swing
proc top::edges {time en} {
    lassign [measure::extrema $time $en [lindex $time 0] [lindex $time end]] en_low en_high
    if {$en_high - $en_low < 1.0} { measure::error "en never switches (swing [expr {$en_high - $en_low}] V)" }
    set half [expr {0.5 * ($en_low + $en_high)}]

    set t_enable [measure::crossing $time $en $half rise]
    if {$t_enable eq ""} { measure::error "en never rises" }
    set t_disable [measure::crossing $time $en $half fall $t_enable]
    if {$t_disable eq ""} { measure::error "en never falls after it rises" }
    return [list $t_enable $t_disable $half]
}

# figures from one run: en, ready and vout in volts, pwr in watts, the sink's
# current i(vsink) in amperes, time in s
proc top::figures {wave} {
    variable missing
    variable window_us
    variable settle_band
    variable discharge_level_v

    set time  [measure::column $wave time]
    set en    [measure::column $wave v(en)]
    set ready [measure::column $wave v(ready)]
    set vout  [measure::column $wave v(vout)]
    set power [measure::column $wave pwr]
    set sink  [measure::column $wave i(vsink)]

    lassign [top::edges $time $en] t_enable t_disable half
    set t_start [expr {$t_disable - $window_us * 1e-6}]
    if {$t_start <= $t_enable} { measure::error "regulation window starts before enable" }

    # regulation window
    set level [measure::mean $time $vout $t_start $t_disable]
    lassign [measure::extrema $time $vout $t_start $t_disable] low high
    set result [dict create \
        vreg_v     $level \
        vreg_min_v $low \
        vreg_max_v $high \
        ripple_mv  [expr {($high - $low) * 1e3}] \
        pwr_mw     [expr {[measure::mean $time $power $t_start $t_disable] * 1e3}] \
        isink_ua   [expr {[measure::mean $time $sink $t_start $t_disable] * 1e6}]]

    # wake-up: inside 2% of the settled level for good, with ready high
    set settled [measure::last_outside $time $vout \
        [expr {$level * (1 - $settle_band)}] [expr {$level * (1 + $settle_band)}] $t_enable $t_disable]
    set t_ready [measure::crossing $time $ready $half rise $t_enable]
    if {$settled eq "" || $t_ready eq "" || $t_ready > $t_disable} {
        dict set result twake_us $missing
    } else {
        dict set result twake_us [expr {(max($settled, $t_ready) - $t_enable) * 1e6}]
    }

    # discharge
    set t_low [measure::crossing $time $vout $discharge_level_v fall $t_disable]
    if {$t_low eq ""} {
        dict set result tdis_us $missing
    } else {
        dict set result tdis_us [expr {($t_low - $t_disable) * 1e6}]
    }
    return $result
}

# peak drain current of the upper discharge device after disable, and its
# drain-source voltage at that moment: dis_id in A into the drain, dis_vds in V
proc top::discharge_peak {wave} {
    variable missing
    set time [measure::column $wave time]
    set en   [measure::column $wave v(en)]
    set id   [measure::column $wave dis_id]
    set vds  [measure::column $wave dis_vds]
    lassign [top::edges $time $en] t_enable t_disable

    set peak 0.0
    set peak_vds ""
    foreach t $time current $id voltage $vds {
        if {$t >= $t_disable && $current > $peak} {
            set peak $current
            set peak_vds $voltage
        }
    }

    # a stack that never draws current into the drain prints failing figures
    if {$peak_vds eq ""} {
        return [dict create dis_peak_ma $missing dis_peak_vds_v $missing]
    }
    return [dict create dis_peak_ma [expr {$peak * 1e3}] dis_peak_vds_v $peak_vds]
}

proc top::print {result} {
    foreach name {vreg_v vreg_min_v vreg_max_v ripple_mv twake_us pwr_mw isink_ua tdis_us dis_peak_ma dis_peak_vds_v stress_pct} {
        puts [format "%s = %.6g" $name [dict get $result $name]]
    }
    puts "worst device voltage: [dict get $result stress_worst]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]}]
    if {[catch {
        set result [top::figures [measure::read_wave [file join $folder top.dat]]]
        set result [dict merge $result [top::discharge_peak [measure::read_wave [file join $folder discharge.dat]]]]
        lassign [top::stress [file join $folder stress.txt]] share label
        dict set result stress_pct $share
        dict set result stress_worst $label
        set junctions [top::junctions [file join $folder junction.txt]]
        top::print $result
        top::print_junctions $junctions
    } message]} {
        puts stderr "post_top: $message"
        exit 1
    }
}
