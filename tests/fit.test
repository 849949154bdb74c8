package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model fit.tcl]

proc case {name} {
    return [file join $::here cases model $name]
}

set scratch [makeDirectory fit_scratch]

proc scratch_file {name lines} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# textbook CR-RC² with equal time constants, t^2 exp(-t / tau), scaled to a peak amplitude
proc cr_rc2 {name baseline amplitude tau} {
    set lines {}
    for {set step 0} {$step <= 3530} {incr step} {
        set time [expr {$step * 1e-10}]
        set since [expr {$time - 50e-9}]
        set level $baseline
        if {$since > 0} {
            set level [expr {$baseline + $amplitude * ($since / (2.0 * $tau)) ** 2 * exp(2.0 - $since / $tau)}]
        }
        lappend lines [format "%.10e %.10e" $time $level]
    }
    return [scratch_file $name $lines]
}

# the fit's own family, with a delay and an order away from 2
proc family {name baseline amplitude peaking delay order} {
    set lines {}
    for {set step 0} {$step <= 3530} {incr step} {
        set time [expr {$step * 1e-10}]
        set u [expr {($time - 50e-9 - $delay) / ($peaking - $delay)}]
        lappend lines [format "%.10e %.10e" $time [expr {$baseline + $amplitude * [fit::shape $u $order]}]]
    }
    return [scratch_file $name $lines]
}

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test fit-pulse-1 {textbook CR-RC²: 5 mV/fC falling, 24 ns peaking, order 2, no delay} -body {
    set pulse [fit::pulse [fit::waveform [cr_rc2 crrc.txt 1.77 -0.5 12e-9]] 100.0]
    list [within [dict get $pulse gain_v_per_fc] -0.005 1e-6] \
        [within [dict get $pulse peaking_s] 24e-9 0.05e-9] \
        [within [dict get $pulse order] 2.0 0.02] \
        [within [dict get $pulse delay_s] 0.0 0.1e-9] \
        [within [dict get $pulse baseline_v] 1.77 1e-9]
} -result {1 1 1 1 1}

test fit-pulse-2 {delayed pulse of order 1.8, 0.625 mV/fC rising} -body {
    set pulse [fit::pulse [fit::waveform [family delayed.txt 1.66 0.5 23e-9 4e-9 1.8]] 800.0]
    list [within [dict get $pulse gain_v_per_fc] 0.000625 1e-7] \
        [within [dict get $pulse peaking_s] 23e-9 0.05e-9] \
        [within [dict get $pulse order] 1.8 0.02] \
        [within [dict get $pulse delay_s] 4e-9 0.1e-9]
} -result {1 1 1 1}

test fit-pulse-3 {the charge scales the gain, so half the charge gives twice the gain} -body {
    set path [cr_rc2 half.txt 1.77 -0.5 12e-9]
    expr {[dict get [fit::pulse [fit::waveform $path] 50.0] gain_v_per_fc]
        / [dict get [fit::pulse [fit::waveform $path] 100.0] gain_v_per_fc]}
} -match glob -result {2.0*}

test fit-pulse-4 {a flat trace has no peak} -body {
    fit::pulse [fit::waveform [family flat.txt 1.7 0.0 23e-9 4e-9 2.0]] 100.0
} -returnCodes error -result {the pulse has no peak}

# a first-order lag of a waveform sampled at equal steps, exact for a linear input between samples
proc lagged {points tau} {
    lassign [lindex $points 0] time level
    set output [list [list $time $level]]
    set previous_time $time
    set previous $level
    foreach point [lrange $points 1 end] {
        lassign $point time drive
        set step [expr {$time - $previous_time}]
        set slope [expr {($drive - $previous) / $step}]
        set level [expr {$drive - $slope * $tau + ($level - $previous + $slope * $tau) * exp(-$step / $tau)}]
        lappend output [list $time $level]
        set previous_time $time
        set previous $drive
    }
    return $output
}

