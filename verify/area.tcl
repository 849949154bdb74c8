#!/usr/bin/env tclsh

namespace eval area {
    # head length and bend terms of the kit's rppd and rhigh models
    variable head 0.86e-6
    variable kappa 1.85
    variable bend_space 0.18e-6
    variable mos {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
}

proc area::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc area::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 {} 1.0}
    if {![regexp -nocase {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)(meg|[tgkmunpf]?)$} $text -> mantissa - - scale]} {
        error "unreadable value: $text"
    }
    return [expr {$mantissa * [dict get $scales [string tolower $scale]]}]
}

# Subcircuits of one file as a dict of name -> list of {instance model parameters}.
# Every element must be an X instance, as xschem writes the kit's devices.
proc area::parse {path} {
    set lines {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "continuation without a line in $path"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    set cells [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "subcircuit [lindex $words 1] inside $current in $path"
            }
            set current [lindex $words 1]
            if {$current eq ""} {
                error "unnamed subcircuit in $path"
            }
            dict set cells $current {}
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {
                error ".ends without .subckt in $path"
            }
            set current ""
        } elseif {$first eq ".include"} {
            continue
        } elseif {$current eq ""} {
            error "line outside a subcircuit in $path: $line"
        } elseif {[string index $first 0] ne "x"} {
            error "element other than an instance in $path: $line"
        } else {
            set parameters [dict create]
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> key text]} {
                    dict set parameters [string tolower $key] $text
                } else {
                    lappend nodes $word
                }
            }
            if {[llength $nodes] < 2} {
                error "instance without nodes or model in $path: $line"
            }
            dict lappend cells $current [list [lindex $words 0] [lindex $nodes end] $parameters]
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends in $path"
    }
    if {[dict size $cells] == 0} {
        error "no subcircuit in $path"
    }
    return $cells
}

proc area::parameter {instance key {default ""}} {
    lassign $instance name model parameters
    if {[dict exists $parameters $key]} {
        return [value [dict get $parameters $key]]
    }
    if {$default eq ""} {
        error "$name ($model) has no $key"
    }
    return $default
}

# Area of one kit device in um². The kit's MOS w is the width of all ng fingers
# together, so w x l x m is the gate area of every finger.
proc area::device {instance} {
    variable head
    variable kappa
    variable bend_space
    variable mos
    lassign $instance name model
    if {$model eq "cparasitic"} {
        return 0.0
    }
    if {$model ni $mos && $model ni {cap_cmim rppd rhigh}} {
        error "$name has the unknown device $model"
    }
    set m [parameter $instance m 1.0]
    set w [parameter $instance w]
    set l [parameter $instance l]
    if {$model in $mos || $model eq "cap_cmim"} {
        set square [expr {$w * $l * $m}]
    } else {
        set bends [parameter $instance b 0.0]
        set space [parameter $instance ps $bend_space]
        set length [expr {($bends + 1) * $l + $bends * (2 * $w / $kappa + $space) + $head}]
        set square [expr {$w * $length * $m}]
    }
    return [expr {$square * 1e12}]
}

# every subcircuit's own device area and its instances of other subcircuits
proc area::cells {paths} {
    set cells [dict create]
    foreach path $paths {
        dict for {name instances} [parse $path] {
            if {[dict exists $cells $name]} {
                error "subcircuit $name twice"
            }
            dict set cells $name $instances
        }
    }
    set result [dict create]
    dict for {name instances} $cells {
        set own 0.0
        set mim 0.0
        set children {}
        foreach instance $instances {
            set model [lindex $instance 1]
            if {[dict exists $cells $model]} {
                lappend children $model
                continue
            }
            set square [device $instance]
            set own [expr {$own + $square}]
            if {$model eq "cap_cmim"} {
                set mim [expr {$mim + $square}]
            }
        }
        dict set result $name [dict create own $own mim $mim children $children]
    }
    return $result
}

proc area::counts {cells top {times 1} {counts {}} {path {}}} {
    if {![dict exists $cells $top]} {
        error "no subcircuit $top"
    }
    if {$top in $path} {
        error "$top contains itself"
    }
    dict incr counts $top $times
    foreach child [dict get $cells $top children] {
        set counts [counts $cells $child $times $counts [linsert $path end $top]]
    }
    return $counts
}

# The factor is the drawn cell's area over its own summed device area. Every other
# cell with devices is estimated at its device area times that factor.
proc area::estimate {paths drawn drawn_um2 top} {
    set cells [cells $paths]
    if {![dict exists $cells $drawn]} {
        error "no subcircuit $drawn among the netlists"
    }
    if {[dict get $cells $drawn children] ne ""} {
        error "the drawn cell $drawn holds other subcircuits"
    }
    set drawn_devices [dict get $cells $drawn own]
    if {$drawn_devices <= 0} {
        error "the drawn cell $drawn has no device area"
    }
    if {![string is double -strict $drawn_um2] || $drawn_um2 <= 0} {
        error "unreadable drawn area: $drawn_um2"
    }
    set factor [expr {$drawn_um2 / $drawn_devices}]
    set counts [counts $cells $top]
    set lines {}
    set total 0.0
    dict for {name cell} $cells {
        set own [dict get $cell own]
        if {$own == 0 && $name ne $drawn} continue
        set count [expr {[dict exists $counts $name] ? [dict get $counts $name] : 0}]
        if {$name eq $drawn} {
            set each $drawn_um2
            set kind drawn
        } else {
            set each [expr {$own * $factor}]
            set kind estimate
        }
        set total [expr {$total + $count * $each}]
        lappend lines [list $name $count $own [dict get $cell mim] $each [expr {$count * $each}] $kind]
    }
    return [dict create factor $factor lines $lines total $total]
}

proc area::report {paths drawn drawn_um2 top} {
    set result [estimate $paths $drawn $drawn_um2 $top]
    set text [format "Area estimate of %s. Schematic cells are taken at their summed device area\n" $top]
    append text [format "times %.3g, the drawn %s's %.0f um² over its own device area. Not a layout figure.\n\n" \
        [dict get $result factor] $drawn $drawn_um2]
    set row "%-12s %14s %10s %11s %6s %17s  %s\n"
    append text [format $row cell "devices (um²)" "of it MIM" "each (um²)" count "in $top (um²)" ""]
    foreach line [dict get $result lines] {
        lassign $line name count own mim each channel kind
        append text [format $row $name [format %.0f $own] [format %.0f $mim] [format %.0f $each] $count \
            [format %.0f $channel] $kind]
    }
    append text [format $row total "" "" "" "" [format %.0f [dict get $result total]] \
        "estimate, with the drawn $drawn"]
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: area.tcl TOP DRAWN_CELL DRAWN_UM2 NETLIST..."
        exit 2
    }
    if {[catch {puts -nonewline [area::report [lrange $argv 3 end] [lindex $argv 1] [lindex $argv 2] [lindex $argv 0]]} message]} {
        puts stderr "area: $message"
        exit 1
    }
}
