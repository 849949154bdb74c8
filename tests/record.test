package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. verify record.tcl]
source $script

proc log {name} {
    return [file join $::here cases crossings $name]
}

set samples [file join $here cases samples]

customMatch close {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {abs($e - $a) > 1e-6} {return 0}
    }
    return 1
}}}

proc figures {values} {
    set result [record::statistics $values]
    return [lmap key {count mean sigma least greatest} {dict get $result $key}]
}

test crossings-table-1 {two crossings, a missed row marked, limits as the tables write them} -body {
    lindex [record::crossings [list [log ss_bcs_cold_3v0.pulse.log] [log ss_bcs_cold_3v0.stability.log] \
        [log tt_hot_3v0.pulse.log] [log tt_hot_3v0.stability.log]]] 0
} -result {.. list-table::
   :header-rows: 1

   * - row
     - unit
     - limit
     - ss_bcs_cold_3v0
     - tt_hot_3v0
   * - ``peaking_high``
     - ns
     - 18 to 35
     - 21.6
     - 35.2, missed
   * - ``peaking_low``
     - ns
     - 18 to 35
     - 21.91
     - 36.2, missed
   * - ``peaking_match``
     - %
     - 10 at most
     - 1.453
     - 2.841
   * - ``pm_csa``
     - deg
     - 55 at least
     - 79.31
     - 78.5
}

test crossings-order-1 {the columns follow the order of the logs} -body {
    set text [lindex [record::crossings [list [log tt_hot_3v0.pulse.log] [log ss_bcs_cold_3v0.pulse.log]]] 0]
    lrange [split $text \n] 6 12
} -result {{     - tt_hot_3v0} {     - ss_bcs_cold_3v0} {   * - ``peaking_high``} {     - ns} {     - 18 to 35} {     - 35.2, missed} {     - 21.6}}

test crossings-empty-1 {a bench that did not run leaves no figure, which the command reports} -body {
    lindex [record::crossings [list [log ss_bcs_cold_3v0.pulse.log] [log ss_bcs_cold_3v0.stability.log] \
        [log tt_hot_3v0.pulse.log]]] 1
} -result {{pm_csa at tt_hot_3v0}}

test crossings-empty-2 {a run that was not measured fails the command} -body {
    exec tclsh $script crossings [log ss_bcs_cold_3v0.pulse.log] [log fs_cold_3v0.channel.log]
} -returnCodes error -match glob -result {*not measured*no figure for*function at fs_cold_3v0}

test crossings-garbled-1 {a garbled number fails} -body {
    record::crossings [list [log tt_wcs.pulse.log]]
} -returnCodes error -match glob -result {unreadable number in *tt_wcs.pulse.log*}

test crossings-garbled-2 {a log with no row, as after a crash, fails} -body {
    record::crossings [list [log tt_bcs.channel.log]]
} -returnCodes error -match glob -result {no row in *}

test crossings-garbled-3 {a run at another corner than the log's name fails} -body {
    record::crossings [list [log sf_cold_3v0.pulse.log]]
} -returnCodes error -match glob -result {*holds a run at tt, not at sf_cold_3v0}

test crossings-garbled-4 {several values for one row in one log fail} -body {
    record::crossings [list [log ff_bcs_hot_3v0.stability.log]]
} -returnCodes error -match glob -result {more than one value*}

test crossings-holding-1 {one run that prints a margin tracking and holding gives its worst} -body {
    set table [lindex [record::crossings [list [file join $here cases crossings holding ss_bcs_cold_3v0.stability.log]]] 0]
    lrange [split $table \n] end-8 end-1
} -result {{   * - ``pm_integrator2``} {     - deg} {     - 55 at least} {     - 83.19} {   * - ``pm_buffer``} {     - deg} {     - 55 at least} {     - 72.53}}

test crossings-missing-1 {a missing log fails} -body {
    exec tclsh $script crossings [log no_such.pulse.log]
} -returnCodes error -match glob -result {*no such file*}

test crossings-missing-2 {no log at all fails} -body {
    exec tclsh $script crossings
} -returnCodes error -match glob -result {*no logs*}

test mismatch-statistics-1 {mean, sigma over n - 1 and extremes, greatest last} -body {
    figures [record::samples $samples tt held_mv]
} -match close -result {4 101 2.1602469 99 104}

