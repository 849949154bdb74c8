namespace eval fit {
    variable electron_fc 1.602177e-4
    variable injection_s 50e-9
    variable edge_s 1e-9
}

proc fit::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# "name value" lines, each name once
proc fit::table {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set table [dict create]
    foreach line $lines {
        if {[llength $line] != 2} {
            error "$path: not a name and a value: '$line'"
        }
        lassign $line name value
        if {[dict exists $table $name]} {
            error "$path: $name is given twice"
        }
        dict set table $name [number $value "$path: $name"]
    }
    return $table
}

proc fit::value {table name path} {
    if {![dict exists $table $name]} {
        error "$path has no $name"
    }
    return [dict get $table $name]
}

# time and value columns as written by wrdata, time rising
proc fit::waveform {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set points {}
    set last -Inf
    foreach line $lines {
        if {[llength $line] != 2} {
            error "$path: not a time and a value: '$line'"
        }
        set time [number [lindex $line 0] "$path: time"]
        set level [number [lindex $line 1] "$path: value"]
        if {$time <= $last} {
            error "$path: time does not rise at $time"
        }
        set last $time
        lappend points [list $time $level]
    }
    if {[llength $points] < 100} {
        error "$path: [llength $points] points are too few for a pulse"
    }
    return $points
}

# the shape u^n exp(n (1 - u)) has its peak of 1 at u = 1
proc fit::shape {u order} {
    if {$u <= 0} {
        return 0.0
    }
    return [expr {exp($order * (log($u) + 1.0 - $u))}]
}

