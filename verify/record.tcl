#!/usr/bin/env tclsh

namespace eval record {
    variable enc_limit 2000
}

source [file join [file dirname [file normalize [info script]]] .. measure linearity.tcl]

proc record::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc record::number {text} {
    return [string is double -strict $text]
}

# signoff sim prints a row as
#   row NAME, STATUS: VALUE UNIT (LIMITS) at WHERE
#   row NAME, not measured: REASON
#   BENCH WHERE: NAME=VALUE, ...   (one line a run)
# A row may show a spread of values from one run, where the bench prints a figure
# more than once (the stability bench judges two loops tracking and holding), and
# then the value it gives is its worst. A spread over several runs fails, because a
# record names one condition.
proc record::rows {path} {
    set found {}
    set text [slurp $path]
    set runs [llength [regexp -all -inline -line {^[a-z_]+ [\w.]+(?: \w+=\S+)*: \w+=} $text]]
    foreach line [split $text \n] {
        if {![string match "row *" $line]} continue
        if {![regexp {^row ([\w.+-]+), ([a-z ]+): (.*)$} $line -> name status detail]} {
            error "unreadable row line in $path: $line"
        }
        if {$status eq "not measured"} {
            lappend found [dict create name $name status $status value "" unit "" limits "" where ""]
            continue
        }
        regsub { on the schematic$} $status {} status
        if {$status ni {met missed measured}} {
            error "unknown status in $path: $line"
        }
        if {![regexp {^(\S+)(.*) \(([^()]*)\) at ([^;]+)(;.*)?$} $detail -> value unit limits where spread]} {
            error "unreadable row line in $path: $line"
        }
        if {![number $value]} {
            error "unreadable number in $path: $line"
        }
        if {$spread ne "" && $runs != 1} {
            error "more than one value for a row in $path: $line"
        }
        lappend found [dict create name $name status $status value $value \
            unit [string trim $unit] limits $limits where [string trim $where]]
    }
    return $found
}

# "at least 85, at most 115" as the tables write it
proc record::limit {text} {
    set least ""
    set most ""
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> least]} continue
        if {[regexp {^at most (\S+)$} $part -> most]} continue
        if {$part eq "no limit"} continue
        error "unreadable limit: $text"
    }
    if {$least ne "" && $most ne ""} {return "$least to $most"}
    if {$least ne ""} {return "$least at least"}
    if {$most ne ""} {return "$most at most"}
    return "none"
}

proc record::table {header lines} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach line [linsert $lines 0 $header] {
        set first 1
        foreach cell $line {
            append text [string trimright "[expr {$first ? {   * -} : {     -}}] $cell"] "\n"
            set first 0
        }
    }
    return $text
}

# One log a run, named CROSSING.BENCH.log. The crossing is taken from the name, so
# that a run that measured nothing still shows in its column.
proc record::crossings {paths} {
    if {[llength $paths] == 0} {
        error "no logs"
    }
    set corners {}
    set names {}
    set cells [dict create]
    foreach path $paths {
        set corner [lindex [split [file tail $path] .] 0]
        set rows [rows $path]
        if {[llength $rows] == 0} {
            error "no row in $path"
        }
        if {$corner ni $corners} {
            lappend corners $corner
        }
        foreach row $rows {
            set name [dict get $row name]
            set where [dict get $row where]
            if {$where ne "" && [lindex [split $where] 0] ne $corner} {
                error "$path holds a run at $where, not at $corner"
            }
            if {[dict exists $cells $name $corner]} {
                error "row $name twice at $corner"
            }
            if {$name ni $names} {
                lappend names $name
                dict set units $name [dict get $row unit]
                dict set limits $name ""
            }
            if {[dict get $row status] eq "not measured"} {
                dict set cells $name $corner "not measured"
                continue
            }
            dict set limits $name [limit [dict get $row limits]]
            set cell [format %.4g [dict get $row value]]
            if {[dict get $row status] eq "missed"} {
                append cell ", missed"
            }
            dict set cells $name $corner $cell
        }
    }
    set lines {}
    set empty {}
    foreach name $names {
        set line [list "``$name``" [dict get $units $name] [dict get $limits $name]]
        foreach corner $corners {
            if {[dict exists $cells $name $corner]} {
                set cell [dict get $cells $name $corner]
            } else {
                set cell "no figure"
            }
            if {$cell in {"no figure" "not measured"}} {
                lappend empty "$name at $corner"
            }
            lappend line $cell
        }
        lappend lines $line
    }
    return [list [table [list row unit limit {*}$corners] $lines] $empty]
}

