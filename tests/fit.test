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

# one hold step row: swing vref held_base held_span out_base out_span pedestal droop held_delay out_delay
proc step_row {swing gain offset pedestal slope droop held_delay out_delay} {
    set vref 1.65
    set level [expr {$vref + $swing}]
    set held_pedestal [expr {$pedestal + $slope * ($level - $vref)}]
    return [list step $swing $vref $vref $swing [expr {$gain * $vref + $offset}] [expr {$gain * $swing}] \
        [expr {$gain * $held_pedestal}] [expr {$gain * $droop}] $held_delay $out_delay]
}

# half-step delay of a 10 ns lag after a 1 ns ramp, in closed form
set lag_delay [expr {10e-9 * log(2.0 * 20.0 * sinh(0.05))}]

test fit-hold-1 {buffer gain and offset, pedestal and its slope, settling and droop} -body {
    set path [scratch_file hold.txt [list \
        [step_row -0.6 0.99 0.004 -0.002 0.01 -50.0 $lag_delay 20e-9] \
        [step_row -0.1 0.99 0.004 -0.002 0.01 -50.0 $lag_delay 20e-9]]]
    set hold [fit::hold $path]
    list [within [dict get $hold buffer_gain] 0.99 1e-9] \
        [within [dict get $hold buffer_offset_v] 0.004 1e-9] \
        [within [dict get $hold pedestal_v] -0.002 1e-9] \
        [within [dict get $hold pedestal_slope] 0.01 1e-9] \
        [within [dict get $hold pedestal_reference_v] 1.65 1e-12] \
        [within [dict get $hold track_tau_s] 10e-9 1e-12] \
        [within [dict get $hold buffer_tau_s] [expr {(20e-9 - $lag_delay) / log(2.0)}] 1e-15] \
        [within [dict get $hold droop_v_per_s] -50.0 1e-6]
} -result {1 1 1 1 1 1 1 1}

test fit-hold-2 {the same steps in the other order} -body {
    set path [scratch_file hold_reversed.txt [list \
        [step_row -0.1 0.99 0.004 -0.002 0.01 -50.0 $lag_delay 20e-9] \
        [step_row -0.6 0.99 0.004 -0.002 0.01 -50.0 $lag_delay 20e-9]]]
    set hold [fit::hold $path]
    list [within [dict get $hold pedestal_slope] 0.01 1e-9] [within [dict get $hold pedestal_v] -0.002 1e-9]
} -result {1 1}

test fit-hold-3 {one step is not enough} -body {
    fit::hold [case hold_one_step.txt]
} -returnCodes error -match glob -result {*two step rows are needed, got 1}

test fit-spread-1 {sample deviation of each range} -body {
    set paths {}
    foreach {index high low} {1 1.60 1.70 2 1.62 1.70 3 1.64 1.73} {
        lappend paths [scratch_file spread_$index.txt [list "baseline $high $low"]]
    }
    set spread [fit::spread $paths]
    list [within [dict get $spread hg] 0.02 1e-12] [within [dict get $spread lg] [expr {sqrt(0.0003)}] 1e-12]
} -result {1 1}

test fit-spread-2 {two samples are too few} -body {
    fit::spread [list [case spread_a.txt] [case spread_a.txt]]
} -returnCodes error -match glob -result {*three mismatch samples or more, got 2}

test fit-spread-3 {a row short of one range fails} -body {
    fit::spread [list [case spread_a.txt] [case spread_short.txt] [case spread_a.txt]]
} -returnCodes error -match glob -result {*not a baseline row*}

# both ranges through the whole fit, 5 and 0.625 mV/fC, so a swap shows
proc whole_fit {frontend} {
    set hg [cr_rc2 whole_hg.txt 1.77 -0.5 12e-9]
    set lg [family whole_lg.txt 1.66 -0.5 23e-9 4e-9 1.8]
    set hold [scratch_file whole_hold.txt [list \
        [step_row -0.6 1.0 0.0 0.0 0.0 0.0 $::lag_delay 20e-9] \
        [step_row -0.1 1.0 0.0 0.0 0.0 0.0 $::lag_delay 20e-9]]]
    set noise [scratch_file whole_noise.txt [list "hg_onoise_v 1.1e-3" "lg_onoise_v 3.1e-4"]]
    set spread {}
    foreach index {1 2 3} high {1.60 1.62 1.64} {
        lappend spread [scratch_file whole_spread_$index.txt [list "baseline $high 1.70"]]
    }
    return [fit::all $frontend $hg $lg $hold $noise $spread]
}

test fit-all-1 {each range keeps its own gain, peaking and ENC} -body {
    set params [whole_fit [scratch_file whole_frontend.txt {"hg_charge_fc 100" "lg_charge_fc 800"}]]
    list [within [dict get $params hg_gain_v_per_fc] -0.005 1e-8] \
        [within [dict get $params lg_gain_v_per_fc] -0.000625 1e-9] \
        [within [dict get $params hg_peaking_s] 24e-9 0.05e-9] \
        [within [dict get $params lg_peaking_s] 23e-9 0.05e-9] \
        [within [dict get $params hg_enc_e] [expr {1.1e-3 / (0.005 * 1.602177e-4)}] 1.0] \
        [within [dict get $params lg_enc_e] [expr {3.1e-4 / (0.000625 * 1.602177e-4)}] 1.0]
} -result {1 1 1 1 1 1}

test fit-all-2 {the parameter file holds every name once, as the model reads it} -body {
    set params [whole_fit [scratch_file whole_frontend.txt {"hg_charge_fc 100" "lg_charge_fc 800"}]]
    set path [file join $::scratch ishape.params]
    fit::write $path $params
    set channel [open $path]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set names [lmap line $lines {lindex $line 0}]
    list [llength $names] [llength [lsort -unique $names]]
} -result {22 22}

test fit-input-1 {a charge missing for one range fails} -body {
    whole_fit [case frontend_no_low.txt]
} -returnCodes error -match glob -result {*has no lg_charge_fc}

test fit-input-2 {a garbled charge fails} -body {
    whole_fit [case frontend_garbled.txt]
} -returnCodes error -match glob -result {*not a name and a value*}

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
