# ------------------------------------------------------------------------------
# bursts.tcl  repeated write bursts on the model fitted at 125 C
# ------------------------------------------------------------------------------
# usage: tclsh scripts/bursts.tcl OUT_DIR [BURSTS]   (from the project root)

namespace eval bursts {
    variable columns {burst wake_us level_v ripple_mv midpoint_v mim_peak_v tdis_us}
}

proc bursts::error {message} {
    return -code error "bursts: $message"
}

# least and greatest of each column of a records file, and the last midpoint
# offset; every line must hold one number for each column
proc bursts::summary {path} {
    variable columns
    if {![file readable $path]} { bursts::error "no records file $path" }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $columns} {
        bursts::error "$path does not start with the header '$columns'"
    }
    if {[llength $lines] < 2} { bursts::error "$path holds no bursts" }

    set result [dict create bursts 0]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $columns]} { bursts::error "$path line $row has [llength $values] values" }
        foreach name $columns value $values {
            if {![string is double -strict $value] || [catch {expr {abs($value) <= 1e308}} finite] || !$finite} {
                bursts::error "$path line $row: '$value' is not a number"
            }
            if {$name eq "burst"} continue
            if {![dict exists $result ${name}_min] || $value < [dict get $result ${name}_min]} {
                dict set result ${name}_min $value
            }
            if {![dict exists $result ${name}_max] || $value > [dict get $result ${name}_max]} {
                dict set result ${name}_max $value
            }
        }
        dict incr result bursts
        dict set result midpoint_last_v [lindex $values 4]
    }
    return $result
}

# runs a command, returning its output; stops the script if it fails
proc bursts::run {command} {
    puts [join $command]
    if {[catch {exec {*}$command 2>@1} output]} {
        puts $output
        bursts::error "[lindex $command 0] failed"
    }
    return $output
}

proc bursts::main {out count} {
    file mkdir $out

    # tap drift of the stage-4 midpoint at 125 C
    set leak [bursts::run [list signoff sim -j 1 benches/design/design.toml midpoint_leak \
        --corner tt --at temp=125 --out [file join $out leak]]]
    if {![regexp {drift4_v_per_s=([-+0-9.eE]+)} $leak -> drift]} { bursts::error "the leak bench printed no drift4_v_per_s" }

    # model fitted at the same corner
    bursts::run [list signoff sim -j 1 signoff/demand_boost.toml model \
        --corner tt --at temp=125 --out [file join $out fit]]
    set found [glob -nocomplain [file join $out fit spec model * model_parameters.txt]]
    if {[llength $found] != 1} { bursts::error "expected one model_parameters.txt under $out/fit, found [llength $found]" }
    set channel [open [lindex $found 0] r]
    set plusargs [split [string trim [read $channel]] \n]
    close $channel
    set plusargs [lsearch -all -inline -not -glob $plusargs +wave=*]

    # bursts
    set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    set image [file join $out model_bursts.vvp]
    set records [file join $out records.txt]
    bursts::run [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $image -s model_bursts_tb \
        $cells/primitives.v $cells/sky130_fd_sc_hd.v \
        model/demand_boost_model.sv rtl/sequencer.sv tb/model_bursts_tb.sv]
    set log [bursts::run [list vvp -n $image {*}$plusargs +midpoint_drift_v_per_s=[expr {abs($drift)}] \
        +bursts=$count +records=$records]]
    set channel [open [file join $out model_bursts.log] w]
    puts $channel $log
    close $channel

    # summary
    set result [bursts::summary $records]
    if {[dict get $result bursts] != $count} { bursts::error "$records holds [dict get $result bursts] bursts, not $count" }
    set channel [open [file join $out summary.txt] w]
    puts $channel "command = make bursts (tclsh scripts/bursts.tcl $out $count)"
    puts $channel "corner = tt at 125 C, model fitted from the block runs at that corner"
    puts $channel "drift4_v_per_s = $drift"
    dict for {name value} $result { puts $channel "$name = $value" }
    close $channel
    dict for {name value} $result { puts "$name = $value" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/bursts.tcl OUT_DIR [BURSTS]"
        exit 2
    }
    lassign $argv out count
    if {$count eq ""} { set count 1000 }
    if {[catch {bursts::main $out $count} message]} {
        puts stderr $message
        exit 1
    }
}
