#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] .. measure linearity.tcl]

namespace eval residuals {}

# Charge over the largest charge, and the residual from the fitted line over the
# fitted swing at that charge, both in %, as the INL takes them. Sorted by charge.
proc residuals::of {points} {
    lassign [linearity::fit $points] slope offset
    set full 0.0
    foreach point $points {
        set full [expr {max($full, abs([lindex $point 0]))}]
    }
    set swing [expr {abs($slope) * $full}]
    if {$swing == 0} {
        error "the output does not move with charge"
    }
    set result {}
    foreach point $points {
        lassign $point x y
        lappend result [list [expr {100.0 * $x / $full}] \
            [expr {100.0 * ($y - ($slope * $x + $offset)) / $swing}]]
    }
    return [lsort -real -index 0 $result]
}

# lines of "range charge_pct residual_pct" for gnuplot
proc residuals::table {path} {
    set points [linearity::read $path]
    set text ""
    foreach range {hg lg} {
        foreach pair [of [dict get $points $range]] {
            append text [format "%s %.6g %.6g" $range {*}$pair] \n
        }
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: residuals.tcl HELD_FILE"
        exit 2
    }
    if {[catch {puts -nonewline [residuals::table [lindex $argv 0]]} message]} {
        puts stderr "residuals: $message"
        exit 1
    }
}