# every value that ngspice printed under the name, as "name = number"
proc record::printed {text figure} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$figure\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

# a plain decimal number, so that nan and inf are refused
proc record::finite {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# the figure as ngspice printed it in each sample's run.log, in sample order
proc record::samples {folder corner figure} {
    set numbered {}
    foreach path [glob -nocomplain -directory $folder -- ${corner}_sample_*/run.log] {
        if {![regexp {_sample_([0-9]+)$} [file tail [file dirname $path]] -> sample]} {
            error "no sample number in $path"
        }
        set values [printed [slurp $path] $figure]
        if {[llength $values] != 1} {
            error "$path prints $figure [llength $values] times"
        }
        if {![number [lindex $values 0]]} {
            error "unreadable number for $figure in $path"
        }
        lappend numbered [list $sample [lindex $values 0]]
    }
    if {[llength $numbered] < 2} {
        error "fewer than two samples of $figure at $corner under $folder"
    }
    return [lmap pair [lsort -integer -index 0 $numbered] {lindex $pair 1}]
}

# sigma with n - 1, as for a sample
proc record::statistics {values} {
    set count [llength $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    set least [lindex $values 0]
    set greatest $least
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
        set least [expr {min($least, $value)}]
        set greatest [expr {max($greatest, $value)}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create count $count mean $mean sigma $sigma least $least greatest $greatest]
}

# groups of three words: the runs folder of a bench, its corners and its figures,
# each list with commas
proc record::mismatch {groups} {
    if {[llength $groups] == 0 || [llength $groups] % 3} {
        error "mismatch takes FOLDER CORNERS FIGURES, once or more"
    }
    set lines {}
    foreach {folder corners figures} $groups {
        foreach figure [split $figures ,] {
            foreach corner [split $corners ,] {
                set result [statistics [samples $folder $corner $figure]]
                set line [list "``$figure``" $corner [dict get $result count]]
                foreach key {mean sigma least greatest} {
                    lappend line [format %.4g [dict get $result $key]]
                }
                lappend lines $line
            }
        }
    }
    return [table {figure corner samples mean sigma least greatest} $lines]
}

# one row's values from the spec/values.csv that signoff sim leaves, as {where value unit}
proc record::values {path row} {
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "unreadable header in $path"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "unreadable line in $path: $line"
        }
        lassign $fields name where value unit
        if {$name ne $row} continue
        if {![number $value]} {
            error "unreadable number in $path: $line"
        }
        lappend found [list $where $value $unit]
    }
    if {[llength $found] == 0} {
        error "no row $row in $path"
    }
    return $found
}

# a number with an SI prefix, in its base unit
proc record::quantity {text} {
    if {![regexp {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)([fpnumk]?)$} $text -> mantissa - - prefix]} {
        error "unreadable quantity: $text"
    }
    return [expr {$mantissa * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 {} 1.0} $prefix]}]
}

proc record::picofarads {text} {
    if {![regexp {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)([fpnu]?)$} $text -> mantissa - - prefix]} {
        error "unreadable capacitance: $text"
    }
    return [expr {$mantissa * [dict get {f 1e-3 p 1.0 n 1e3 u 1e6 {} 1e12} $prefix]}]
}