# shaper's output, hold capacitor 0.5 ns behind it, and a buffer of gain 0.99 and
# offset 4 mV 1.5 ns behind that, as wrdata writes three vectors
proc channel_pulse {name shaped} {
    set held [lagged $shaped 0.5e-9]
    set driven [lmap point $held {list [lindex $point 0] [expr {0.99 * [lindex $point 1] + 0.004}]}]
    set out [lagged $driven 1.5e-9]
    set lines {}
    foreach a $shaped b $held c $out {
        lappend lines [format "%.10e %.12e %.10e %.12e %.10e %.12e" {*}$a {*}$b {*}$c]
    }
    return [scratch_file $name $lines]
}

test fit-lag-1 {a lag of 0.5 ns behind a CR-RC² pulse} -body {
    set input [fit::waveform [cr_rc2 lag_in.txt 1.77 -0.5 12e-9]]
    expr {abs([fit::lag $input [lagged $input 0.5e-9] test] / 0.5e-9 - 1.0) < 0.01}
} -result 1

test fit-lag-2 {hold capacitor and buffer lags of one pulse, the buffer's gain and offset taken out} -body {
    set lags [fit::lags [fit::waveform [channel_pulse lags.txt [fit::waveform [cr_rc2 lags_in.txt 1.77 -0.5 12e-9]]] 3] 0.99 0.004]
    list [expr {abs([dict get $lags track_tau_s] / 0.5e-9 - 1.0) < 0.01}] \
        [expr {abs([dict get $lags buffer_tau_s] / 1.5e-9 - 1.0) < 0.01}]
} -result {1 1}

test fit-lag-3 {an output that leads its input fails} -body {
    set input [fit::waveform [cr_rc2 lead_in.txt 1.77 -0.5 12e-9]]
    fit::lag [lagged $input 0.5e-9] $input test
} -returnCodes error -match glob -result {test: the output leads its input*}

# hold rows of both ranges: pedestal at the baseline and its slope with the level,
# buffer gain 0.9996 and offset -0.15 mV, droop -50 V/s
proc hold_rows {order} {
    set rows {}
    foreach {range level pedestal} {
        hg 1.77 0.00001 hg 1.27 -0.00001
        lg 1.67 0.00015 lg 1.17 -0.0001
    } {
        set held [expr {$level + $pedestal}]
        lappend rows [list hold $range $level $pedestal [expr {-0.0004 * $held - 0.00015}]]
    }
    if {$order eq "reversed"} {
        set rows [lreverse $rows]
    }
    lappend rows {droop -50.0}
    return [lmap row $rows {join $row " "}]
}

test fit-hold-1 {pedestal of each range, buffer gain and offset, droop} -body {
    set hold [fit::hold [scratch_file hold.txt [hold_rows forward]]]
    list [within [dict get $hold hg_pedestal_v] 0.00001 1e-12] \
        [within [dict get $hold hg_pedestal_slope] [expr {0.00002 / 0.5}] 1e-12] \
        [within [dict get $hold hg_pedestal_reference_v] 1.77 1e-12] \
        [within [dict get $hold lg_pedestal_v] 0.00015 1e-12] \
        [within [dict get $hold lg_pedestal_slope] [expr {0.00025 / 0.5}] 1e-12] \
        [within [dict get $hold lg_pedestal_reference_v] 1.67 1e-12] \
        [within [dict get $hold buffer_gain] 0.9996 1e-12] \
        [within [dict get $hold buffer_offset_v] -0.00015 1e-12] \
        [within [dict get $hold droop_v_per_s] -50.0 1e-12]
} -result {1 1 1 1 1 1 1 1 1}

test fit-hold-2 {the same rows in the other order} -body {
    set hold [fit::hold [scratch_file hold_reversed.txt [hold_rows reversed]]]
    list [within [dict get $hold hg_pedestal_slope] [expr {0.00002 / 0.5}] 1e-12] \
        [within [dict get $hold lg_pedestal_v] 0.00015 1e-12] \
        [within [dict get $hold lg_pedestal_reference_v] 1.67 1e-12]
} -result {1 1 1}

