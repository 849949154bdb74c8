#!/usr/bin/env tclsh

namespace eval stress {
    # the kit's least rated lengths, gate voltage rating and drain-source breakdown
    variable rated {nmos 0.6e-6 pmos 0.5e-6}
    variable limit {vgs 3.3 vgd 3.3 vds 5.3}
    variable slack 1e-9
}

# every mos of an ngspice expanded listing: name, type, terminals and sizes
proc stress::devices {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    set card {^\s*(?:[0-9]+\s*:\s*)?n\.(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        if {![regexp -nocase $card $line -> instance drain gate source bulk model rest]} continue
        if {![regexp -nocase {(?:^|[:.])sg13g2_(?:hv|lv)_([np])mos_psp} $model -> kind]} continue
        regsub -all {=\s+} $rest = rest
        set parameters [dict create]
        foreach word $rest {
            set pair [split $word =]
            if {[llength $pair] == 2} {
                dict set parameters [string tolower [lindex $pair 0]] [lindex $pair 1]
            }
        }
        if {![dict exists $parameters l] || ![regexp $number [dict get $parameters l]]} {
            error "no length on mos $instance in $path"
        }
        regsub {\.nsg13_[a-z0-9_]+$} [string tolower $instance] {} name
        lappend found [dict create name $name type [string tolower $kind]mos \
            d [string tolower $drain] g [string tolower $gate] s [string tolower $source] \
            b [string tolower $bulk] l [dict get $parameters l]]
    }
    if {[llength $found] == 0} {
        error "no mos in $path"
    }
    return $found
}

# node voltages of an ngspice binary raw file: a dict of node to list of values
proc stress::waves {path nodes} {
    set channel [open $path rb]
    set content [read $channel]
    close $channel
    set marker [string first "Binary:\n" $content]
    if {$marker < 0} {
        error "no binary data in $path"
    }
    set header [split [string range $content 0 [expr {$marker - 1}]] \n]
    set variables -1
    set points -1
    set names {}
    set listing 0
    foreach line $header {
        if {[regexp {^No\. Variables:\s*([0-9]+)} $line -> variables]} continue
        if {[regexp {^No\. Points:\s*([0-9]+)} $line -> points]} continue
        if {[regexp {^Flags:\s*(.*)} $line -> flags] && [string trim $flags] ne "real"} {
            error "$path holds [string trim $flags] data, not real"
        }
        if {[string match Variables:* $line]} {
            set listing 1
            continue
        }
        if {$listing && [regexp {^\s+([0-9]+)\s+(\S+)\s+(\S+)} $line -> index name type]} {
            lappend names [string tolower $name]
        }
    }
    if {$variables < 1 || $points < 1 || [llength $names] != $variables} {
        error "unreadable header in $path"
    }
    set data [string range $content [expr {$marker + 8}] end]
    if {[string length $data] != 8 * $variables * $points} {
        error "$path holds [string length $data] bytes of data, not [expr {8 * $variables * $points}]"
    }
    binary scan $data q* values
    set columns [dict create]
    foreach node [lsort -unique $nodes] {
        if {$node eq "0"} {
            dict set columns 0 [lrepeat $points 0.0]
            continue
        }
        set index [lsearch -exact $names "v($node)"]
        if {$index < 0} {
            error "node $node is not in $path"
        }
        set column {}
        for {set i $index} {$i < $variables * $points} {incr i $variables} {
            lappend column [lindex $values $i]
        }
        dict set columns $node $column
    }
    set index [lsearch -exact $names time]
    if {$index < 0} {
        error "no time in $path"
    }
    set column {}
    for {set i $index} {$i < $variables * $points} {incr i $variables} {
        lappend column [lindex $values $i]
    }
    dict set columns time $column
    return $columns
}

# largest |a - b| of two columns and the time at which it is met
proc stress::largest {times first second} {
    set worst -1.0
    set when 0.0
    foreach t $times a $first b $second {
        set value [expr {abs($a - $b)}]
        if {$value > $worst} {
            set worst $value
            set when $t
        }
    }
    return [list $worst $when]
}

# worst vgs, vgd and vds of each device over runs, each run a {name path} pair
proc stress::worst {devices runs} {
    set nodes {}
    foreach device $devices {
        lappend nodes [dict get $device d] [dict get $device g] [dict get $device s]
    }
    set result {}
    foreach device $devices {
        lappend result [dict merge $device {vgs {-1 {} 0} vgd {-1 {} 0} vds {-1 {} 0}}]
    }
    foreach run $runs {
        lassign $run mode path
        set columns [waves $path $nodes]
        set times [dict get $columns time]
        set next {}
        foreach device $result {
            foreach {quantity one two} {vgs g s vgd g d vds d s} {
                lassign [largest $times [dict get $columns [dict get $device $one]] \
                    [dict get $columns [dict get $device $two]]] value when
                if {$value > [lindex [dict get $device $quantity] 0]} {
                    dict set device $quantity [list $value $mode $when]
                }
            }
            lappend next $device
        }
        set result $next
    }
    return $result
}

proc stress::short {device} {
    variable rated
    variable slack
    return [expr {[dict get $device l] < [dict get $rated [dict get $device type]] - $slack}]
}

# largest of each quantity over all devices and over those shorter than rated
proc stress::figures {result} {
    variable limit
    set figures [dict create]
    foreach quantity {vgs vgd vds} {
        dict set figures ${quantity}_v {-1 {} {} 0}
        dict set figures short_${quantity}_v {-1 {} {} 0}
    }
    set over {}
    foreach device $result {
        foreach quantity {vgs vgd vds} {
            lassign [dict get $device $quantity] value mode when
            set entry [list $value [dict get $device name] $mode $when]
            set keys [list ${quantity}_v]
            if {[short $device]} {
                lappend keys short_${quantity}_v
            }
            foreach key $keys {
                if {$value > [lindex [dict get $figures $key] 0]} {
                    dict set figures $key $entry
                }
            }
            if {$value > [dict get $limit $quantity]} {
                lappend over [list [dict get $device name] [dict get $device type] \
                    [dict get $device l] $quantity $value $mode $when]
            }
        }
    }
    return [list $figures [lsort -index 0 $over]]
}

proc stress::report {listing runs require} {
    variable limit
    set devices [devices $listing]
    foreach prefix $require {
        set count 0
        foreach device $devices {
            if {[string match "$prefix*" [dict get $device name]]} {
                incr count
            }
        }
        if {$count == 0} {
            error "no mos under $prefix in $listing"
        }
    }
    set pairs {}
    foreach path $runs {
        lappend pairs [list [file rootname [file tail $path]] $path]
    }
    set result [worst $devices $pairs]
    lassign [figures $result] figures over
    set shorts 0
    foreach device $devices {
        incr shorts [short $device]
    }

    set lines {}
    lappend lines [format "devices = %d" [llength $devices]]
    lappend lines [format "short_devices = %d" $shorts]
    foreach key {vgs_v vgd_v vds_v short_vgs_v short_vgd_v short_vds_v} {
        lassign [dict get $figures $key] value name mode when
        if {$value < 0} {
            if {[string match short_* $key]} continue
            error "no figure for $key"
        }
        lappend lines [format "%s = %.4f" $key $value]
        lappend lines [format "  worst %s: %s in %s at %.4g us" $key $name $mode [expr {1e6 * $when}]]
    }
    set names {}
    foreach entry $over {
        lappend names [lindex $entry 0]
    }
    lappend lines [format "over_rating_devices = %d" [llength [lsort -unique $names]]]
    foreach entry $over {
        lassign $entry name type length quantity value mode when
        lappend lines [format "  over %.1f V: %s %s l %.2f um |%s| %.3f V in %s at %.4g us" \
            [dict get $limit $quantity] $name $type [expr {1e6 * $length}] [string toupper $quantity] $value $mode [expr {1e6 * $when}]]
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set require {}
    while {[string match --* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        if {$option ne "--require" || $value eq ""} {
            puts stderr "usage: stress.tcl \[--require PREFIX\]... LISTING RAW..."
            exit 2
        }
        lappend require [string tolower $value]
    }
    if {[llength $argv] < 2} {
        puts stderr "usage: stress.tcl \[--require PREFIX\]... LISTING RAW..."
        exit 2
    }
    if {[catch {stress::report [lindex $argv 0] [lrange $argv 1 end] $require} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
