# ------------------------------------------------------------------------------
# driver_make_cases.tcl  writes the synthetic driver-bench phases
# ------------------------------------------------------------------------------
# usage: tclsh tests/cases/driver_make_cases.tcl FOLDER
# tests/driver.test writes them into a temporary folder on each run; none is
# committed.
# Four 50 ns cycles on a 3.3 V supply, 0.1 ns a sample, run ends at 230 ns.
# pha is high 10 to 30 ns of each cycle and phb 35 to 55 ns, with 1 ns
# linear edges. Each edge of one phase puts a triangle 1 ns after it on the
# other: a bump at its rise and a dip at its fall, sized by cycle.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh driver_make_cases.tcl FOLDER"
    exit 2
}
set here [lindex $argv 0]
file mkdir $here

proc ramp {t t0 t1 v0 v1} {
    if {$t <= $t0} { return $v0 }
    if {$t >= $t1} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# a triangle peaking at t_peak, 0.5 ns up and 1.5 ns down
proc kick {t t_peak height} {
    if {$t <= $t_peak - 0.5 || $t >= $t_peak + 1.5} { return 0.0 }
    if {$t <= $t_peak} { return [expr {$height * ($t - $t_peak + 0.5) / 0.5}] }
    return [expr {$height * ($t_peak + 1.5 - $t) / 1.5}]
}

# a phase high from rise to rise + 20 ns in each cycle
proc level {ns rise} {
    set v 0.0
    for {set cycle 0} {$cycle < 4} {incr cycle} {
        set up [expr {$rise + 50 * $cycle}]
        set v [expr {$v + [ramp $ns $up [expr {$up + 1}] 0 3.3] - [ramp $ns [expr {$up + 20}] [expr {$up + 21}] 0 3.3]}]
    }
    return $v
}

# kicks: per cycle, {bump dip} on pha then {bump dip} on phb; overshoot adds
# to each phase at the end of its rise in the third cycle
proc write_driver {path pha_kicks phb_kicks pha_over phb_over} {
    set out [open $path w]
    puts $out [format "%-14s %-14s %-14s %-14s" time v(pha) v(phb) v(vdd)]
    for {set step 0} {$step <= 2300} {incr step} {
        set ns [expr {$step * 0.1}]
        set pha [level $ns 10]
        set phb [level $ns 35]
        for {set cycle 0} {$cycle < 4} {incr cycle} {
            set start [expr {50 * $cycle}]
            lassign [lindex $pha_kicks $cycle] bump dip
            set pha [expr {$pha + [kick $ns [expr {$start + 36}] $bump] - [kick $ns [expr {$start + 56}] $dip]}]
            lassign [lindex $phb_kicks $cycle] bump dip
            set phb [expr {$phb + [kick $ns [expr {$start + 11}] $bump] - [kick $ns [expr {$start + 31}] $dip]}]
        }
        set pha [expr {$pha + [kick $ns 111 $pha_over]}]
        set phb [expr {$phb + [kick $ns 136 $phb_over]}]
        puts $out [format "%-14.6e %-14.6e %-14.6e %-14.6e" [expr {$ns * 1e-9}] $pha $phb 3.3]
    }
    close $out
}

# pha worst everywhere: a 0.6 V bump (over 10%) at 86 ns, a 0.45 V dip at
# 206 ns in its last low stretch and 0.25 V over vdd. phb's 0.9 V bump at 11 ns comes before its
# first rise, so it is not a low stretch.
write_driver [file join $here driver_pha_worst.dat] \
    {{0.05 0.2} {0.6 0.3} {0.1 0.2} {0.1 0.45}} \
    {{0.9 0.1} {0.2 0.35} {0.3 0.1} {0.05 0.1}} 0.25 0.1

# the same with phb worst: a 0.5 V bump at 161 ns, a 0.4 V dip at 81 ns and
# 0.2 V over vdd. pha's kicks are all 0.05 V, well under 10%.
write_driver [file join $here driver_phb_worst.dat] \
    {{0.05 0.05} {0.05 0.05} {0.05 0.05} {0.05 0.05}} \
    {{0.0 0.1} {0.2 0.4} {0.1 0.1} {0.5 0.3}} 0.05 0.2

# a driver that never switches phb
set out [open [file join $here driver_stuck.dat] w]
puts $out [format "%-14s %-14s %-14s %-14s" time v(pha) v(phb) v(vdd)]
for {set step 0} {$step <= 2300} {incr step} {
    set ns [expr {$step * 0.1}]
    puts $out [format "%-14.6e %-14.6e %-14.6e %-14.6e" [expr {$ns * 1e-9}] [level $ns 10] 0.0 3.3]
}
close $out

# a run without the supply, and one whose phase turned to NaN
set out [open [file join $here driver_no_vdd.dat] w]
puts $out "time v(pha) v(phb)"
puts $out "0 0 0"
puts $out "1e-9 3.3 0"
puts $out "2e-9 0 3.3"
close $out
set out [open [file join $here driver_nan.dat] w]
puts $out "time v(pha) v(phb) v(vdd)"
puts $out "0 0 0 3.3"
puts $out "1e-9 nan 0 3.3"
puts $out "2e-9 0 3.3 3.3"
close $out