test fit-hold-3 {one level of a range is not enough} -body {
    fit::hold [case hold_one_level.txt]
} -returnCodes error -match glob -result {*two lg rows are needed, got 1}

test fit-hold-4 {a hold without its droop fails} -body {
    fit::hold [case hold_no_droop.txt]
} -returnCodes error -match glob -result {*has no droop}

test fit-hold-5 {a row short of its buffer step fails} -body {
    fit::hold [case hold_garbled.txt]
} -returnCodes error -match glob -result {*not a hold row*}

# Ten times full scale: the shaper's output clipped at a floor and the output at
# its own, or at the shaper's floor through the buffer where that lies higher.
proc clipped {name baseline amplitude tau shaper_floor output_floor} {
    set lines {}
    foreach point [fit::waveform [cr_rc2 ${name}_shape.txt $baseline $amplitude $tau]] {
        lassign $point time level
        set shaped [expr {max($level, $shaper_floor)}]
        set out [expr {max(0.99 * $shaped + 0.004, $output_floor)}]
        lappend lines [format "%.10e %.12e %.10e %.12e" $time $shaped $time $out]
    }
    return [scratch_file $name.txt $lines]
}

test fit-floors-1 {floors of a clipped pulse, and of one clipped at the shaper alone} -body {
    list [fit::floors [fit::waveform [clipped floors_a 1.77 -10.0 12e-9 0.008 0.075] 2]] \
        [fit::floors [fit::waveform [clipped floors_b 1.77 -10.0 12e-9 0.3 0.075] 2]]
} -result {{0.008 0.075} {0.3 0.301}}

test fit-floors-2 {a waveform whose vectors are on two time axes fails} -body {
    fit::waveform [case swing_skewed.txt] 2
} -returnCodes error -match glob -result {*not on one time axis*}

test fit-floors-3 {a swing row short of its output fails} -body {
    fit::waveform [case swing_garbled.txt] 2
} -returnCodes error -match glob -result {*not a time and 2 values*}

test fit-spread-1 {deviation of the high-gain level and of the low-gain level less it} -body {
    set paths {}
    foreach {index high low} {1 1.60 1.70 2 1.62 1.70 3 1.64 1.73} {
        lappend paths [scratch_file spread_$index.txt [list "baseline $high $low"]]
    }
    set spread [fit::spread $paths]
    list [within [dict get $spread hg] 0.02 1e-12] [within [dict get $spread difference] 0.01 1e-12]
} -result {1 1}

test fit-spread-4 {ranges that move together leave no difference} -body {
    set paths {}
    foreach {index high} {1 1.60 2 1.63 3 1.58} {
        lappend paths [scratch_file spread_together_$index.txt [list "baseline $high [expr {$high - 0.11}]"]]
    }
    set spread [fit::spread $paths]
    list [within [dict get $spread hg] [expr {sqrt(0.0038 / 6.0)}] 1e-12] [within [dict get $spread difference] 0.0 1e-12]
} -result {1 1}

test fit-spread-2 {two samples are too few} -body {
    fit::spread [list [case spread_a.txt] [case spread_a.txt]]
} -returnCodes error -match glob -result {*three mismatch samples or more, got 2}

test fit-spread-3 {a row short of one range fails} -body {
    fit::spread [list [case spread_a.txt] [case spread_short.txt] [case spread_a.txt]]
} -returnCodes error -match glob -result {*not a baseline row*}

# Three held levels a range over full scale at 24 ns after the injection: the
# textbook pulse of 5 and 0.625 mV/fC peaks there, so each drive is the baseline
# less the gain times the charge. The pedestal line is that of hold_rows.
proc clip_rows {order} {
    set rows {
        "clip hg 300 7.4e-08 0.37"
        "clip hg 600 7.4e-08 0.26"
        "clip hg 2000 7.4e-08 0.2"
        "clip lg 2400 7.4e-08 0.38"
        "clip lg 4800 7.4e-08 0.25"
        "clip lg 16000 7.4e-08 0.28"
    }
    if {$order eq "reversed"} {
        set rows [lreverse $rows]
    }
    return $rows
}

