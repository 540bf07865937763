# ------------------------------------------------------------------------------
# plots_make_cases.tcl  writes the synthetic top runs of tests/plots.test
# ------------------------------------------------------------------------------
# usage: tclsh tests/cases/plots_make_cases.tcl
# Timeline: en high 0.1 to 6.1 us, so the regulation window is 1.1 to 6.1 us.

proc ramp {t t0 t1 v0 v1} {
    if {$t <= $t0} { return $v0 }
    if {$t >= $t1} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# vout ramps to 9 V by 1.0 us, then a triangle of 0.4 us period and the given
# peak-to-peak; ready rises at 0.9 us
proc write_case {path ripple_v} {
    set out [open $path w]
    puts $out [format "%-14s %-14s %-14s %-14s %-14s" time v(en) v(ready) v(vout) pwr]
    for {set step 0} {$step <= 350} {incr step} {
        set us [expr {$step * 0.02}]
        set en [expr {[ramp $us 0.1 0.101 0 1.8] - [ramp $us 6.1 6.101 0 1.8]}]
        set ready [expr {($us >= 0.9 && $us < 6.1) ? 1.8 : 0.0}]
        if {$us < 1.0} {
            set vout [ramp $us 0.1 1.0 0 9.0]
        } else {
            set phase [expr {fmod($us - 1.0, 0.4) / 0.4}]
            set vout [expr {9.0 + 0.5 * $ripple_v * (1 - 4 * abs($phase - 0.5))}]
        }
        puts $out [format "%-14.6e %-14.6e %-14.6e %-14.6e %-14.6e" [expr {$us * 1e-6}] $en $ready $vout 0.4e-3]
    }
    close $out
}

set here [file dirname [info script]]
write_case [file join $here plots_ripple_small.dat] 0.060
write_case [file join $here plots_ripple_large.dat] 0.140