test mismatch-statistics-2 {the same values with the greatest first} -body {
    figures [record::samples $samples ff_cold held_mv]
} -match close -result {4 101 2.1602469 99 104}

test mismatch-statistics-3 {a single outlier far below} -body {
    figures {10 10 10 2}
} -match close -result {4 8 4 2 10}

test mismatch-table-1 {one line for each figure and corner} -body {
    record::mismatch [list $samples tt,ff_cold held_mv]
} -result {.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - samples
     - mean
     - sigma
     - least
     - greatest
   * - ``held_mv``
     - tt
     - 4
     - 101
     - 2.16
     - 99
     - 104
   * - ``held_mv``
     - ff_cold
     - 4
     - 101
     - 2.16
     - 99
     - 104
}

test mismatch-garbled-1 {a garbled number fails} -body {
    exec tclsh $script mismatch $samples garbled held_mv
} -returnCodes error -match glob -result {*unreadable number for held_mv*garbled_sample_2*}

test mismatch-missing-1 {a sample without the figure fails} -body {
    record::samples $samples dropped held_mv
} -returnCodes error -match glob -result {*dropped_sample_2/run.log prints held_mv 0 times}

test mismatch-missing-2 {one sample is too few} -body {
    record::samples $samples lone held_mv
} -returnCodes error -match glob -result {fewer than two samples*}

test mismatch-missing-3 {a corner that was not run fails} -body {
    exec tclsh $script mismatch $samples ss_hot held_mv
} -returnCodes error -match glob -result {*fewer than two samples of held_mv at ss_hot*}

test mismatch-usage-1 {an incomplete group fails} -body {
    exec tclsh $script mismatch $samples tt
} -returnCodes error -match glob -result {*FOLDER CORNERS FIGURES*}

proc enc_case {name} {
    return [file join $::here cases enc $name]
}

test enc-table-1 {capacitances sorted, one column a corner, the least-squares slope last} -body {
    lindex [record::enc [list enc [enc_case high.csv] enc_low_gain [enc_case low.csv]]] 0
} -result {.. list-table::
   :header-rows: 1

   * - cdet (pF)
     - ``tt``
     - ``ss_hot``
     - ``tt_low_gain``
   * - 0
     - 600
     - 500
     - 2000
   * - 5
     - 700
     - 700
     - 2050
   * - 10
     - 800
     - 900
     - 2100
   * - slope (e/pF)
     - 20
     - 40
     - 10.05
   * - 2000 e reached at (pF)
     - above 10
     - above 10
     - at 0 or below
}

test enc-reach-1 {the limit reached between two capacitances, at the first point, and not at all} -body {
    set grid [record::enc_grid [list enc [enc_case reach.csv]]]
    lmap column {tt ss_hot ff_cold} {record::enc_reach $grid $column}
} -result {15 {at 0 or below} {above 30}}

test enc-reach-2 {a column that rises, falls and rises again gives its first crossing} -body {
    record::enc_reach [record::enc_grid [list enc [enc_case reach.csv]]] ff_hot
} -result 5.45

test enc-reach-3 {a gap in the column gives no figure} -body {
    record::enc_reach [record::enc_grid [list enc [enc_case gap.csv]]] ss_hot
} -result {no figure}

test enc-row-1 {only the named row is read, and other parameters name their own column} -body {
    set grid [record::enc_grid [list enc_fast_hot [enc_case high.csv]]]
    list [dict get $grid columns] [dict get $grid capacitances] [dict get $grid cells]
} -result {{{tt temp=85}} 0 {{tt temp=85} {0 650}}}

test enc-units-1 {capacitance with and without a prefix} -body {
    lmap text {0.0 5p 5e-12 10000f 0.052n} {format %g [record::picofarads $text]}
} -result {0 5 5 10 52}

test enc-data-1 {plain columns for the plot} -body {
    record::enc_data [list enc [enc_case high.csv] enc_low_gain [enc_case low.csv]]
} -result {cdet_pf tt ss_hot tt_low_gain
0 600 500 2000
5 700 700 2050
10 800 900 2100.5
}

