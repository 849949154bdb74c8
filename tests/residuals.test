package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. verify residuals.tcl]
source $script

proc case {name} {
    return [file join $::here cases $name]
}

customMatch close {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {abs($e - $a) > 1e-9} {return 0}
    }
    return 1
}}}

proc flat {pairs} {
    return [concat {*}$pairs]
}

test residuals-bent-1 {one bent point at the mean charge, above the line, the others below it} -body {
    flat [residuals::of [dict get [linearity::read [case held_bent.txt]] hg]]
} -match close -result {0 -0.2 25 -0.2 50 0.8 75 -0.2 100 -0.2}

test residuals-bent-2 {a straight range leaves no residual} -body {
    flat [residuals::of [dict get [linearity::read [case held_bent.txt]] lg]]
} -match close -result {0 0 25 0 50 0 75 0 100 0}

test residuals-order-1 {full scale and sorting with the largest charge last} -body {
    flat [residuals::of [dict get [linearity::read [case held_worst_last.txt]] hg]]
} -match close -result {0 0.4 25 -1.2 50 0.8 75 0.4 100 -0.4}

test residuals-order-2 {the same with the largest charge first} -body {
    flat [residuals::of [dict get [linearity::read [case held_worst_first.txt]] lg]]
} -match close -result {0 -0.4 25 0.4 50 0.8 75 -1.2 100 0.4}

test residuals-inl-1 {the largest residual is the INL of the linearity measurement} -body {
    set points [dict get [linearity::read [case held_worst_first.txt]] hg]
    set worst 0.0
    foreach pair [residuals::of $points] {
        set worst [expr {max($worst, abs([lindex $pair 1]))}]
    }
    expr {abs($worst - [dict get [linearity::figures $points] inl]) < 1e-9}
} -result 1

test residuals-command-1 {the command prints both ranges} -body {
    exec tclsh $script [case held_bent.txt]
} -result {hg 0 -0.2
hg 25 -0.2
hg 50 0.8
hg 75 -0.2
hg 100 -0.2
lg 0 0
lg 25 0
lg 50 0
lg 75 0
lg 100 0}

test residuals-flat-1 {an output that does not move fails} -body {
    residuals::of {{0 1800} {100 1800} {200 1800}}
} -returnCodes error -result {the output does not move with charge}

test residuals-garbled-1 {a garbled file fails} -body {
    exec tclsh $script [case held_garbled.txt]
} -returnCodes error -match glob -result {*unreadable*}

test residuals-missing-1 {a missing file fails} -body {
    exec tclsh $script [case no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*}

test residuals-missing-2 {an empty file fails} -body {
    exec tclsh $script [case held_empty.txt]
} -returnCodes error -match glob -result {*no hg points*}

test residuals-missing-3 {a range with too few points fails} -body {
    residuals::of {{0 1800} {200 800}}
} -returnCodes error -match glob -result {a fit needs three points*}

cleanupTests