# The column is the run's place less its cdet word, so that runs with other
# parameters (the temp=85 runs of enc_fast_hot) stay apart.
proc record::enc_grid {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "enc takes ROW VALUES_CSV, once or more"
    }
    set columns {}
    set capacitances {}
    set cells [dict create]
    foreach {row path} $pairs {
        foreach entry [values $path $row] {
            lassign $entry where value unit
            if {$unit ne "e rms"} {
                error "row $row in $path is in $unit, not e rms"
            }
            set cdet ""
            set rest {}
            foreach word [split $where] {
                if {[regexp {^cdet=(.*)$} $word -> text]} {
                    set cdet [format %g [picofarads $text]]
                } else {
                    lappend rest $word
                }
            }
            if {$cdet eq ""} {
                error "no cdet in $path at $where"
            }
            set column [join $rest]
            if {[dict exists $cells $column $cdet]} {
                error "two values at $column cdet=$cdet"
            }
            dict set cells $column $cdet $value
            if {$column ni $columns} {
                lappend columns $column
            }
            if {$cdet ni $capacitances} {
                lappend capacitances $cdet
            }
        }
    }
    set capacitances [lsort -real $capacitances]
    set empty {}
    foreach column $columns {
        foreach cdet $capacitances {
            if {![dict exists $cells $column $cdet]} {
                lappend empty "$column at $cdet pF"
            }
        }
    }
    return [dict create columns $columns capacitances $capacitances cells $cells empty $empty]
}

# least-squares slope over the capacitances that have a value
proc record::enc_slope {grid column} {
    set points {}
    foreach cdet [dict get $grid capacitances] {
        if {[dict exists $grid cells $column $cdet]} {
            lappend points [list $cdet [dict get $grid cells $column $cdet]]
        }
    }
    if {[llength $points] < 3} {
        return "no figure"
    }
    return [format %.4g [lindex [linearity::fit $points] 0]]
}

# The capacitance at which the ENC first reaches the limit, interpolated linearly
# between the two capacitances around it. A gap in the column gives no figure.
proc record::enc_reach {grid column} {
    variable enc_limit
    set previous {}
    foreach cdet [dict get $grid capacitances] {
        if {![dict exists $grid cells $column $cdet]} {
            return "no figure"
        }
        set value [dict get $grid cells $column $cdet]
        if {$value >= $enc_limit} {
            if {$previous eq ""} {
                return "at $cdet or below"
            }
            lassign $previous low low_value
            return [format %.3g [expr {$low + ($cdet - $low) * double($enc_limit - $low_value) / ($value - $low_value)}]]
        }
        set previous [list $cdet $value]
    }
    return "above [lindex $previous 0]"
}

proc record::enc {pairs} {
    variable enc_limit
    set grid [enc_grid $pairs]
    set columns [dict get $grid columns]
    set lines {}
    foreach cdet [dict get $grid capacitances] {
        set line [list $cdet]
        foreach column $columns {
            if {[dict exists $grid cells $column $cdet]} {
                lappend line [format %.4g [dict get $grid cells $column $cdet]]
            } else {
                lappend line "no figure"
            }
        }
        lappend lines $line
    }
    lappend lines [list "slope (e/pF)" {*}[lmap column $columns {enc_slope $grid $column}]]
    lappend lines [list "$enc_limit e reached at (pF)" {*}[lmap column $columns {enc_reach $grid $column}]]
    set header [list "cdet (pF)" {*}[lmap column $columns {string cat "``$column``"}]]
    return [list [table $header $lines] [dict get $grid empty]]
}

# the same grid as plain columns for gnuplot, with a header line
proc record::enc_data {pairs} {
    set grid [enc_grid $pairs]
    if {[llength [dict get $grid empty]] > 0} {
        error "no figure for [join [dict get $grid empty] {, }]"
    }
    set columns [dict get $grid columns]
    set text "cdet_pf [join [lmap column $columns {string map {{ } _} $column}]]\n"
    foreach cdet [dict get $grid capacitances] {
        set line [list $cdet]
        foreach column $columns {
            lappend line [dict get $grid cells $column $cdet]
        }
        append text [join $line] \n
    }
    return $text
}

