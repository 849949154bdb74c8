#!/usr/bin/env tclsh

namespace eval merge {}

# Magic writes one MOS instance a finger. Fingers in parallel (same model, gate, bulk,
# drain and source in either order, w, l and ng) become one instance with m set to
# their count and the junction sizes averaged, which simulates the same circuit
# several times faster. The kit scales each instance's mismatch by 1/sqrt(m), so a
# merged array keeps the spread of the array.
proc merge::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {![llength $lines]} {
                error "a continuation line comes first"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc merge::parameters {words} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "not a parameter: $word"
        }
        dict set values $key $value
    }
    return $values
}

# value of a SPICE number with an optional scale suffix
proc merge::number {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * $scale([string tolower $suffix])}]
}

proc merge::netlist {text models} {
    set out {}
    set order {}
    array set group {}
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [lsearch -exact $models [lindex $words 5]] < 0} {
            lappend out [list line $line]
            continue
        }
        lassign $words name drain gate source bulk model
        set values [parameters [lrange $words 6 end]]
        foreach key {w l} {
            if {![dict exists $values $key]} {
                error "$name has no $key"
            }
        }
        set count [expr {[dict exists $values m] ? [number [dict get $values m]] : 1}]
        set ends [lsort [list $drain $source]]
        set key [list $model $gate $bulk {*}$ends]
        dict for {parameter value} $values {
            if {$parameter ni {m ad as pd ps}} {
                lappend key $parameter [number $value]
            }
        }
        if {![info exists group($key)]} {
            lappend order $key
            lappend out [list merged $key]
            set group($key) [dict create name $name terminals [list $drain $gate $source $bulk] \
                model $model values $values count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        dict set group($key) count [expr {[dict get $group($key) count] + $count}]

        # fingers alternate drain and source, so junctions are summed by the net they sit on
        set first [lindex [dict get $group($key) terminals] 0]
        foreach {area perimeter node} [list ad pd $drain as ps $source] {
            set side [expr {$node eq $first ? "d" : "s"}]
            if {$node eq $first && $drain eq $source} {
                set side [string index $area 1]
            }
            foreach junction [list $area $perimeter] {
                if {[dict exists $values $junction]} {
                    set target [string index $junction 0]$side
                    set size [expr {[number [dict get $values $junction]] * $count}]
                    dict set group($key) $target [expr {[dict get $group($key) $target] + $size}]
                }
            }
        }
    }

    set result {}
    foreach item $out {
        lassign $item kind payload
        if {$kind eq "line"} {
            lappend result $payload
            continue
        }
        set entry $group($payload)
        set count [dict get $entry count]
        set values [dict get $entry values]
        foreach junction {ad as pd ps} {
            if {[dict exists $values $junction]} {
                dict set values $junction [format %.6g [expr {[dict get $entry $junction] / $count}]]
            }
        }
        dict set values m [format %.10g $count]
        set words [list [dict get $entry name] {*}[dict get $entry terminals] [dict get $entry model]]
        dict for {parameter value} $values {
            lappend words $parameter=$value
        }
        lappend result [join $words]
    }
    return [join $result \n]
}

proc merge::file {input output} {
    set channel [open $input]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt } $text] || ![regexp -line {^\.ends} $text]} {
        error "$input holds no subcircuit"
    }
    set merged [netlist $text {sg13_hv_pmos sg13_hv_nmos sg13_lv_pmos sg13_lv_nmos}]
    set channel [open $output w]
    puts $channel "* merged from $input by layout/merge.tcl"
    puts $channel $merged
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: merge.tcl EXTRACTED MERGED"
        exit 2
    }
    if {[catch {merge::file {*}$argv} message]} {
        puts stderr "merge: $message"
        exit 1
    }
}
