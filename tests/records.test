package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model records.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

test records-report-1 {linearity of both ranges, then the spread in mV, electrons and per cent} -body {
    records::report [case held_bent.txt] [case model/resolution_known.txt]
} -result {.. list-table::
   :header-rows: 1

   * - range
     - charges
     - gain (mV/fC)
     - INL (% of range)
   * - hg
     - 5
     - 5
     - 0.8
   * - lg
     - 5
     - 0.625
     - 0

.. list-table::
   :header-rows: 1

   * - range
     - charge (fC)
     - mean (mV)
     - rms (mV)
     - rms (e)
     - rms (%)
   * - hg
     - 20
     - 100
     - 1
     - 1248
     - 1
   * - lg
     - 160
     - 100
     - 0.3
     - 2996
     - 0.3
}

test records-garbled-1 {a garbled amplitude fails} -body {
    records::resolution [case model/resolution_garbled.txt]
} -returnCodes error -match glob -result {unreadable number*}

test records-garbled-2 {a spread of nan fails} -body {
    records::resolution [case model/resolution_nan.txt]
} -returnCodes error -match glob -result {unreadable number*}

test records-missing-1 {a file without low gain fails} -body {
    records::resolution [case model/resolution_no_low.txt]
} -returnCodes error -match glob -result {no lg points*}

test records-missing-2 {a missing file fails} -body {
    exec tclsh [file join $here .. model records.tcl] [case held_bent.txt] [case model/no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