test enc-gap-1 {a capacitance missing at one corner fails the command} -body {
    exec tclsh $script enc enc [enc_case gap.csv]
} -returnCodes error -match glob -result {*- no figure*no figure for ss_hot at 5 pF}

test enc-gap-2 {and fails the plot data} -body {
    exec tclsh $script enc-data enc [enc_case gap.csv]
} -returnCodes error -match glob -result {*no figure for ss_hot at 5 pF}

test enc-garbled-1 {a garbled number fails} -body {
    exec tclsh $script enc enc [enc_case garbled.csv]
} -returnCodes error -match glob -result {*unreadable number in *garbled.csv*}

test enc-garbled-2 {a line with fields missing fails} -body {
    record::enc [list enc [enc_case short.csv]]
} -returnCodes error -match glob -result {unreadable line in *short.csv*}

test enc-garbled-3 {a file without the header fails} -body {
    record::enc [list enc [enc_case no_header.csv]]
} -returnCodes error -match glob -result {unreadable header in *}

test enc-garbled-4 {a value in another unit fails} -body {
    record::enc [list enc [enc_case unit.csv]]
} -returnCodes error -match glob -result {*is in ke rms, not e rms}

test enc-garbled-5 {two values at one place fail} -body {
    record::enc [list enc [enc_case twice.csv]]
} -returnCodes error -match glob -result {two values at tt cdet=5}

test enc-garbled-6 {a run without cdet fails} -body {
    record::enc [list enc [enc_case no_cdet.csv]]
} -returnCodes error -match glob -result {no cdet in *}

test enc-missing-1 {an empty file fails} -body {
    exec tclsh $script enc enc [enc_case empty.csv]
} -returnCodes error -match glob -result {*unreadable header*}

test enc-missing-2 {a missing file fails} -body {
    exec tclsh $script enc enc [enc_case no_such.csv]
} -returnCodes error -match glob -result {*no such file*}

test enc-missing-3 {a row that the file lacks fails} -body {
    exec tclsh $script enc enc_low_gain [enc_case high.csv]
} -returnCodes error -match glob -result {*no row enc_low_gain in *}

test enc-usage-1 {a row without its file fails} -body {
    exec tclsh $script enc enc
} -returnCodes error -match glob -result {*ROW VALUES_CSV*}

proc sweep_case {name} {
    return [file join $::here cases sweep $name]
}

test sweep-table-1 {values sorted in the unit given, repeats of one value kept once, other parameters left out} -body {
    lindex [record::sweep enc_e ileak nA [sweep_case known] tt,ff_hot slope] 0
} -result {.. list-table::
   :header-rows: 1

   * - ileak (nA)
     - ``tt``
     - ``ff_hot``
   * - -100
     - 1600
     - 2000
   * - 0
     - 1500
     - 1800
   * - 100
     - 1450
     - 1700
   * - slope per nA
     - -0.75
     - -1.5
}

test sweep-slope-1 {without the word slope the table ends at the last step} -body {
    lrange [split [lindex [record::sweep enc_e ileak nA [sweep_case known] tt] 0] \n] end-2 end
} -result {{   * - 100} {     - 1450} {}}

test sweep-usage-2 {another last word fails} -body {
    exec tclsh $script sweep enc_e ileak nA [sweep_case known] tt slopes
} -returnCodes error -match glob -result {*then slope or nothing}

test sweep-order-1 {the corners the other way round swap their columns} -body {
    set text [lindex [record::sweep enc_e ileak nA [sweep_case known] ff_hot,tt] 0]
    lrange [split $text \n] 4 8
} -result {{     - ``ff_hot``} {     - ``tt``} {   * - -100} {     - 2000} {     - 1600}}

test sweep-units-1 {a unit without a prefix keeps the base unit} -body {
    lindex [split [lindex [record::sweep enc_e ileak A [sweep_case known] tt] 0] \n] 5
} -result {   * - -1e-07}

test sweep-empty-1 {a figure not measured and a run without it are written as such and fail the command} -body {
    exec tclsh $script sweep enc_e ileak nA [sweep_case broken] ff_cold
} -returnCodes error -match glob -result {*- not measured*- no figure*no figure for enc_e at ff_cold ileak=0, enc_e at ff_cold ileak=1}

