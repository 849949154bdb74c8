#!/usr/bin/env tclsh

namespace eval noise_shares {
    # The kit's compiled devices are named after their subcircuit's inner instance,
    # which is the only safe place to split, because xcsa is a prefix of xcsa_bias.
    variable models {nsg13_hv_pmos nsg13_hv_nmos nr1 r1}
    variable plain_components {thermal 1overf}
    variable tolerance 0.01
    variable shown 12
}

# {device component} of a name after onoise_total_, with an empty component for a
# line that names a device alone
proc noise_shares::split_name {name} {
    variable models
    variable plain_components
    set pattern "^(.+\\.(?:[join $models |]))(?:_(.+))?\$"
    if {[regexp $pattern $name -> device component]} {
        return [list $device $component]
    }
    set pattern "^(.+)_([join $plain_components |])\$"
    if {[regexp $pattern $name -> device component]} {
        return [list $device $component]
    }
    return [list $name ""]
}

# The line of a device with no component is skipped, because for the compiled
# models it repeats another value or reads tens of volts.
proc noise_shares::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set powers [dict create]
    set bare {}
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match onoise_total* $line]} continue
        if {![regexp {^onoise_total(?:_([^=]*[^=\s]))?\s*=\s*(\S+)$} $line -> name value]} {
            error "unreadable line in $path: $line"
        }
        if {![regexp $number $value]} {
            error "unreadable number in $path: $line"
        }
        if {$name eq ""} {
            if {[info exists total] && $total != $value} {
                error "two values of onoise_total in $path"
            }
            set total $value
            continue
        }
        lassign [split_name $name] device component
        if {$component eq ""} {
            lappend bare $name
            continue
        }
        if {![dict exists $powers $device]} {
            dict set powers $device 0.0
        }
        dict set powers $device [expr {[dict get $powers $device] + $value * $value}]
        incr count
    }

    if {![info exists total]} {
        error "no onoise_total in $path"
    }
    if {$count == 0} {
        error "no noise components in $path"
    }
    foreach name $bare {
        if {![dict exists $powers $name]} {
            error "unknown noise line in $path: onoise_total_$name"
        }
    }
    return [dict create total $total powers $powers components $count]
}

# {device share} pairs, largest first, after checking that the components add up
# to the total
proc noise_shares::shares {noise} {
    variable tolerance
    set total [dict get $noise total]
    set whole [expr {double($total) * $total}]
    if {$whole <= 0} {
        error "onoise_total is $total"
    }
    set sum 0.0
    set result {}
    dict for {device power} [dict get $noise powers] {
        set sum [expr {$sum + $power}]
        lappend result [list $device [expr {$power / $whole}]]
    }
    set ratio [expr {$sum / $whole}]
    if {abs($ratio - 1.0) > $tolerance} {
        error [format "the components sum to %.2f%% of onoise_total squared" [expr {100.0 * $ratio}]]
    }
    return [list $ratio [lsort -real -decreasing -index 1 $result]]
}

# n.xchannel.xcore.xcsa.xm1.nsg13_hv_pmos is shown as xchannel.xcore.xcsa.xm1
proc noise_shares::label {device} {
    set parts [split $device .]
    if {[llength $parts] > 2} {
        return [join [lrange $parts 1 end-1] .]
    }
    return $device
}

proc noise_shares::report {path} {
    variable shown
    set noise [read $path]
    lassign [shares $noise] ratio ranked
    puts [format "noise shares of onoise_total %.4g V, from %d components of %d devices summing to %.2f%% of its square" \
        [dict get $noise total] [dict get $noise components] [llength $ranked] [expr {100.0 * $ratio}]]
    foreach pair [lrange $ranked 0 [expr {$shown - 1}]] {
        lassign $pair device share
        puts [format "%7.2f%%  %s" [expr {100.0 * $share}] [label $device]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: noise_shares.tcl RUN_LOG"
        exit 2
    }
    if {[catch {noise_shares::report [lindex $argv 0]} message]} {
        puts stderr "noise_shares: $message"
        exit 1
    }
}