# The figures, one line each, then pairs of a bench's runs folder and its runs, one
# column a run. A deck that can't measure a figure prints "NAME not measured".
proc record::figures {figures groups} {
    if {$figures eq "" || [llength $groups] == 0 || [llength $groups] % 2} {
        error "figures takes FIGURES and then FOLDER RUNS, once or more"
    }
    set runs {}
    set texts [dict create]
    foreach {folder names} $groups {
        foreach run [split $names ,] {
            if {[dict exists $texts $run]} {
                error "run $run twice"
            }
            lappend runs $run
            set path [file join $folder $run run.log]
            dict set texts $run [slurp $path]
            dict set paths $run $path
        }
    }
    set lines {}
    set empty {}
    foreach figure [split $figures ,] {
        set line [list "``$figure``"]
        foreach run $runs {
            set text [dict get $texts $run]
            set values [printed $text $figure]
            if {[llength $values] > 1} {
                error "[dict get $paths $run] prints $figure [llength $values] times"
            }
            if {[llength $values] == 1} {
                if {![finite [lindex $values 0]]} {
                    error "unreadable number for $figure in [dict get $paths $run]"
                }
                lappend line [format %.4g [lindex $values 0]]
                continue
            }
            if {[regexp -line "^\\s*$figure not measured" $text]} {
                lappend line "not measured"
            } else {
                lappend line "no figure"
            }
            lappend empty "$figure at $run"
        }
        lappend lines $line
    }
    # quoted, because a run name such as tt_ileak_-100n reads as a link in rst
    return [list [table [list figure {*}[lmap run $runs {string cat ``$run``}]] $lines] $empty]
}

# The figure that a log prints, or nothing. The noise deck prints it again with
# print all, so repeats of one value are one figure.
proc record::repeated {path figure} {
    set values [lsort -unique [printed [slurp $path] $figure]]
    if {[llength $values] > 1} {
        error "$path prints [llength $values] values of $figure"
    }
    if {[llength $values] == 1 && ![finite [lindex $values 0]]} {
        error "unreadable number for $figure in $path"
    }
    return [lindex $values 0]
}

# One figure from the run.log of every run of a sweep of PARAM at each corner, whose
# folders signoff sim names CORNER_PARAM_VALUE. UNIT sets the scale of the first
# column, and with the word slope the least-squares slope is given a UNIT.
proc record::sweep {figure param unit folder corners {slope ""}} {
    if {$slope ni {"" slope}} {
        error "sweep takes FIGURE PARAM UNIT FOLDER CORNERS and then slope or nothing"
    }
    if {[regexp {^[fpnumk].} $unit]} {
        set scale [quantity "1[string index $unit 0]"]
    } else {
        set scale 1.0
    }
    set steps {}
    set cells [dict create]
    set paths [dict create]
    foreach corner [split $corners ,] {
        set found 0
        foreach path [glob -nocomplain -directory $folder -- ${corner}_${param}_*/run.log] {
            set name [file tail [file dirname $path]]
            if {![regexp "^[string map {. \\.} $corner]_${param}_(\[^_\]+)\$" $name -> text]} continue
            set step [format %g [expr {[quantity $text] / $scale}]]
            set value [repeated $path $figure]
            if {$value ne ""} {
                dict set cells $corner $step $value
            } elseif {[regexp -line "^\\s*$figure not measured" [slurp $path]]} {
                dict set cells $corner $step "not measured"
            } else {
                dict set cells $corner $step "no figure"
            }
            if {$step ni $steps} {
                lappend steps $step
            }
            incr found
        }
        if {$found == 0} {
            error "no runs of $param at $corner under $folder"
        }
    }
    set steps [lsort -real $steps]
    set lines {}
    set empty {}
    set points [dict create]
    foreach step $steps {
        set line [list $step]
        foreach corner [split $corners ,] {
            set cell "no figure"
            if {[dict exists $cells $corner $step]} {
                set cell [dict get $cells $corner $step]
            }
            if {[finite $cell]} {
                dict lappend points $corner [list $step $cell]
                set cell [format %.4g $cell]
            } else {
                lappend empty "$figure at $corner $param=$step"
            }
            lappend line $cell
        }
        lappend lines $line
    }
    if {$slope ne ""} {
        set slopes [list "slope per $unit"]
        foreach corner [split $corners ,] {
            if {[dict exists $points $corner] && [llength [dict get $points $corner]] >= 3} {
                lappend slopes [format %.4g [lindex [linearity::fit [dict get $points $corner]] 0]]
            } else {
                lappend slopes "no figure"
            }
        }
        lappend lines $slopes
    }
    set header [list "$param ($unit)" {*}[lmap corner [split $corners ,] {string cat "``$corner``"}]]
    return [list [table $header $lines] $empty]
}

