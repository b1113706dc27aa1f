package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts damfi tolerance.tcl]
source [file join [file dirname [info script]] .. scripts damfi bench.tcl]
set cases [file join [file dirname [info script]] cases]

proc text_of {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# SIMULATOR COUNTS
test rusage-1 {iterations and time points of a deck log} -body {
    damfi::rusage_counts [text_of [file join $cases rusage_ok.log]]
} -result {iterations 19472 timepoints 4431}
test rusage-2 {a garbled count fails} -body {
    damfi::rusage_counts [text_of [file join $cases rusage_garbled.log]]
} -returnCodes error -match glob -result {*is not a count}
test rusage-3 {a log without counts fails} -body {
    damfi::rusage_counts [text_of [file join $cases rusage_missing.log]]
} -returnCodes error -match glob -result {*holds no 'Total iterations' count*}
test run-counts-1 {counts of every deck add up} -body {
    dict get [damfi::run_counts [file join $cases tolerance_reference]] total
} -result {iterations 20000 timepoints 4691}
test run-counts-2 {a deck without its log fails} -body {
    damfi::run_counts [file join $cases tolerance_nolog]
} -returnCodes error -match glob -result {deck *converter.sp has no log}
test run-counts-3 {a folder without decks fails} -body {
    damfi::run_counts [file join $cases no_such_run]
} -returnCodes error -match glob -result {no ngspice deck under *}

# CODES AND FIGURES
test compare-codes-1 {every row that differs} -body {
    damfi::compare_codes [damfi::run_codes [file join $cases tolerance_reference]] \
        [damfi::run_codes [file join $cases tolerance_candidate]]
} -result {{motion/tt/motion_codes.txt 2 {0.665625 5 0} {0.665625 4 0}}}
test compare-codes-2 {a code file of one run only fails} -body {
    damfi::compare_codes [damfi::run_codes [file join $cases tolerance_reference]] {}
} -returnCodes error -match glob -result {code files in one run only: motion/tt/motion_codes.txt}
test compare-codes-3 {a different row count fails} -body {
    damfi::compare_codes {a_codes.txt {{level code} {1 2} {2 3}}} {a_codes.txt {{level code} {1 2}}}
} -returnCodes error -match glob -result {*differ in header or row count}
test compare-figures-1 {every figure that differs} -body {
    damfi::compare_figures [damfi::run_figures [file join $cases tolerance_reference]] \
        [damfi::run_figures [file join $cases tolerance_candidate]]
} -result {{motion/tt/motion_lsb 1.2800 1.3100} {motion/tt/regeneration_ns 9.100 9.400}}
test compare-figures-2 {a figure of one run only fails} -body {
    damfi::compare_figures {tt {a 1 b 2}} {tt {a 1}}
} -returnCodes error -match glob -result {figure b at tt is printed in one run only}
test printed-figures-1 {a garbled figure fails} -body {
    damfi::printed_figures "slope_mv_per_lsb = 5.12\nmotion_lsb = 1.2.8\n"
} -returnCodes error -match glob -result {figure 'motion_lsb = 1.2.8' is not a number}

# WORST CHANGE
test worst-change-1 {the largest relative change} -body {
    damfi::worst_change {{a 1.0 1.1} {b 2.0 3.0} {c 100 101}}
} -result {b 2.0 3.0}
test worst-change-2 {the same in the other order} -body {
    damfi::worst_change {{c 100 101} {b 2.0 3.0} {a 1.0 1.1}}
} -result {b 2.0 3.0}
test worst-change-3 {a sign change from zero counts in full} -body {
    damfi::worst_change {{a 0 -0.5} {b 4.0 3.0}}
} -result {a 0 -0.5}
test worst-change-4 {whole numbers weigh as reals} -body {
    damfi::worst_change {{motion_near_lsb 0.2458 0.2067} {code_error_lsb 1 17}}
} -result {code_error_lsb 1 17}
test worst-change-5 {no change gives an empty list} -body {
    damfi::worst_change {}
} -result {}
test worst-change-6 {a garbled value fails} -body {
    damfi::worst_change {{a 1.0 x}}
} -returnCodes error -match glob -result {*is not numeric}

# LARGEST STEP
test tran-line-1 {the default largest step of a fine print step stays} -body {
    set env(DAMFI_SPICE_SETTINGS) {trtol 7 max_step 2e-9}
    damfi::tran_line th 0.2n 2e-6
} -cleanup {
    unset env(DAMFI_SPICE_SETTINGS)
} -result {tran 0.2n 2.0000e-06}
test tran-line-2 {a coarse print step gets the candidate's largest step} -body {
    set env(DAMFI_SPICE_SETTINGS) {trtol 7 max_step 2e-9}
    damfi::tran_line motion 5n 4.41e-6
} -cleanup {
    unset env(DAMFI_SPICE_SETTINGS)
} -result {tran 5n 4.4100e-06 0 2.0000e-09}
test tran-line-3 {times with SPICE suffixes} -body {
    damfi::tran_line sweep 25n 130u 20u 25n
} -result {tran 25n 1.3000e-04 20u 2.5000e-08}
test tran-line-4 {a garbled step fails} -body {
    damfi::tran_line motion 5x 4.41e-6
} -returnCodes error -result {'5x' is not a SPICE number}

cleanupTests