test sweep-empty-2 {a corner missing a step of another is written as no figure} -body {
    lindex [record::sweep enc_e ileak nA [sweep_case broken] ff_cold,ss_hot] 1
} -result {{enc_e at ff_cold ileak=0} {enc_e at ff_cold ileak=1} {enc_e at ss_hot ileak=1} {enc_e at ss_hot ileak=2}}

test sweep-garbled-1 {a garbled number fails} -body {
    record::sweep enc_e ileak nA [sweep_case broken] tt
} -returnCodes error -match glob -result {unreadable number for enc_e in *tt_ileak_0.0*}

test sweep-garbled-2 {two different values in one run fail} -body {
    record::sweep enc_e ileak nA [sweep_case broken] ss_cold
} -returnCodes error -match glob -result {*ss_cold_ileak_0.0/run.log prints 2 values of enc_e}

test sweep-missing-1 {a corner that was not run fails} -body {
    exec tclsh $script sweep enc_e ileak nA [sweep_case known] ss_cold
} -returnCodes error -match glob -result {*no runs of ileak at ss_cold under*}

test sweep-usage-1 {a missing word fails} -body {
    exec tclsh $script sweep enc_e ileak nA [sweep_case known]
} -returnCodes error -match glob -result {*FIGURE PARAM UNIT FOLDER CORNERS and then slope or nothing}

proc draws_case {name} {
    return [file join $::here cases draws $name]
}

test draws-table-1 {one column a draw, the least and greatest sigma and their spread} -body {
    record::draws baseline_mv tt,ff_cold [list one [draws_case first] two [draws_case second]]
} -result {.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - sigma, one
     - sigma, two
     - least
     - greatest
     - spread (% of greatest)
   * - tt
     - 3
     - 2
     - 1
     - 1
     - 2
     - 50
   * - ff_cold
     - 3
     - 3
     - 6
     - 3
     - 6
     - 50
}

test draws-order-1 {the draws the other way round swap their columns and keep the least and greatest} -body {
    set text [record::draws baseline_mv tt [list two [draws_case second] one [draws_case first]]]
    lrange [split $text \n] end-7 end-1
} -result {{   * - tt} {     - 3} {     - 1} {     - 2} {     - 1} {     - 2} {     - 50}}

test draws-missing-1 {draws of different sizes fail} -body {
    record::draws baseline_mv tt [list one [draws_case first] short [draws_case short]]
} -returnCodes error -result {the draws of baseline_mv at tt have 3, 2 samples}

test draws-missing-2 {a corner that a draw lacks fails} -body {
    exec tclsh $script draws baseline_mv ff_cold one [draws_case first] short [draws_case short]
} -returnCodes error -match glob -result {*fewer than two samples of baseline_mv at ff_cold*}

test draws-usage-1 {a single draw fails} -body {
    exec tclsh $script draws baseline_mv tt one [draws_case first]
} -returnCodes error -match glob -result {*LABEL FOLDER, twice or more}

proc shares_case {name} {
    return [file join $::here cases shares $name]
}

test shares-table-1 {the ENC once and the largest shares in their order} -body {
    record::shares 2 [list "tt, extracted" [shares_case known]]
} -result {.. list-table::
   :header-rows: 1

   * - run
     - ENC (e rms)
     - device
     - share (%)
   * - tt, extracted
     - 1520
     - ``xchannel.xcore.xcsa.x0``
     - 67.25
   * -
     -
     - ``xchannel.xcore.xcsa.x362``
     - 5.96
}

test shares-missing-1 {fewer shares than asked fail} -body {
    record::shares 4 [list tt [shares_case known]]
} -returnCodes error -match glob -result {*post.log gives 3 shares, fewer than 4}

test shares-missing-2 {a run without post.log fails} -body {
    exec tclsh $script shares 1 tt [shares_case no_post]
} -returnCodes error -match glob -result {*no_post/post.log*no such file*}

test shares-missing-3 {a post.log without shares, as after a failed sum, fails} -body {
    record::shares 1 [list tt [shares_case empty_post]]
} -returnCodes error -match glob -result {no noise shares in *}

test shares-missing-4 {a run without an ENC fails} -body {
    record::shares 1 [list tt [shares_case no_enc]]
} -returnCodes error -match glob -result {no enc_e in *no_enc/run.log}