proc fit::bisect {function low high target} {
    set below [expr {[{*}$function $low] < $target}]
    if {$below == ([{*}$function $high] < $target)} {
        error "no solution between $low and $high"
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {([{*}$function $middle] < $target) == $below} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# where the shape of an order crosses half its peak, before and after it
proc fit::halves {order} {
    set rising [bisect [list fit::shape_at $order] 1e-9 1.0 0.5]
    set falling [bisect [list fit::shape_at $order] 1.0 100.0 0.5]
    return [list $rising $falling]
}

proc fit::shape_at {order u} {
    return [shape $u $order]
}

# share of the half-height width that lies before the peak
proc fit::lead {order} {
    lassign [halves $order] rising falling
    return [expr {(1.0 - $rising) / ($falling - $rising)}]
}

# Peak and half-height times of a pulse against its baseline before the
# injection. The order comes from how much of the width leads the peak, and the
# delay from the width itself.
proc fit::pulse {points charge_fc} {
    variable injection_s
    if {$charge_fc <= 0} {
        error "the injected charge must be positive, got $charge_fc fC"
    }

    set sum 0.0
    set count 0
    foreach point $points {
        lassign $point time level
        if {$time >= $injection_s - 30e-9 && $time <= $injection_s - 5e-9} {
            set sum [expr {$sum + $level}]
            incr count
        }
    }
    if {$count < 10} {
        error "the pulse has no baseline before the injection"
    }
    set baseline [expr {$sum / $count}]

    set peak_index -1
    set largest 0.0
    set index 0
    foreach point $points {
        lassign $point time level
        if {$time > $injection_s && abs($level - $baseline) > $largest} {
            set largest [expr {abs($level - $baseline)}]
            set peak_index $index
        }
        incr index
    }
    if {$peak_index < 1 || $peak_index >= [llength $points] - 1 || $largest < 1e-6} {
        error "the pulse has no peak"
    }

    # parabola through the three samples about the peak
    lassign [lindex $points [expr {$peak_index - 1}]] t0 v0
    lassign [lindex $points $peak_index] t1 v1
    lassign [lindex $points [expr {$peak_index + 1}]] t2 v2
    set curvature [expr {$v0 - 2.0 * $v1 + $v2}]
    set shift [expr {$curvature == 0 ? 0.0 : 0.5 * ($v0 - $v2) / $curvature}]
    set peak_time [expr {$t1 + $shift * ($t2 - $t1)}]
    set peak_level [expr {$v1 - 0.25 * ($v0 - $v2) * $shift}]
    set amplitude [expr {$peak_level - $baseline}]
    set sign [expr {$amplitude < 0 ? -1.0 : 1.0}]

    set half [expr {0.5 * abs($amplitude)}]
    set rising {}
    set falling {}
    set previous {}
    set index 0
    foreach point $points {
        lassign $point time level
        set height [expr {$sign * ($level - $baseline)}]
        if {$previous ne "" && $time > $injection_s} {
            lassign $previous last_time last_height
            set crossed [expr {($last_height - $half) * ($height - $half) <= 0 && $last_height != $height}]
            if {$crossed} {
                set at [expr {$last_time + ($half - $last_height) * ($time - $last_time) / ($height - $last_height)}]
                if {$index <= $peak_index && $rising eq ""} {
                    set rising $at
                } elseif {$index > $peak_index && $falling eq ""} {
                    set falling $at
                }
            }
        }
        set previous [list $time $height]
        incr index
    }
    if {$rising eq "" || $falling eq ""} {
        error "the pulse does not cross half its height on both sides of its peak"
    }

    set peaking [expr {$peak_time - $injection_s}]
    set lead [expr {($peak_time - $rising) / ($falling - $rising)}]
    if {[catch {bisect fit::lead 0.3 30.0 $lead} order]} {
        error "no order of the shape gives a lead of [format %.3f $lead]"
    }
    lassign [halves $order] u_rising u_falling
    set delay [expr {$peaking - ($falling - $rising) / ($u_falling - $u_rising)}]
    # a pulse with no delay fits a delay of rounding size either side of zero
    if {$delay < -0.01 * $peaking || $delay >= $peaking} {
        error "the fitted delay [format %.3g $delay] s lies outside the peaking time"
    }
    set delay [expr {max($delay, 0.0)}]

    return [dict create gain_v_per_fc [expr {$amplitude / $charge_fc}] baseline_v $baseline \
        peaking_s $peaking delay_s $delay order $order]
}

# A first-order lag driven by a ramp of one edge time, centred on zero, as the
# part of its final step reached at a time.
proc fit::lag_response {tau time} {
    variable edge_s
    set start [expr {-0.5 * $edge_s}]
    set end [expr {0.5 * $edge_s}]
    if {$time <= $start} {
        return 0.0
    }
    if {$time <= $end} {
        set elapsed [expr {$time - $start}]
        return [expr {($elapsed - $tau * (1.0 - exp(-$elapsed / $tau))) / $edge_s}]
    }
    return [expr {1.0 - $tau / $edge_s * (exp(-($time - $end) / $tau) - exp(-($time - $start) / $tau))}]
}

# the time constant whose half-step point falls at a delay after the edge's middle
proc fit::lag_tau {delay} {
    if {$delay <= 0} {
        error "the half-step point comes [format %.3g $delay] s after the edge"
    }
    return [bisect [list fit::lag_half_delay] 1e-13 1e-6 $delay]
}

proc fit::lag_half_delay {tau} {
    return [bisect [list fit::lag_response $tau] -1e-9 1e-4 0.5]
}

# Two held steps from the shaper's reference level, a small one and a large
# one. Levels are on the hold capacitor, and the pedestal is referred to it.
proc fit::hold {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set rows {}
    set names {swing vref held_base held_span out_base out_span pedestal droop held_delay out_delay}
    foreach line $lines {
        if {[lindex $line 0] ne "step" || [llength $line] != [llength $names] + 1} {
            error "$path: not a step row: '$line'"
        }
        set row [dict create]
        foreach name $names value [lrange $line 1 end] {
            dict set row $name [number $value "$path: $name"]
        }
        lappend rows $row
    }
    if {[llength $rows] != 2} {
        error "$path: two step rows are needed, got [llength $rows]"
    }
    lassign [lsort -command fit::by_swing $rows] small large
    if {[dict get $small swing] == [dict get $large swing]} {
        error "$path: both steps are the same"
    }

    dict with large {}
    if {abs($held_span) < 1e-3} {
        error "$path: the hold capacitor did not follow the large step"
    }
    set buffer_gain [expr {$out_span / $held_span}]
    set buffer_offset [expr {$out_base - $buffer_gain * $held_base}]
    set large_level [expr {$held_base + $held_span}]
    set large_pedestal [expr {$pedestal / $buffer_gain}]

    dict with small {}
    set small_level [expr {$held_base + $held_span}]
    set small_pedestal [expr {$pedestal / $buffer_gain}]
    set pedestal_slope [expr {($large_pedestal - $small_pedestal) / ($large_level - $small_level)}]
    set reference_pedestal [expr {$small_pedestal - $pedestal_slope * ($small_level - $vref)}]

    # settling from the small step, which keeps the buffer out of slewing
    set track_tau [lag_tau $held_delay]
    set buffer_delay [expr {$out_delay - $held_delay}]
    if {$buffer_delay <= 0} {
        error "$path: the output crosses half the step before the hold capacitor"
    }

    return [dict create buffer_gain $buffer_gain buffer_offset_v $buffer_offset \
        pedestal_v $reference_pedestal pedestal_slope $pedestal_slope pedestal_reference_v $vref \
        track_tau_s $track_tau buffer_tau_s [expr {$buffer_delay / log(2.0)}] \
        droop_v_per_s [expr {$droop / $buffer_gain}]]
}

proc fit::by_swing {first second} {
    return [expr {abs([dict get $first swing]) < abs([dict get $second swing]) ? -1 : 1}]
}

# tracked output levels of the mismatch runs, sample deviation of each range
proc fit::spread {paths} {
    set levels {hg {} lg {}}
    foreach path $paths {
        set channel [open $path]
        set line [string trim [read $channel]]
        close $channel
        if {[llength $line] != 3 || [lindex $line 0] ne "baseline"} {
            error "$path: not a baseline row: '$line'"
        }
        dict lappend levels hg [number [lindex $line 1] "$path: high-gain level"]
        dict lappend levels lg [number [lindex $line 2] "$path: low-gain level"]
    }
    set count [llength $paths]
    if {$count < 3} {
        error "a spread needs three mismatch samples or more, got $count"
    }
    set result [dict create]
    foreach range {hg lg} {
        set mean [expr {[tcl::mathop::+ {*}[dict get $levels $range]] / $count}]
        set sum 0.0
        foreach level [dict get $levels $range] {
            set sum [expr {$sum + ($level - $mean) ** 2}]
        }
        dict set result $range [expr {sqrt($sum / ($count - 1))}]
    }
    return $result
}

proc fit::all {frontend_path pulse_hg_path pulse_lg_path hold_path noise_path spread_paths} {
    variable electron_fc
    set frontend [table $frontend_path]
    set noise [table $noise_path]
    set hold [hold $hold_path]
    set spread [spread $spread_paths]
    set buffer_gain [dict get $hold buffer_gain]

    set params [dict create]
    foreach range {hg lg} path [list $pulse_hg_path $pulse_lg_path] {
        set charge [value $frontend ${range}_charge_fc $frontend_path]
        set pulse [pulse [waveform $path] $charge]
        dict for {name number} $pulse {
            dict set params ${range}_$name $number
        }
        set per_electron [expr {abs([dict get $pulse gain_v_per_fc]) * $buffer_gain * $electron_fc}]
        dict set params ${range}_enc_e [expr {[value $noise ${range}_onoise_v $noise_path] / $per_electron}]
        dict set params ${range}_spread_v [dict get $spread $range]
    }
    return [dict merge $params $hold]
}

proc fit::write {path params} {
    set channel [open $path w]
    puts $channel "# model parameters, written by model/fit.tcl from the block runs beside this file"
    dict for {name number} $params {
        puts $channel [format "%s %.9g" $name $number]
    }
    close $channel
}
