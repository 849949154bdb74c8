#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] .. measure linearity.tcl]

namespace eval records {
    variable electron_fc 1.602177e-4
}

# lines of "resolution RANGE CHARGE_FC MEAN_MV SIGMA_MV"
proc records::resolution {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set points [dict create]
    foreach line $lines {
        if {[llength $line] != 5 || [lindex $line 0] ne "resolution"} {
            error "unreadable line in $path: $line"
        }
        lassign $line -> range charge mean sigma
        if {$range ni {hg lg}} {
            error "unknown range in $path: $line"
        }
        foreach value [list $charge $mean $sigma] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "unreadable number in $path: $line"
            }
        }
        if {$charge <= 0 || $mean <= 0 || $sigma < 0} {
            error "a charge, amplitude or spread out of range in $path: $line"
        }
        dict lappend points $range [list $charge $mean $sigma]
    }
    foreach range {hg lg} {
        if {![dict exists $points $range]} {
            error "no $range points in $path"
        }
    }
    return $points
}

proc records::table {header lines} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach line [linsert $lines 0 $header] {
        set first 1
        foreach cell $line {
            append text "[expr {$first ? {   * -} : {     -}}] $cell\n"
            set first 0
        }
    }
    return $text
}

# the spread in electrons uses each point's own mean amplitude per fC
proc records::report {held_path resolution_path} {
    variable electron_fc
    set held [linearity::read $held_path]
    set lines {}
    foreach range {hg lg} {
        set points [dict get $held $range]
        set result [linearity::figures $points]
        lappend lines [list $range [llength $points] [format %.4g [dict get $result gain]] [format %.3g [dict get $result inl]]]
    }
    set text [table {range charges {gain (mV/fC)} {INL (% of range)}} $lines]

    set lines {}
    set resolution [resolution $resolution_path]
    foreach range {hg lg} {
        foreach point [dict get $resolution $range] {
            lassign $point charge mean sigma
            set electrons [expr {double($sigma) * $charge / $mean / $electron_fc}]
            lappend lines [list $range [format %.4g $charge] [format %.4g $mean] [format %.3g $sigma] \
                [format %.0f $electrons] [format %.3g [expr {100.0 * $sigma / $mean}]]]
        }
    }
    append text "\n" [table {range {charge (fC)} {mean (mV)} {rms (mV)} {rms (e)} {rms (%)}} $lines]
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: records.tcl HELD_FILE RESOLUTION_FILE"
        exit 2
    }
    if {[catch {puts -nonewline [records::report {*}$argv]} message]} {
        puts stderr "records: $message"
        exit 1
    }
}