test shares-garbled-1 {a garbled share fails} -body {
    record::shares 1 [list tt [shares_case garbled]]
} -returnCodes error -match glob -result {unreadable share in *}

test shares-usage-1 {a count that is not a number fails} -body {
    exec tclsh $script shares x tt [shares_case known]
} -returnCodes error -match glob -result {*COUNT and then LABEL FOLDER*}

set figures [file join $here cases figures]

proc runs {name} {
    return [file join $::figures $name]
}

test figures-table-1 {two folders, one column a run in the order given and its name quoted, signs and digits kept} -body {
    lindex [record::figures recovery_hg_us,probe_1us_hg_pct,probe_1us_lg_pct \
        [list [runs corners] tt,ss_hot [runs hot] ff_cold_temp_85.0]] 0
} -result {.. list-table::
   :header-rows: 1

   * - figure
     - ``tt``
     - ``ss_hot``
     - ``ff_cold_temp_85.0``
   * - ``recovery_hg_us``
     - 0.4308
     - 0.6123
     - 0.3
   * - ``probe_1us_hg_pct``
     - 5.135
     - 2.5
     - 0.0001235
   * - ``probe_1us_lg_pct``
     - -54.28
     - -61.5
     - -40
}

test figures-order-1 {the same runs the other way round swap their columns} -body {
    set text [lindex [record::figures recovery_lg_us [list [runs corners] ss_hot,tt]] 0]
    lrange [split $text \n] 4 8
} -result {{     - ``ss_hot``} {     - ``tt``} {   * - ``recovery_lg_us``} {     - 14.01} {     - 7.336}}

test figures-empty-1 {a figure that the deck could not measure is written as such and listed} -body {
    set result [record::figures recovery_lg_us [list [runs corners] tt [runs hot] ff_cold_temp_85.0]]
    list [lindex [split [lindex $result 0] \n] end-1] [lindex $result 1]
} -result {{     - not measured} {{recovery_lg_us at ff_cold_temp_85.0}}}

test figures-empty-2 {a run that printed no figure fails the command} -body {
    exec tclsh $script figures recovery_hg_us [runs corners] tt [runs broken] dropped
} -returnCodes error -match glob -result {*no figure*no figure for recovery_hg_us at dropped}

test figures-empty-3 {a figure that the deck could not measure fails the command} -body {
    exec tclsh $script figures recovery_lg_us [runs hot] ff_cold_temp_85.0
} -returnCodes error -match glob -result {*not measured*no figure for recovery_lg_us at ff_cold_temp_85.0}

test figures-garbled-1 {a garbled number fails} -body {
    record::figures recovery_hg_us [list [runs broken] garbled]
} -returnCodes error -match glob -result {unreadable number for recovery_hg_us in *garbled*}

test figures-garbled-2 {nan fails} -body {
    record::figures recovery_hg_us [list [runs broken] nan]
} -returnCodes error -match glob -result {unreadable number for recovery_hg_us in *nan*}

test figures-garbled-3 {inf fails} -body {
    record::figures recovery_hg_us [list [runs broken] refused]
} -returnCodes error -match glob -result {unreadable number for recovery_hg_us in *refused*}

test figures-garbled-4 {a figure printed twice in one run fails} -body {
    record::figures recovery_hg_us [list [runs broken] twice]
} -returnCodes error -match glob -result {*twice/run.log prints recovery_hg_us 2 times}

test figures-missing-1 {a run that left no log fails} -body {
    exec tclsh $script figures recovery_hg_us [runs corners] tt,ff_hot
} -returnCodes error -match glob -result {*ff_hot/run.log*no such file*}

test figures-missing-2 {a run named twice fails} -body {
    record::figures recovery_hg_us [list [runs corners] tt [runs corners] tt]
} -returnCodes error -result {run tt twice}

test figures-usage-1 {a folder without its runs fails} -body {
    exec tclsh $script figures recovery_hg_us [runs corners]
} -returnCodes error -match glob -result {*FIGURES and then FOLDER RUNS*}

test figures-usage-2 {no figures fail} -body {
    record::figures {} [list [runs corners] tt]
} -returnCodes error -match glob -result {*FIGURES and then FOLDER RUNS*}

cleanupTests