proc clamp_pulses {} {
    set pulse [dict create baseline_v 1.77 peaking_s 24e-9 delay_s 0.0 order 2.0]
    return [dict create hg [dict merge $pulse {gain_v_per_fc -0.005}] \
        lg [dict merge $pulse {baseline_v 1.66 gain_v_per_fc -0.000625}]]
}

# the level less the pedestal that the model adds: level + 0.00001 + 0.00004 (level - 1.77) = held
proc unpedestalled {held} {
    return [expr {($held - 0.00001 + 0.00004 * 1.77) / 1.00004}]
}

proc no_aperture {} {
    return [dict create hg_aperture_s 0.0 lg_aperture_s 0.0]
}

test fit-clamp-1 {drives and levels of each range, in order of charge} -body {
    set clamp [fit::clamp [scratch_file clip.txt [clip_rows forward]] [clamp_pulses] \
        [fit::hold [scratch_file clip_hold.txt [hold_rows forward]]] [no_aperture] 0.0]
    list [within [dict get $clamp hg_clamp_drive_1_v] 0.27 1e-9] \
        [within [dict get $clamp hg_clamp_drive_3_v] -8.23 1e-9] \
        [within [dict get $clamp hg_clamp_level_1_v] [unpedestalled 0.37] 1e-12] \
        [within [dict get $clamp hg_clamp_level_3_v] [unpedestalled 0.2] 1e-12] \
        [within [dict get $clamp lg_clamp_drive_2_v] -1.34 1e-9] \
        [within [dict get $clamp lg_clamp_level_3_v] \
            [expr {(0.28 - 0.00015 + 0.0005 * 1.67) / 1.0005}] 1e-12]
} -result {1 1 1 1 1 1}

test fit-clamp-2 {the same rows in the other order} -body {
    set clamp [fit::clamp [scratch_file clip_reversed.txt [clip_rows reversed]] [clamp_pulses] \
        [fit::hold [scratch_file clip_hold_reversed.txt [hold_rows forward]]] [no_aperture] 0.0]
    list [within [dict get $clamp hg_clamp_drive_1_v] 0.27 1e-9] \
        [within [dict get $clamp hg_clamp_level_2_v] [unpedestalled 0.26] 1e-12] \
        [within [dict get $clamp lg_clamp_drive_3_v] -8.34 1e-9]
} -result {1 1 1}

test fit-clamp-3 {a level held below its unclipped drive did not clip} -body {
    fit::clamp [scratch_file clip_linear.txt [lreplace [clip_rows forward] 0 0 "clip hg 200 7.4e-08 0.60"]] \
        [clamp_pulses] [fit::hold [scratch_file clip_hold_linear.txt [hold_rows forward]]] [no_aperture] 0.0
} -returnCodes error -match glob -result {the hg run of 200 fC did not clip*}

test fit-clamp-4 {two rows of a range are not enough} -body {
    fit::clamp [case clip_two_low.txt] [clamp_pulses] [fit::hold [scratch_file clip_hold_two.txt [hold_rows forward]]] \
        [no_aperture] 0.0
} -returnCodes error -match glob -result {*three lg rows or more are needed, got 2}

test fit-clamp-5 {a row short of its held level fails} -body {
    fit::clamp [case clip_garbled.txt] [clamp_pulses] [fit::hold [scratch_file clip_hold_garbled.txt [hold_rows forward]]] \
        [no_aperture] 0.0
} -returnCodes error -match glob -result {*not a clip row*}

