package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure stress.tcl]
set script [file join $here .. measure stress.tcl]

proc case {name} {
    return [file join $::here cases stress $name]
}

# ngspice's binary raw layout, written from a table whose first row names time and
# the nodes. The inputs are kept as tables because no waveform file is committed.
proc raw_from {table name {cut 0}} {
    set channel [open [case $table]]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set columns [lindex $rows 0]
    set header "Title: stress test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    append header "No. Variables: [llength $columns]\nNo. Points: [expr {[llength $rows] - 1}]\nVariables:\n"
    set index 0
    foreach column $columns {
        if {$column eq "time"} {
            append header "\t$index\ttime\ttime\n"
        } else {
            append header "\t$index\tv($column)\tvoltage\n"
        }
        incr index
    }
    append header "Binary:\n"
    set values {}
    foreach row [lrange $rows 1 end] {
        lappend values {*}$row
    }
    set data [binary format q* $values]
    if {$cut > 0} {
        set data [string range $data 0 end-$cut]
    }
    set path [file join [temporaryDirectory] $name.raw]
    lappend ::written $path
    set channel [open $path wb]
    puts -nonewline $channel $header$data
    close $channel
    return $path
}

set written {}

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

# value, device and run of each figure
proc figures_of {listing runs} {
    set pairs {}
    foreach run $runs {
        lappend pairs [list $run [raw_from $run.txt $run]]
    }
    set result [stress::worst [stress::devices [case $listing]] $pairs]
    lassign [stress::figures $result] figures over
    set answer {}
    foreach key {vgs_v vgd_v vds_v short_vgs_v short_vgd_v short_vds_v} {
        lassign [dict get $figures $key] value name mode when
        lappend answer $value $name $mode $when
    }
    return $answer
}

set expected {
    4.1 xchannel.xcore.xcsa.x0 second 1e-6
    4.5 xchannel.xcore.xcsa.x0 second 1e-6
    3.8 xchannel.xcore.xshaper.xa1.xm8 first 0
    3.4 xchannel.xcore.xbias.xm16 first 1e-6
    3.6 xchannel.xcore.xbias.xm16 first 0
    3.8 xchannel.xcore.xshaper.xa1.xm8 first 0
}

test stress-devices-1 {three mos found with their terminals, type and length, the resistor left out} -body {
    set found {}
    foreach device [stress::devices [case listing.txt]] {
        lappend found [dict get $device name] [dict get $device type] [dict get $device d] \
            [dict get $device g] [dict get $device s] [dict get $device l]
    }
    set found
} -match close -result {
    xchannel.xcore.xbias.xm16 nmos xchannel.xcore.xbias.enable powerdown 0 4.5e-7
    xchannel.xcore.xcsa.x0 pmos xchannel.xcore.xcsa.fold in vdd 5e-7
    xchannel.xcore.xshaper.xa1.xm8 nmos a b c 5e-7
}

test stress-short-1 {an nmos of 0.5 um is short and a pmos of 0.5 um is rated} -body {
    lmap device [stress::devices [case listing.txt]] {stress::short $device}
} -result {1 0 1}

test stress-known-1 {largest of each pair of terminals, over all devices and over the short ones} \
    -body {figures_of listing.txt {first second}} -match close -result $expected

test stress-order-1 {the same with the runs in the other order} \
    -body {figures_of listing.txt {second first}} -match close -result $expected

test stress-order-2 {the same with the devices in the other order} \
    -body {figures_of listing_reversed.txt {first second}} -match close -result $expected

test stress-over-1 {devices over 3.3 V of gate voltage, each quantity with its run} -body {
    set pairs [list [list first [raw_from first.txt first]] [list second [raw_from second.txt second]]]
    lassign [stress::figures [stress::worst [stress::devices [case listing.txt]] $pairs]] figures over
    concat {*}$over
} -match close -result {
    xchannel.xcore.xbias.xm16 nmos 4.5e-7 vgs 3.4 first 1e-6
    xchannel.xcore.xbias.xm16 nmos 4.5e-7 vgd 3.6 first 0
    xchannel.xcore.xcsa.x0 pmos 5e-7 vgs 4.1 second 1e-6
    xchannel.xcore.xcsa.x0 pmos 5e-7 vgd 4.5 second 1e-6
    xchannel.xcore.xshaper.xa1.xm8 nmos 5e-7 vgd 3.5 first 0
}

