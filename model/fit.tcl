namespace eval fit {
    variable electron_fc 1.602177e-4
    variable injection_s 50e-9
    variable tail_reference_s 1e-6
    variable full_scale_fc {hg 200.0 lg 1600.0}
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

# wrdata's columns, a time and a value for each vector, on one time axis that rises
proc fit::waveform {path {vectors 1}} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set points {}
    set last -Inf
    foreach line $lines {
        if {[llength $line] != 2 * $vectors} {
            error "$path: not a time and [expr {$vectors == 1 ? {a value} : "$vectors values"}]: '$line'"
        }
        set time [number [lindex $line 0] "$path: time"]
        set point [list $time]
        foreach {at level} $line {
            if {[number $at "$path: time"] != $time} {
                error "$path: the vectors are not on one time axis at $time"
            }
            lappend point [number $level "$path: value"]
        }
        if {$time <= $last} {
            error "$path: time does not rise at $time"
        }
        set last $time
        lappend points $point
    }
    if {[llength $points] < 100} {
        error "$path: [llength $points] points are too few for a pulse"
    }
    return $points
}

# one vector of a waveform as time and value
proc fit::trace {points index} {
    return [lmap point $points {list [lindex $point 0] [lindex $point $index]}]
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

# mean level over 30 to 5 ns before the injection, from at least MINIMUM points
proc fit::before {points minimum what} {
    variable injection_s
    set sum 0.0
    set count 0
    foreach point $points {
        lassign $point time level
        if {$time >= $injection_s - 30e-9 && $time <= $injection_s - 5e-9} {
            set sum [expr {$sum + $level}]
            incr count
        }
    }
    if {$count < $minimum} {
        error "the $what has no baseline before the injection"
    }
    return [expr {$sum / $count}]
}

# Peak and half-height times of a pulse against its baseline before the
# injection. The order comes from how much of the width leads the peak, and the
# delay from the width itself.
proc fit::pulse {points charge_fc} {
    variable injection_s
    if {$charge_fc <= 0} {
        error "the injected charge must be positive, got $charge_fc fC"
    }

    set baseline [before $points 10 pulse]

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

# Time constant of a first-order lag from its input and output, tau y' = x - y,
# by least squares over every sample, with y' from central differences.
proc fit::lag {input output what} {
    if {[llength $input] != [llength $output] || [llength $input] < 3} {
        error "$what: the input and output of the lag are not on one time axis"
    }
    set across 0.0
    set squares 0.0
    for {set index 1} {$index < [llength $output] - 1} {incr index} {
        lassign [lindex $output [expr {$index - 1}]] before_time before
        lassign [lindex $output $index] time level
        lassign [lindex $output [expr {$index + 1}]] after_time after
        lassign [lindex $input $index] input_time drive
        if {$input_time != $time} {
            error "$what: the input and output of the lag are not on one time axis"
        }
        set slope [expr {($after - $before) / ($after_time - $before_time)}]
        set across [expr {$across + ($drive - $level) * $slope}]
        set squares [expr {$squares + $slope * $slope}]
    }
    if {$squares == 0.0} {
        error "$what: the output does not move"
    }
    set tau [expr {$across / $squares}]
    if {$tau <= 0.0} {
        error "$what: the output leads its input by [format %.3g [expr {-$tau}]] s"
    }
    return $tau
}

# the hold capacitor lags the shaper's output, and the output lags the hold capacitor
proc fit::lags {points buffer_gain buffer_offset} {
    set shaped [trace $points 1]
    set held [trace $points 2]
    set driven [lmap point $points {list [lindex $point 0] [expr {$buffer_gain * [lindex $point 2] + $buffer_offset}]}]
    return [dict create track_tau_s [lag $shaped $held "hold capacitor"] \
        buffer_tau_s [lag $driven [trace $points 3] "buffer"]]
}

# Rows "hold RANGE LEVEL PEDESTAL BUFFER_STEP" held on the channel with A2 driving
# the switch, two levels a range, and one row "droop RATE". LEVEL is the hold
# capacitor's level as the switch opens, PEDESTAL its step in hold, and
# BUFFER_STEP the output less the hold capacitor in hold.
proc fit::hold {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set rows {hg {} lg {}}
    set droop {}
    foreach line $lines {
        if {[lindex $line 0] eq "hold" && [llength $line] == 5 && [lindex $line 1] in {hg lg}} {
            lassign $line -> range level pedestal step
            dict lappend rows $range [list [number $level "$path: level"] \
                [number $pedestal "$path: pedestal"] [number $step "$path: buffer step"]]
        } elseif {[lindex $line 0] eq "droop" && [llength $line] == 2 && $droop eq ""} {
            set droop [number [lindex $line 1] "$path: droop"]
        } else {
            error "$path: not a hold row: '$line'"
        }
    }
    if {$droop eq ""} {
        error "$path has no droop"
    }

    set result [dict create droop_v_per_s $droop]
    set held {}
    foreach range {hg lg} {
        if {[llength [dict get $rows $range]] != 2} {
            error "$path: two $range rows are needed, got [llength [dict get $rows $range]]"
        }
        lassign [lsort -real -index 0 -decreasing [dict get $rows $range]] high low
        lassign $high high_level high_pedestal
        lassign $low low_level low_pedestal
        if {$high_level - $low_level < 0.01} {
            error "$path: the two $range levels lie within 10 mV"
        }
        dict set result ${range}_pedestal_v $high_pedestal
        dict set result ${range}_pedestal_slope [expr {($high_pedestal - $low_pedestal) / ($high_level - $low_level)}]
        dict set result ${range}_pedestal_reference_v $high_level
        foreach row [list $high $low] {
            lassign $row level pedestal step
            lappend held [list [expr {$level + $pedestal}] $step]
        }
    }

    # output less hold capacitor is (gain - 1) level + offset, a line through all four
    set count [llength $held]
    set mean_level [expr {[tcl::mathop::+ {*}[lmap row $held {lindex $row 0}]] / $count}]
    set mean_step [expr {[tcl::mathop::+ {*}[lmap row $held {lindex $row 1}]] / $count}]
    set across 0.0
    set squares 0.0
    foreach row $held {
        lassign $row level step
        set across [expr {$across + ($level - $mean_level) * ($step - $mean_step)}]
        set squares [expr {$squares + ($level - $mean_level) ** 2}]
    }
    set slope [expr {$across / $squares}]
    dict set result buffer_gain [expr {1.0 + $slope}]
    dict set result buffer_offset_v [expr {$mean_step - $slope * $mean_level}]
    return $result
}

# lowest level of each vector after the injection
proc fit::floors {points} {
    variable injection_s
    set lowest {}
    foreach point $points {
        if {[lindex $point 0] <= $injection_s} {
            continue
        }
        set values [lrange $point 1 end]
        if {$lowest eq ""} {
            set lowest $values
        } else {
            set lowest [lmap value $values least $lowest {expr {min($value, $least)}}]
        }
    }
    if {$lowest eq ""} {
        error "the waveform ends before the injection"
    }
    return $lowest
}

# Tracked output levels of the mismatch runs. The ranges of one sample share most of
# their offset, so the spread is the high-gain deviation and that of the low-gain
# level less the high-gain one.
proc fit::spread {paths} {
    set levels {hg {} difference {}}
    foreach path $paths {
        set channel [open $path]
        set line [string trim [read $channel]]
        close $channel
        if {[llength $line] != 3 || [lindex $line 0] ne "baseline"} {
            error "$path: not a baseline row: '$line'"
        }
        set high [number [lindex $line 1] "$path: high-gain level"]
        set low [number [lindex $line 2] "$path: low-gain level"]
        dict lappend levels hg $high
        dict lappend levels difference [expr {$low - $high}]
    }
    set count [llength $paths]
    if {$count < 3} {
        error "a spread needs three mismatch samples or more, got $count"
    }
    set result [dict create]
    foreach name {hg difference} {
        set mean [expr {[tcl::mathop::+ {*}[dict get $levels $name]] / $count}]
        set sum 0.0
        foreach level [dict get $levels $name] {
            set sum [expr {$sum + ($level - $mean) ** 2}]
        }
        dict set result $name [expr {sqrt($sum / ($count - 1))}]
    }
    return $result
}

# Rows "aperture RANGE HOLD_AT_S HELD_V", one a range, held on the falling side of
# the tracked mid-scale pulse. The switch opens a little after the hold's edge, so
# the held level, less its pedestal, is found on the tracked hold capacitor, and
# the time from the edge to there is the range's aperture delay.
proc fit::aperture {path traces hold} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set rows [dict create]
    foreach line $lines {
        if {[llength $line] != 4 || [lindex $line 0] ne "aperture" || [lindex $line 1] ni {hg lg}} {
            error "$path: not an aperture row: '$line'"
        }
        lassign $line -> range hold_at held
        if {[dict exists $rows $range]} {
            error "$path: two $range rows"
        }
        dict set rows $range [list [number $hold_at "$path: hold instant"] [number $held "$path: held level"]]
    }

    set result [dict create]
    foreach range {hg lg} {
        if {![dict exists $rows $range]} {
            error "$path has no $range row"
        }
        lassign [dict get $rows $range] hold_at held
        set slope [dict get $hold ${range}_pedestal_slope]
        set level [expr {($held - [dict get $hold ${range}_pedestal_v] \
            + $slope * [dict get $hold ${range}_pedestal_reference_v]) / (1.0 + $slope)}]

        # first crossing of that level after the edge
        set trace [dict get $traces $range]
        set crossed {}
        set previous {}
        foreach point $trace {
            lassign $point time value
            if {$previous ne "" && $time > $hold_at} {
                lassign $previous last_time last_value
                if {($last_value - $level) * ($value - $level) <= 0 && $value != $last_value} {
                    set crossed [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
                    break
                }
            }
            set previous $point
        }
        if {$crossed eq ""} {
            error "the $range level held at [format %.4g $hold_at] s is not on the tracked pulse after it"
        }
        set delay [expr {$crossed - $hold_at}]
        if {$delay < 0} {
            error "the $range level held at [format %.4g $hold_at] s was passed before the hold's edge"
        }
        if {$delay > 5e-9} {
            error "the $range aperture delay of [format %.3g $delay] s is too long for a switch"
        }
        dict set result ${range}_aperture_s $delay
    }
    return $result
}

# Rows "clip RANGE CHARGE_FC HOLD_AT_S HELD_V", three or more a range, held over
# full scale at the strobe and read on the hold capacitor. Each gives the level that
# the capacitor holds, less the pedestal that the model adds at the hold, and the
# shaper's linear level from the fitted pulse one track lag before the switch opens,
# because the capacitor follows a clamp that moves with the pulse.
proc fit::clamp {path pulses hold apertures track_tau} {
    variable injection_s
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set rows {hg {} lg {}}
    foreach line $lines {
        if {[llength $line] != 5 || [lindex $line 0] ne "clip" || [lindex $line 1] ni {hg lg}} {
            error "$path: not a clip row: '$line'"
        }
        lassign $line -> range charge hold_at held
        dict lappend rows $range [list [number $charge "$path: charge"] \
            [number $hold_at "$path: hold instant"] [number $held "$path: held level"]]
    }

    set result [dict create]
    foreach range {hg lg} {
        set count [llength [dict get $rows $range]]
        if {$count < 3} {
            error "$path: three $range rows or more are needed, got $count"
        }
        dict set result ${range}_clamp_points $count
        set pulse [dict get $pulses $range]
        dict with pulse {}
        set pedestal [dict get $hold ${range}_pedestal_v]
        set slope [dict get $hold ${range}_pedestal_slope]
        set reference [dict get $hold ${range}_pedestal_reference_v]
        set aperture [dict get $apertures ${range}_aperture_s]
        set index 0
        set last Inf
        foreach row [lsort -real -index 0 [dict get $rows $range]] {
            lassign $row charge hold_at held
            set u [expr {($hold_at + $aperture - $track_tau - $injection_s - $delay_s) / ($peaking_s - $delay_s)}]
            set drive [expr {$baseline_v + $gain_v_per_fc * $charge * [shape $u $order]}]
            set level [expr {($held - $pedestal + $slope * $reference) / (1.0 + $slope)}]
            if {$level <= $drive} {
                error "the $range run of [format %.0f $charge] fC did not clip: it held\
                    [format %.3f $level] V against [format %.3f $drive] V unclipped"
            }
            if {$drive >= $last} {
                error "$path: the $range drives do not fall as the charge rises"
            }
            set last $drive
            incr index
            dict set result ${range}_clamp_drive_${index}_v $drive
            dict set result ${range}_clamp_level_${index}_v $level
        }
    }
    return $result
}

# The level that an overload leaves, per fC against the baseline before the
# injection, at a reference time after it, and the time from there until the
# level has fallen to 1/e of that.
proc fit::tail {points charge_fc reference_s} {
    variable injection_s
    if {$charge_fc <= 0} {
        error "the injected charge must be positive, got $charge_fc fC"
    }
    set baseline [before $points 2 tail]

    set at [expr {$injection_s + $reference_s}]
    set reference {}
    set fallen {}
    set previous {}
    foreach point $points {
        lassign $point time level
        set deviation [expr {$level - $baseline}]
        if {$reference eq "" && $previous ne "" && $time >= $at} {
            lassign $previous last_time last_deviation
            set reference [expr {$last_deviation + ($deviation - $last_deviation) * ($at - $last_time) / ($time - $last_time)}]
            if {abs($reference) < 1e-5} {
                error "the tail is [format %.3g [expr {1e3 * $reference}]] mV at [format %.3g $reference_s] s, too small to fit"
            }
            set target [expr {abs($reference) * exp(-1.0)}]
        }
        if {$reference ne "" && $time > $at && abs($deviation) <= $target} {
            lassign $previous last_time last_deviation
            set fallen [expr {$last_time + (abs($last_deviation) - $target) * ($time - $last_time) \
                / (abs($last_deviation) - abs($deviation))}]
            break
        }
        set previous [list $time $deviation]
    }
    if {$reference eq ""} {
        error "the tail run ends before [format %.3g $reference_s] s after the injection"
    }
    if {$fallen eq ""} {
        error "the tail does not fall to 1/e of its level within the run"
    }
    return [dict create tail_v_per_fc [expr {$reference / $charge_fc}] tail_tau_s [expr {$fallen - $at}]]
}

# paths: frontend, pulse_hg, pulse_lg, hold, aperture, clip, swing, swing_hg,
# swing_lg, tail_hg, tail_lg, noise, spread (a list)
proc fit::all {paths} {
    variable electron_fc
    variable tail_reference_s
    variable full_scale_fc
    foreach name {frontend pulse_hg pulse_lg hold aperture clip swing swing_hg swing_lg tail_hg tail_lg noise spread} {
        if {![dict exists $paths $name]} {
            error "no $name among the fit's inputs"
        }
    }
    set frontend [table [dict get $paths frontend]]
    set swing [table [dict get $paths swing]]
    set noise [table [dict get $paths noise]]
    set hold [hold [dict get $paths hold]]
    set spread [spread [dict get $paths spread]]
    set buffer_gain [dict get $hold buffer_gain]
    set buffer_offset [dict get $hold buffer_offset_v]

    set params [dict create spread_v [dict get $spread hg] range_spread_v [dict get $spread difference] \
        tail_reference_s $tail_reference_s]
    set pulses [dict create]
    set traces [dict create]
    foreach range {hg lg} {
        set charge [value $frontend ${range}_charge_fc [dict get $paths frontend]]
        set points [waveform [dict get $paths pulse_$range] 3]
        set pulse [pulse [trace $points 1] $charge]
        dict set pulses $range $pulse
        dict set traces $range [trace $points 2]
        dict for {name number} $pulse {
            dict set params ${range}_$name $number
        }
        if {$range eq "hg"} {
            set lags [lags $points $buffer_gain $buffer_offset]
        }
        set gain [dict get $pulse gain_v_per_fc]
        set per_electron [expr {abs($gain) * $buffer_gain * $electron_fc}]
        dict set params ${range}_enc_e [expr {[value $noise ${range}_onoise_v [dict get $paths noise]] / $per_electron}]

        # a run that did not clip would put the floors inside the range
        set over [value $swing ${range}_charge_fc [dict get $paths swing]]
        lassign [floors [waveform [dict get $paths swing_$range] 2]] shaper_floor output_floor
        set baseline [dict get $pulse baseline_v]
        set linear [expr {abs($gain) * $over}]
        if {$baseline - $shaper_floor > 0.8 * $linear
                || $buffer_gain * $baseline + $buffer_offset - $output_floor > 0.8 * $buffer_gain * $linear} {
            error "the $range run of [format %.0f $over] fC did not clip: it swung\
                [format %.3f [expr {$baseline - $shaper_floor}]] V against [format %.3f $linear] V unclipped"
        }
        dict set params ${range}_output_floor_v $output_floor

        # the tail is taken per fC beyond full scale, where the channel starts to overload
        set tail_charge [value $swing ${range}_tail_charge_fc [dict get $paths swing]]
        set full_scale [dict get $full_scale_fc $range]
        dict for {name number} [tail [waveform [dict get $paths tail_$range]] [expr {$tail_charge - $full_scale}] \
                $tail_reference_s] {
            dict set params ${range}_$name $number
        }
        dict set params ${range}_tail_from_fc $full_scale
    }
    set apertures [aperture [dict get $paths aperture] $traces $hold]
    set clamp [clamp [dict get $paths clip] $pulses $hold $apertures [dict get $lags track_tau_s]]
    return [dict merge $params $hold $lags $apertures $clamp]
}

proc fit::write {path params} {
    set channel [open $path w]
    puts $channel "# model parameters, written by model/fit.tcl from the block runs beside this file"
    dict for {name number} $params {
        puts $channel [format "%s %.9g" $name $number]
    }
    close $channel
}