test fit-clamp-6 {seven rows of a range, as the bench holds them, each a point of the clamp} -body {
    set rows [concat [clip_rows forward] {
        "clip hg 350 7.4e-08 0.35" "clip hg 450 7.4e-08 0.31" "clip hg 550 7.4e-08 0.28" "clip hg 1000 7.4e-08 0.21"
    }]
    set clamp [fit::clamp [scratch_file clip_seven.txt $rows] [clamp_pulses] \
        [fit::hold [scratch_file clip_hold_seven.txt [hold_rows forward]]] [no_aperture] 0.0]
    list [dict get $clamp hg_clamp_points] [dict get $clamp lg_clamp_points] \
        [within [dict get $clamp hg_clamp_drive_3_v] -0.48 1e-9] \
        [within [dict get $clamp hg_clamp_level_3_v] [unpedestalled 0.31] 1e-12] \
        [within [dict get $clamp hg_clamp_level_7_v] [unpedestalled 0.2] 1e-12]
} -result {7 3 1 1 1}

test fit-clamp-7 {the drive is the pulse one aperture delay after the hold's edge} -body {
    set clamp [fit::clamp [scratch_file clip_late.txt [clip_rows forward]] [clamp_pulses] \
        [fit::hold [scratch_file clip_hold_late.txt [hold_rows forward]]] \
        [dict create hg_aperture_s 2e-9 lg_aperture_s 0.0] 0.0]
    list [within [dict get $clamp hg_clamp_drive_1_v] [expr {1.77 - 1.5 * [fit::shape [expr {26.0 / 24.0}] 2.0]}] 1e-9] \
        [within [dict get $clamp lg_clamp_drive_1_v] [expr {1.66 - 0.000625 * 2400}] 1e-9]
} -result {1 1}

test fit-clamp-8 {the drive is taken one track lag before the switch opens} -body {
    set clamp [fit::clamp [scratch_file clip_lag.txt [clip_rows forward]] [clamp_pulses] \
        [fit::hold [scratch_file clip_hold_lag.txt [hold_rows forward]]] \
        [dict create hg_aperture_s 0.5e-9 lg_aperture_s 0.5e-9] 2.5e-9]
    list [within [dict get $clamp hg_clamp_drive_2_v] [expr {1.77 - 3.0 * [fit::shape [expr {22.0 / 24.0}] 2.0]}] 1e-9] \
        [within [dict get $clamp lg_clamp_drive_3_v] [expr {1.66 - 10.0 * [fit::shape [expr {22.0 / 24.0}] 2.0]}] 1e-9]
} -result {1 1}

# Aperture rows held 6 ns after the peak of the tracked pulses of channel_pulse,
# with the level that the hold capacitor had DELAY after the edge and the pedestal
# of hold_rows on it.
proc aperture_rows {hg_path lg_path delay} {
    set rows {}
    foreach range {hg lg} path [list $hg_path $lg_path] reference {1.77 1.67} pedestal {0.00001 0.00015} \
            slope {0.00004 0.0005} {
        set trace [fit::trace [fit::waveform $path 3] 2]
        set at [expr {80e-9 + $delay}]
        set previous {}
        foreach point $trace {
            if {[lindex $point 0] >= $at} {
                lassign $previous last_time last_level
                lassign $point time level
                set level [expr {$last_level + ($level - $last_level) * ($at - $last_time) / ($time - $last_time)}]
                break
            }
            set previous $point
        }
        lappend rows "aperture $range 8e-08 [expr {$level + $pedestal + $slope * ($level - $reference)}]"
    }
    return $rows
}

proc aperture_traces {hg_path lg_path} {
    return [dict create hg [fit::trace [fit::waveform $hg_path 3] 2] lg [fit::trace [fit::waveform $lg_path 3] 2]]
}

set aperture_hg [channel_pulse aperture_hg.txt [fit::waveform [cr_rc2 aperture_hg_shape.txt 1.77 -0.5 12e-9]]]
set aperture_lg [channel_pulse aperture_lg.txt [fit::waveform [family aperture_lg_shape.txt 1.67 -0.5 23e-9 4e-9 1.8]]]

