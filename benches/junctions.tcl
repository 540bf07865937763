# ------------------------------------------------------------------------------
# junctions.tcl  writes junctions.inc, the core's junction checks
# ------------------------------------------------------------------------------
# usage: tclsh benches/junctions.tcl > benches/junctions.inc
# Each check is the largest forward bias over the run, p side minus n side,
# written as "CLASS DEVICE VOLTS" to junction.txt in the run folder.

proc node {name} {
    if {$name in {vdd vout}} { return "v($name)" }
    return "v(xdut.xcore.$name)"
}

set checks {}
proc check {class device p n} {
    global checks
    lappend checks $class $device $p $n
}

# lift drains: gate of stage k of one branch, n-well on the other branch's node
foreach {branch other} {a b b a} {
    foreach k {2 3 4} { check lift lift$k$branch gate$k$branch $other$k }
}

check header header input vdd

# pull drains on the gate, pockets on the stage input
foreach branch {a b} {
    foreach k {2 3 4} { check pull pull$k$branch $branch[expr {$k - 1}] gate$k$branch }
}

# clamp sources on the later node, pockets on the earlier one
foreach branch {a b} {
    foreach {k body} [list 2 input 3 ${branch}1 4 ${branch}2] { check clamp clamp$k$branch $body $branch$k }
}

# everything that sits on the substrate: pockets, n-wells and midpoint taps
set substrate_nodes {input}
foreach branch {a b} { foreach k {1 2 3 4} { lappend substrate_nodes $branch$k } }
foreach branch {a b} { foreach k {2 3 4} { lappend substrate_nodes mid$k$branch } }
foreach name $substrate_nodes { check substrate well_$name "" $name }

# pass and output switch junctions, which conduct by design
foreach branch {a b} {
    check pass pass1$branch input ${branch}1
    foreach k {2 3 4} { check pass pass$k$branch $branch[expr {$k - 1}] $branch$k }
    check pass output_$branch ${branch}4 vout
}

set titles {
    lift      "lift drains to their n-wells"
    header    "header drain to its n-well"
    pull      "pull drains to their pockets"
    clamp     "clamp sources to their pockets"
    substrate "pockets, n-wells and midpoint taps to the substrate"
    pass      "pass and output switch junctions, which conduct by design"
}

puts "* ------------------------------------------------------------------------------"
puts "* junctions.inc  largest forward bias of each core junction"
puts "* ------------------------------------------------------------------------------"
puts "* Written by benches/junctions.tcl; edit that script, not this file."
puts ".control"
set last ""
foreach {class device p n} $checks {
    if {$class ne $last} {
        puts ""
        puts "* [dict get $titles $class]"
        set last $class
    }
    if {$p eq ""} {
        puts "let bias = vecmax(-[node $n])"
    } else {
        puts "let bias = vecmax([node $p] - [node $n])"
    }
    puts "echo \"$class $device \$&bias\" >> junction.txt"
}
puts ".endc"
