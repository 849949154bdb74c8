package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. verify area.tcl]
source $script

proc case {name} {
    return [file join $::here cases area $name]
}

customMatch close {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {[string is double -strict $e]} {
            if {abs($e - $a) > 1e-6} {return 0}
        } elseif {$e ne $a} {
            return 0
        }
    }
    return 1
}}}

set channel [list [case known.spice] [case drawn.spice] [case top.spice]]

test area-known-1 {one device of each kind, fingers counted once, heads and a bend added} -body {
    set cell [dict get [area::cells [list [case known.spice]]] known]
    list [dict get $cell own] [dict get $cell mim]
} -match close -result {461.65027027 400}

test area-device-1 {the kit's w holds every finger, so ng does not multiply} -body {
    area::device {XM1 sg13_hv_nmos {w 10u l 1u ng 2 m 3}}
} -match close -result 30

test area-device-2 {a resistor takes both heads of 0.86 um} -body {
    area::device {XR1 rppd {w 2u l 5u m 2 b 0}}
} -match close -result 23.44

test area-value-1 {values with and without a scale} -body {
    lmap text {25u 0.4u 2e-6 32.6U 1meg 50f} {area::value $text}
} -match close -result {25e-6 0.4e-6 2e-6 32.6e-6 1e6 50e-15}

test area-estimate-1 {factor from the drawn cell, counts through the hierarchy, total} -body {
    set result [area::estimate $channel drawn 300 top]
    concat [dict get $result factor] [dict get $result total] {*}[dict get $result lines]
} -match close -result {3 3069.90162162 known 2 461.65027027 400 1384.95081081 2769.90162162 estimate drawn 1 100 0 300 300 drawn}

test area-report-1 {the table is labelled as an estimate} -body {
    exec tclsh $script top drawn 300 {*}$channel
} -match glob -result {Area estimate of top.*known *462 *400 *1385 *2 *2770  estimate*drawn *100 *0 *300 *1 *300  drawn*total *3070  estimate, with the drawn drawn}

test area-garbled-1 {an unknown device fails} -body {
    area::cells [list [case unknown_device.spice]]
} -returnCodes error -result {XR1 has the unknown device rsil}

test area-garbled-2 {a device without its length fails} -body {
    area::cells [list [case no_length.spice]]
} -returnCodes error -result {XM1 (sg13_hv_nmos) has no l}

test area-garbled-3 {a garbled value fails} -body {
    exec tclsh $script garbled garbled 100 [case garbled_value.spice]
} -returnCodes error -match glob -result {*unreadable value: 1x0u}

test area-garbled-4 {a subcircuit without .ends fails} -body {
    area::parse [case no_ends.spice]
} -returnCodes error -match glob -result {subcircuit open has no .ends in *}

test area-garbled-5 {a netlist cut short before its subcircuit fails} -body {
    area::parse [case no_subckt.spice]
} -returnCodes error -match glob -result {line outside a subcircuit in *}

test area-garbled-6 {an element that is not an instance fails} -body {
    area::parse [case bare_element.spice]
} -returnCodes error -match glob -result {element other than an instance in *}

test area-garbled-7 {an instance of a cell that no netlist holds fails} -body {
    area::cells [list [case missing_child.spice]]
} -returnCodes error -result {x1 has the unknown device nosuchcell}

test area-missing-1 {a missing netlist fails} -body {
    exec tclsh $script top drawn 300 [case known.spice] [case no_such.spice]
} -returnCodes error -match glob -result {*no such file*}

test area-missing-2 {an empty netlist fails} -body {
    area::parse [case empty.spice]
} -returnCodes error -match glob -result {no subcircuit in *}

test area-missing-3 {a drawn cell that no netlist holds fails} -body {
    area::estimate [list [case known.spice] [case top.spice]] drawn 300 top
} -returnCodes error -match glob -result {*drawn*}

test area-missing-4 {a top that no netlist holds fails} -body {
    area::estimate $channel drawn 300 ishape
} -returnCodes error -result {no subcircuit ishape}

test area-missing-5 {an unreadable drawn area fails} -body {
    exec tclsh $script top drawn "" {*}$channel
} -returnCodes error -match glob -result {*unreadable drawn area*}

test area-usage-1 {too few arguments fail} -body {
    exec tclsh $script top drawn 300
} -returnCodes error -match glob -result {usage:*}

cleanupTests