test fit-aperture-1 {the delay from the hold's edge to where the tracked capacitor held that level} -body {
    set hold [fit::hold [scratch_file aperture_hold.txt [hold_rows forward]]]
    set apertures [fit::aperture [scratch_file aperture.txt [aperture_rows $aperture_hg $aperture_lg 0.43e-9]] \
        [aperture_traces $aperture_hg $aperture_lg] $hold]
    list [within [dict get $apertures hg_aperture_s] 0.43e-9 2e-12] [within [dict get $apertures lg_aperture_s] 0.43e-9 2e-12]
} -result {1 1}

test fit-aperture-2 {a level that the capacitor passed before the edge fails} -body {
    set hold [fit::hold [scratch_file aperture_early_hold.txt [hold_rows forward]]]
    fit::aperture [scratch_file aperture_early.txt [aperture_rows $aperture_hg $aperture_lg -0.5e-9]] \
        [aperture_traces $aperture_hg $aperture_lg] $hold
} -returnCodes error -match glob -result {the hg level held at 8e-08 s *}

test fit-aperture-3 {a delay of 6 ns is no switch's} -body {
    set hold [fit::hold [scratch_file aperture_slow_hold.txt [hold_rows forward]]]
    fit::aperture [scratch_file aperture_slow.txt [aperture_rows $aperture_hg $aperture_lg 6e-9]] \
        [aperture_traces $aperture_hg $aperture_lg] $hold
} -returnCodes error -match glob -result {the hg aperture delay of 6e-09 s is too long for a switch}

test fit-aperture-4 {a range without its row fails} -body {
    fit::aperture [case aperture_no_low.txt] [aperture_traces $aperture_hg $aperture_lg] \
        [fit::hold [scratch_file aperture_one_hold.txt [hold_rows forward]]]
} -returnCodes error -match glob -result {*has no lg row}

test fit-aperture-5 {a row short of its held level fails} -body {
    fit::aperture [case aperture_garbled.txt] [aperture_traces $aperture_hg $aperture_lg] \
        [fit::hold [scratch_file aperture_garbled_hold.txt [hold_rows forward]]]
} -returnCodes error -match glob -result {*not an aperture row*}

# A tracked overload from a baseline of 1.66 V: the pulse itself is gone by 1 us,
# and the tail falls from DEVIATION at 1 us with TAU.
proc tail_run {name deviation tau {end 8e-6}} {
    set lines {}
    for {set time 0.0} {$time <= $end} {set time [expr {$time + ($time < 100e-9 ? 1e-9 : 10e-9)}]} {
        set level 1.66
        if {$time > 200e-9} {
            set level [expr {1.66 + $deviation * exp(-($time - 1.05e-6) / $tau)}]
        }
        lappend lines [format "%.10e %.12e" $time $level]
    }
    return [scratch_file $name $lines]
}

test fit-tail-1 {level per fC at 1 us, below the baseline, and its 1/e time} -body {
    set tail [fit::tail [fit::waveform [tail_run tail.txt -0.046 4e-6 20e-6]] 16000.0 1e-6]
    list [within [dict get $tail tail_v_per_fc] [expr {-0.046 / 16000.0}] 1e-11] \
        [within [dict get $tail tail_tau_s] 4e-6 0.02e-6]
} -result {1 1}

test fit-tail-2 {a tail above the baseline keeps its sign} -body {
    set tail [fit::tail [fit::waveform [tail_run tail_above.txt 0.0036 1.7e-6]] 2000.0 1e-6]
    list [within [dict get $tail tail_v_per_fc] [expr {0.0036 / 2000.0}] 1e-11] \
        [within [dict get $tail tail_tau_s] 1.7e-6 0.02e-6]
} -result {1 1}

test fit-tail-3 {a tail that does not fall within the run fails} -body {
    fit::tail [fit::waveform [tail_run tail_flat.txt -0.046 1e-3]] 16000.0 1e-6
} -returnCodes error -match glob -result {the tail does not fall to 1/e*}

test fit-tail-4 {a run that ends before the reference time fails} -body {
    fit::tail [fit::waveform [tail_run tail_short.txt -0.046 4e-6 0.9e-6]] 16000.0 1e-6
} -returnCodes error -match glob -result {the tail run ends before*}