test stress-report-1 {the command prints the figures and the devices over their rating} -body {
    exec tclsh $script --require xchannel.xcore.xcsa. [case listing.txt] \
        [raw_from first.txt first] [raw_from second.txt second]
} -result {devices = 3
short_devices = 2
vgs_v = 4.1000
  worst vgs_v: xchannel.xcore.xcsa.x0 in second at 1 us
vgd_v = 4.5000
  worst vgd_v: xchannel.xcore.xcsa.x0 in second at 1 us
vds_v = 3.8000
  worst vds_v: xchannel.xcore.xshaper.xa1.xm8 in first at 0 us
short_vgs_v = 3.4000
  worst short_vgs_v: xchannel.xcore.xbias.xm16 in first at 1 us
short_vgd_v = 3.6000
  worst short_vgd_v: xchannel.xcore.xbias.xm16 in first at 0 us
short_vds_v = 3.8000
  worst short_vds_v: xchannel.xcore.xshaper.xa1.xm8 in first at 0 us
over_rating_devices = 3
  over 3.3 V: xchannel.xcore.xbias.xm16 nmos l 0.45 um |VGS| 3.400 V in first at 1 us
  over 3.3 V: xchannel.xcore.xbias.xm16 nmos l 0.45 um |VGD| 3.600 V in first at 0 us
  over 3.3 V: xchannel.xcore.xcsa.x0 pmos l 0.50 um |VGS| 4.100 V in second at 1 us
  over 3.3 V: xchannel.xcore.xcsa.x0 pmos l 0.50 um |VGD| 4.500 V in second at 1 us
  over 3.3 V: xchannel.xcore.xshaper.xa1.xm8 nmos l 0.50 um |VGD| 3.500 V in first at 0 us}

test stress-missing-1 {a missing run fails and prints no figure} -body {
    exec tclsh $script [case listing.txt] [raw_from first.txt first] [case no_such_run.raw]
} -returnCodes error -match glob -result {stress: couldn't open*no_such_run.raw*}

test stress-missing-2 {a missing listing fails} -body {
    exec tclsh $script [case no_such_listing.txt] [raw_from first.txt first]
} -returnCodes error -match glob -result {stress: couldn't open*}

test stress-missing-3 {a node of a device absent from a run fails} -body {
    exec tclsh $script [case listing.txt] [raw_from missing_node.txt missing_node]
} -returnCodes error -match glob -result {stress: node c is not in*missing_node.raw}

test stress-missing-4 {a listing without the required cell fails} -body {
    exec tclsh $script --require xchannel.xcore.xcsa_bias. [case listing.txt] [raw_from first.txt first]
} -returnCodes error -match glob -result {stress: no mos under xchannel.xcore.xcsa_bias. in*listing.txt}

test stress-missing-5 {no run at all is a usage error} -body {
    exec tclsh $script [case listing.txt]
} -returnCodes error -match glob -result {usage: stress.tcl*}

test stress-garbled-1 {a truncated run fails} -body {
    exec tclsh $script [case listing.txt] [raw_from first.txt truncated 5]
} -returnCodes error -match glob -result {stress: *truncated.raw holds 211 bytes of data, not 216}

test stress-garbled-2 {a run with no binary data fails} -body {
    exec tclsh $script [case listing.txt] [case first.txt]
} -returnCodes error -match glob -result {stress: no binary data in*first.txt}

test stress-garbled-3 {a listing with no mos fails} -body {
    stress::devices [case listing_no_mos.txt]
} -returnCodes error -match glob -result {no mos in*}

test stress-garbled-4 {a mos with no length fails} -body {
    stress::devices [case listing_no_length.txt]
} -returnCodes error -match glob -result {no length on mos xchannel.xcore.xbias.xm16.nsg13_hv_nmos in*}

file delete {*}[lsort -unique $written]
cleanupTests