# Sigma of the same figure over separate draws of samples, one column a draw, pairs
# of a draw's label and its runs folder after the figure and the corners.
proc record::draws {figure corners groups} {
    if {[llength $groups] < 4 || [llength $groups] % 2} {
        error "draws takes FIGURE CORNERS and then LABEL FOLDER, twice or more"
    }
    set labels {}
    foreach {label folder} $groups {
        lappend labels $label
    }
    set lines {}
    foreach corner [split $corners ,] {
        set sigmas {}
        set counts {}
        foreach {label folder} $groups {
            set result [statistics [samples $folder $corner $figure]]
            lappend sigmas [dict get $result sigma]
            lappend counts [dict get $result count]
        }
        if {[llength [lsort -unique $counts]] != 1} {
            error "the draws of $figure at $corner have [join $counts {, }] samples"
        }
        set least [tcl::mathfunc::min {*}$sigmas]
        set greatest [tcl::mathfunc::max {*}$sigmas]
        lappend lines [list $corner [lindex $counts 0] {*}[lmap sigma $sigmas {format %.4g $sigma}] \
            [format %.4g $least] [format %.4g $greatest] \
            [format %.3g [expr {100.0 * ($greatest - $least) / $greatest}]]]
    }
    set header [list corner samples {*}[lmap label $labels {string cat "sigma, $label"}] \
        least greatest "spread (% of greatest)"]
    return [table $header $lines]
}

# The ENC of a noise run and its largest shares, as measure/noise_shares.tcl wrote
# them into post.log beside run.log, for pairs of a label and a run's folder.
proc record::shares {count groups} {
    if {![string is integer -strict $count] || $count < 1 || [llength $groups] == 0 || [llength $groups] % 2} {
        error "shares takes COUNT and then LABEL FOLDER, once or more"
    }
    set lines {}
    foreach {label folder} $groups {
        set path [file join $folder run.log]
        set value [repeated $path enc_e]
        if {$value eq ""} {
            error "no enc_e in $path"
        }
        set enc [format %.4g $value]
        set path [file join $folder post.log]
        set text [slurp $path]
        if {![regexp -line {^noise shares of onoise_total} $text]} {
            error "no noise shares in $path"
        }
        set found 0
        foreach line [split $text \n] {
            if {![regexp {^\s*(\S+)%\s+(\S+)\s*$} $line -> share device]} continue
            if {![finite $share]} {
                error "unreadable share in $path: $line"
            }
            if {$found < $count} {
                lappend lines [list [expr {$found ? "" : $label}] [expr {$found ? "" : $enc}] "``$device``" $share]
            }
            incr found
        }
        if {$found < $count} {
            error "$path gives $found shares, fewer than $count"
        }
    }
    return [table {run "ENC (e rms)" device "share (%)"} $lines]
}

# a table, and a failure when some run left no figure
proc record::report {result} {
    lassign $result text empty
    puts -nonewline $text
    if {[llength $empty] > 0} {
        puts stderr "record: no figure for [join $empty {, }]"
        return 1
    }
    return 0
}

proc record::main {arguments} {
    set words [lassign $arguments what]
    switch -- $what {
        crossings {
            return [report [crossings $words]]
        }
        mismatch {
            puts -nonewline [mismatch $words]
        }
        enc {
            return [report [enc $words]]
        }
        figures {
            return [report [figures [lindex $words 0] [lrange $words 1 end]]]
        }
        enc-data {
            puts -nonewline [enc_data $words]
        }
        sweep {
            if {[llength $words] ni {5 6}} {
                error "sweep takes FIGURE PARAM UNIT FOLDER CORNERS and then slope or nothing"
            }
            return [report [sweep {*}$words]]
        }
        draws {
            puts -nonewline [draws [lindex $words 0] [lindex $words 1] [lrange $words 2 end]]
        }
        shares {
            puts -nonewline [shares [lindex $words 0] [lrange $words 1 end]]
        }
        default {
            error "usage: record.tcl crossings LOG... | mismatch FOLDER CORNERS FIGURES... | enc ROW VALUES_CSV... | enc-data ROW VALUES_CSV... | figures FIGURES FOLDER RUNS... | sweep FIGURE PARAM UNIT FOLDER CORNERS [slope] | draws FIGURE CORNERS LABEL FOLDER... | shares COUNT LABEL FOLDER..."
        }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {record::main $argv} status]} {
        puts stderr "record: $status"
        exit 1
    }
    exit $status
}