test fit-tail-5 {no tail at all fails} -body {
    fit::tail [fit::waveform [tail_run tail_none.txt 0.0 4e-6]] 16000.0 1e-6
} -returnCodes error -match glob -result {the tail is * mV at 1e-06 s, too small to fit}

# Both ranges through the whole fit, 5 and 0.625 mV/fC, with output floors of 75
# and 76 mV and tails of -3.6 and -46 mV, so a swap shows.
proc whole_fit {args} {
    set pulse_hg [channel_pulse whole_hg.txt [fit::waveform [cr_rc2 whole_hg_shape.txt 1.77 -0.5 12e-9]]]
    set pulse_lg [channel_pulse whole_lg.txt [fit::waveform [family whole_lg_shape.txt 1.66 -0.5 23e-9 4e-9 1.8]]]
    set paths [dict create \
        frontend [scratch_file whole_frontend.txt {"hg_charge_fc 100" "lg_charge_fc 800"}] \
        pulse_hg $pulse_hg pulse_lg $pulse_lg \
        hold [scratch_file whole_hold.txt [hold_rows forward]] \
        aperture [scratch_file whole_aperture.txt [aperture_rows $pulse_hg $pulse_lg 0.43e-9]] \
        clip [scratch_file whole_clip.txt [clip_rows forward]] \
        swing [scratch_file whole_swing.txt {"hg_charge_fc 2000" "lg_charge_fc 16000" "hg_tail_charge_fc 2000" \
            "lg_tail_charge_fc 16000"}] \
        swing_hg [clipped whole_swing_hg 1.77 -10.0 12e-9 0.008 0.075] \
        swing_lg [clipped whole_swing_lg 1.66 -10.0 12e-9 0.009 0.076] \
        tail_hg [tail_run whole_tail_hg.txt -0.0036 1.7e-6] \
        tail_lg [tail_run whole_tail_lg.txt -0.046 4e-6 20e-6] \
        noise [scratch_file whole_noise.txt [list "hg_onoise_v 1.1e-3" "lg_onoise_v 3.1e-4"]]]
    set spread {}
    foreach index {1 2 3} high {1.60 1.62 1.64} {
        lappend spread [scratch_file whole_spread_$index.txt [list "baseline $high 1.70"]]
    }
    dict set paths spread $spread
    return [fit::all [dict merge $paths $args]]
}

test fit-all-1 {each range keeps its own gain, peaking, ENC, floor and tail, the tail per fC beyond full scale} -body {
    set params [whole_fit]
    list [within [dict get $params hg_gain_v_per_fc] -0.005 1e-8] \
        [within [dict get $params lg_gain_v_per_fc] -0.000625 1e-9] \
        [within [dict get $params hg_peaking_s] 24e-9 0.05e-9] \
        [within [dict get $params lg_peaking_s] 23e-9 0.05e-9] \
        [within [dict get $params hg_enc_e] [expr {1.1e-3 / (0.005 * 0.9996 * 1.602177e-4)}] 1.0] \
        [within [dict get $params lg_enc_e] [expr {3.1e-4 / (0.000625 * 0.9996 * 1.602177e-4)}] 1.0] \
        [dict get $params hg_output_floor_v] [dict get $params lg_output_floor_v] \
        [within [dict get $params hg_tail_v_per_fc] -2e-6 1e-11] \
        [within [dict get $params lg_tail_v_per_fc] [expr {-0.046 / 14400.0}] 1e-11] \
        [within [dict get $params lg_tail_tau_s] 4e-6 0.02e-6] \
        [expr {abs([dict get $params track_tau_s] / 0.5e-9 - 1.0) < 0.01}]
} -result {1 1 1 1 1 1 0.075 0.076 1 1 1 1}

