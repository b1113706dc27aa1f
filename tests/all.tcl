set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
foreach path [lsort [glob -directory $here *.test]] {
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $path]: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
}
puts "tcltest: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
