package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure noise_shares.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

customMatch close {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {[string is double -strict $e]} {
            if {![string is double -strict $a] || abs($e - $a) > 1e-9} {return 0}
        } elseif {$e ne $a} {
            return 0
        }
    }
    return 1
}}}

proc ranked {name} {
    lassign [noise_shares::shares [noise_shares::read [case $name]]] ratio ranked
    return [concat $ratio {*}$ranked]
}

set known_report [join {
    "noise shares of onoise_total 0.005 V, from 15 components of 5 devices summing to 100.00% of its square"
    "  56.00%  xchannel.xcsa.xm1"
    "  24.00%  xchannel.xcsa_bias.xm1"
    "  16.00%  xchannel.xshaper.xrc.xr1"
    "   2.56%  xchannel.xcsa.xcf"
    "   1.44%  rbias"
} \n]

test noise-known-1 {each device's components summed as powers, largest share first} \
    -body {ranked noise_known.log} -match close -result {
        1.0
        n.xchannel.xcsa.xm1.nsg13_hv_pmos 0.56
        n.xchannel.xcsa_bias.xm1.nsg13_hv_nmos 0.24
        n.xchannel.xshaper.xrc.xr1.nr1 0.16
        r.xchannel.xcsa.xcf.r1 0.0256
        rbias 0.0144
    }

test noise-order-1 {the same devices in the reverse order rank the same} \
    -body {ranked noise_reversed.log} -match close -result [ranked noise_known.log]

test noise-report-1 {the command prints plain lines that signoff does not read as figures} -body {
    exec tclsh [file join $here .. measure noise_shares.tcl] [case noise_known.log]
} -result $known_report

test noise-report-2 {no printed line has the form name = number} -body {
    regexp -line {^\s*\w+\s*=} [exec tclsh [file join $here .. measure noise_shares.tcl] [case noise_known.log]]
} -result 0

test noise-split-1 {xcsa is a prefix of xcsa_bias, and the split is at the model} -body {
    list [noise_shares::split_name n.xchannel.xcsa.xm1.nsg13_hv_pmos_idid] \
        [noise_shares::split_name n.xchannel.xcsa_bias.xm1.nsg13_hv_nmos_flicker]
} -result {{n.xchannel.xcsa.xm1.nsg13_hv_pmos idid} {n.xchannel.xcsa_bias.xm1.nsg13_hv_nmos flicker}}

test noise-split-2 {a resistor component with spaces, a capacitor's series resistor and a bench resistor} -body {
    list [noise_shares::split_name {n.xchannel.xcsa.xrf.nr1_end 1 resistance thermal noise}] \
        [noise_shares::split_name r.xchannel.xcsa.xcf.r1_1overf] \
        [noise_shares::split_name rbias_thermal]
} -result {{n.xchannel.xcsa.xrf.nr1 {end 1 resistance thermal noise}} {r.xchannel.xcsa.xcf.r1 1overf} {rbias thermal}}

test noise-junk-1 {the line without a component is no component} -body {
    noise_shares::split_name n.xchannel.xbuffer.xm1.nsg13_hv_pmos
} -result {n.xchannel.xbuffer.xm1.nsg13_hv_pmos {}}

test noise-junk-2 {the junk line of 42 V is left out of the device's power} -body {
    set noise [noise_shares::read [case noise_known.log]]
    dict get $noise powers n.xchannel.xcsa.xm1.nsg13_hv_pmos
} -match close -result 14e-6

test noise-sum-1 {components 0.5% short of the total pass} -body {
    lindex [noise_shares::shares {total 1.0 powers {a 0.6 b 0.395} components 2}] 0
} -match close -result 0.995

test noise-sum-2 {components 2% over the total fail} -body {
    noise_shares::shares {total 1.0 powers {a 0.62 b 0.4} components 2}
} -returnCodes error -result {the components sum to 102.00% of onoise_total squared}

test noise-sum-3 {a lost component fails} -body {
    exec tclsh [file join $here .. measure noise_shares.tcl] [case noise_short.log]
} -returnCodes error -match glob -result {*sum to 64.00%*}

test noise-missing-1 {a missing log fails} -body {
    exec tclsh [file join $here .. measure noise_shares.tcl] [case no_such_file.log]
} -returnCodes error -match glob -result {*no such file*}

test noise-aborted-1 {a log of a run that never reached .noise fails} -body {
    exec tclsh [file join $here .. measure noise_shares.tcl] [case noise_aborted.log]
} -returnCodes error -match glob -result {*no onoise_total*}

test noise-total-1 {a log without onoise_total fails} -body {
    noise_shares::read [case noise_no_total.log]
} -returnCodes error -match glob -result {no onoise_total*}

test noise-garbled-1 {a garbled number fails} -body {
    exec tclsh [file join $here .. measure noise_shares.tcl] [case noise_garbled.log]
} -returnCodes error -match glob -result {*unreadable number*}

test noise-unknown-1 {a component of a device of unknown kind fails} -body {
    noise_shares::read [case noise_unknown.log]
} -returnCodes error -match glob -result {unknown noise line*onoise_total_d.xchannel.xesd.d1_id}

cleanupTests