test fit-all-4 {one offset a channel and the spread of the range difference} -body {
    set params [whole_fit]
    list [within [dict get $params spread_v] 0.02 1e-12] [within [dict get $params range_spread_v] 0.02 1e-12] \
        [dict get $params tail_reference_s]
} -result {1 1 1e-6}

test fit-all-5 {the aperture delay of each range and the clamp's points} -body {
    set params [whole_fit]
    list [within [dict get $params hg_aperture_s] 0.43e-9 2e-12] [within [dict get $params lg_aperture_s] 0.43e-9 2e-12] \
        [dict get $params hg_clamp_points] [dict get $params lg_clamp_points]
} -result {1 1 3 3}

test fit-all-2 {the parameter file holds every name once, as the model reads it} -body {
    set path [file join $::scratch ishape.params]
    fit::write $path [whole_fit]
    set channel [open $path]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set names [lmap line $lines {lindex $line 0}]
    list [llength $names] [llength [lsort -unique $names]]
} -result {50 50}

test fit-all-3 {a swing run that did not clip fails} -body {
    whole_fit swing [scratch_file whole_swing_small.txt {"hg_charge_fc 2000" "lg_charge_fc 160" "hg_tail_charge_fc 2000" \
            "lg_tail_charge_fc 160"}] \
        swing_lg [clipped whole_unclipped 1.66 -0.1 12e-9 0.009 0.076]
} -returnCodes error -match glob -result {the lg run of 160 fC did not clip*}

test fit-input-1 {a charge missing for one range fails} -body {
    whole_fit frontend [case frontend_no_low.txt]
} -returnCodes error -match glob -result {*has no lg_charge_fc}

test fit-input-2 {a garbled charge fails} -body {
    whole_fit frontend [case frontend_garbled.txt]
} -returnCodes error -match glob -result {*not a name and a value*}

test fit-input-6 {a swing charge missing for one range fails} -body {
    whole_fit swing [case swing_no_low.txt]
} -returnCodes error -match glob -result {*has no lg_charge_fc}

test fit-input-12 {a tail run without its charge fails} -body {
    whole_fit swing [scratch_file whole_swing_no_tail.txt {"hg_charge_fc 2000" "lg_charge_fc 16000" "hg_tail_charge_fc 2000"}]
} -returnCodes error -match glob -result {*has no lg_tail_charge_fc}

test fit-input-7 {a missing swing waveform fails} -body {
    whole_fit swing_hg [case no_such_swing.txt]
} -returnCodes error -match glob -result {*no such file*}

test fit-input-8 {a missing tail waveform fails} -body {
    whole_fit tail_lg [case no_such_tail.txt]
} -returnCodes error -match glob -result {*no such file*}

test fit-input-9 {a garbled tail waveform fails} -body {
    whole_fit tail_hg [case pulse_garbled.txt]
} -returnCodes error -match glob -result {*not a number: 'volts'}

test fit-input-10 {the fit without its clip rows fails} -body {
    fit::all [dict remove [dict create frontend a pulse_hg a pulse_lg a hold a aperture a swing a swing_hg a swing_lg a \
        tail_hg a tail_lg a noise a spread a] clip]
} -returnCodes error -result {no clip among the fit's inputs}

test fit-input-11 {the fit without its aperture rows fails} -body {
    fit::all [dict create frontend a pulse_hg a pulse_lg a hold a clip a swing a swing_hg a swing_lg a \
        tail_hg a tail_lg a noise a spread a]
} -returnCodes error -result {no aperture among the fit's inputs}

test fit-input-3 {a garbled waveform fails} -body {
    fit::waveform [case pulse_garbled.txt]
} -returnCodes error -match glob -result {*not a number: 'volts'}

test fit-input-4 {a waveform holding nan fails} -body {
    fit::waveform [case pulse_nan.txt]
} -returnCodes error -match glob -result {*not a number: 'nan'}

test fit-input-5 {a missing waveform fails} -body {
    fit::waveform [case no_such_pulse.txt]
} -returnCodes error -match glob -result {*no such file*}

removeDirectory fit_scratch
cleanupTests
