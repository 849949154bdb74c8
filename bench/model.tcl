#!/usr/bin/env tclsh

set root [pwd]
source [file join $root model fit.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set, so there is no corner to run at"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

# seeds of their own, apart from the 1 to 30 of the baseline_sigma row
set mismatch_seeds {}
for {set seed 101} {$seed <= 130} {incr seed} {
    lappend mismatch_seeds $seed
}

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A bench deck keeps its title line first, then takes the corner's header and
# cells, and its own includes are made absolute because it runs in another folder.
proc compose {deck header_text} {
    global root netlist
    set lines [split [string trimright [slurp [file join $root bench $deck]]] "\n"]
    set out [list [lindex $lines 0] [string trimright $header_text] ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file normalize [file join $root bench $path]]"
        }
        lappend out $line
    }
    return "[join $out \n]\n"
}

# ngspice can end well after an error or a failed measure, so its log is read too
proc simulate {name deck {header_text ""}} {
    global dir header
    if {$header_text eq ""} {
        set header_text [slurp $header]
    }
    set folder [file join $dir $name]
    file delete -force $folder
    file mkdir $folder
    spit [file join $folder run.sp] [compose $deck $header_text]
    set log [file join $folder run.log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]} {
        fail "ngspice stopped on $deck in $folder: $message"
    }
    foreach line [split [slurp $log] "\n"] {
        if {[regexp -nocase {\merror\M|out of interval|meas\S*\s.*failed|timestep too small} $line]} {
            fail "$deck in $folder: $line"
        }
    }
    return $folder
}

# the corner's libraries with their mismatch sections, and a seed of their own
proc mismatch_header {seed} {
    global header
    set changed 0
    set out {}
    foreach line [split [slurp $header] "\n"] {
        if {[regexp {^(\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)\s*$} $line -> head kind section]} {
            set line "$head${section}_mismatch"
            incr changed
        } elseif {[regsub {seed=\d+} $line "seed=$seed" line]} {
            incr changed
        }
        lappend out $line
    }
    if {$changed != 6} {
        fail "the corner's header does not have the five libraries and the seed that a mismatch run needs"
    }
    return [join $out \n]
}

# block runs
set frontend [simulate frontend model_frontend.spice]
set swing [simulate swing model_swing.spice]
set noise [simulate noise model_noise.spice]
set spread {}
foreach seed $mismatch_seeds {
    lappend spread [file join [simulate spread_$seed model_spread.spice [mismatch_header $seed]] spread.txt]
}

# fit
if {[catch {
    fit::write [file join $dir ishape.params] [fit::all [dict create \
        frontend [file join $frontend frontend.txt] \
        pulse_hg [file join $frontend pulse_hg.txt] pulse_lg [file join $frontend pulse_lg.txt] \
        hold [file join $frontend hold.txt] aperture [file join $frontend aperture.txt] \
        clip [file join $frontend clip.txt] \
        swing [file join $swing swing.txt] \
        swing_hg [file join $swing swing_hg.txt] swing_lg [file join $swing swing_lg.txt] \
        tail_hg [file join $swing tail_hg.txt] tail_lg [file join $swing tail_lg.txt] \
        noise [file join $noise noise.txt] spread $spread]]
} message]} {
    fail "fit: $message"
}
puts [string trimright [slurp [file join $dir ishape.params]]]

# model testbench in Icarus
set build [file join $dir icarus]
file mkdir $build
if {[catch {exec iverilog -g2012 -Wall -o [file join $build ishape_tb.vvp] \
        [file join $root model ishape.sv] [file join $root model ishape_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n [file join $build ishape_tb.vvp] +ishape_params=[file join $dir ishape.params] \
        > [file join $build ishape_tb.log] 2>@1} message]} {
    fail "the model's testbench stopped: $message"
}
set model_log [slurp [file join $build ishape_tb.log]]
puts [string trimright $model_log]
if {![regexp {(?n)^testbench: (\d+) checks, (\d+) failed$} $model_log -> checks failures] || $checks == 0} {
    fail "the model's testbench gave no verdict"
}
if {$failures > 0} {
    fail "the model's testbench failed $failures of $checks checks"
}

# channel on transistors, each point held as the model's testbench holds it
set points [slurp [file join [simulate points model_points.spice] run.log]]

# figure names: model's testbench, points deck, bench
set compared {
    held_mv peak_mv peak_error_pct
    small_mv small_mv small_error_pct
    late_mv late_mv late_error_pct
    full_scale_mv full_scale_mv full_scale_error_pct
    clipped_hg_mv clipped_hg_mv clipped_hg_error_pct
    clipped_lg_mv clipped_lg_mv clipped_lg_error_pct
    tail_hg_mv tail_hg_mv tail_hg_error
    tail_lg_mv tail_lg_mv tail_lg_error
    late_6ns_mv late_6ns_mv late_6ns_error_pct
}
set figures {}
foreach {model_name point_name error_name} $compared {
    if {![regexp "(?n)^model_$model_name = (\\S+)$" $model_log -> model_mv] || ![string is double -strict $model_mv]} {
        fail "the model's testbench printed no model_$model_name"
    }
    if {![regexp "(?n)^point_$point_name\\s*=\\s*(\\S+)" $points -> transistor_mv]
            || ![string is double -strict $transistor_mv]} {
        fail "the points run printed no point_$point_name"
    }
    lappend figures "transistor_$model_name = $transistor_mv"

    # a tail is judged against 10% of itself or 1 mV, whichever is larger
    if {[string match *_error_pct $error_name]} {
        if {$transistor_mv <= 0} {
            fail "the points run held no amplitude for point_$point_name: $transistor_mv mV"
        }
        set error [expr {100.0 * abs($model_mv - $transistor_mv) / $transistor_mv}]
    } else {
        set error [expr {abs($model_mv - $transistor_mv) / max(0.1 * abs($transistor_mv), 1.0)}]
    }
    lappend figures "$error_name = [format %.4g $error]"
}

# the charges that the transistors were given, each within 0.3% of its nominal
foreach name {small full_scale clipped_hg clipped_lg tail_hg tail_lg} {
    if {![regexp "(?n)^charge_${name}_fc\\s*=\\s*(\\S+)" $points -> charge] || ![string is double -strict $charge]} {
        fail "the points run printed no charge_${name}_fc"
    }
    lappend figures "charge_${name}_fc = $charge"
}
puts [join $figures \n]
