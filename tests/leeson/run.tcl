#!/usr/bin/env tclsh
# Leeson estimate tests

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set script [file join $root benches leeson.tcl]
set cases [file join $root tests cases]
source $script
set passed 0
set failed 0

proc check {name ok detail} {
    upvar passed passed failed failed
    if {$ok} {incr passed; puts "leeson: $name: pass"} else {incr failed; puts "leeson: $name: FAIL ($detail)"}
}

# Check a hand-computed answer: Ps = 0.25/300 W, 2FkT = 1.5e-20 W/Hz, (60e9/2e7)^2 + 1
set expected [expr {10.0 * log10(1.5e-20 / (0.25 / 300.0) * (9e6 + 1.0))}]
set got [leeson 60e9 10 150 2e-22 0.5 1e6]
check "known answer" [expr {abs($got - $expected) < 0.01 && abs($got + 97.93) < 0.05}] "got $got"

# Check that a factor of 2 in noise moves it by 3 dB and in Q by -6 dB
set twice [leeson 60e9 10 150 4e-22 0.5 1e6]
check "noise doubled" [expr {abs($twice - $got - 3.0103) < 0.01}] "moved [expr {$twice - $got}]"
set sharper [leeson 60e9 20 150 2e-22 0.5 1e6]
check "Q doubled" [expr {abs($sharper - $got + 6.02) < 0.05}] "moved [expr {$sharper - $got}]"

# Check that more amplitude lowers it
set louder [leeson 60e9 10 150 2e-22 1.0 1e6]
check "amplitude doubled" [expr {abs($louder - $got + 6.0206) < 0.01}] "moved [expr {$louder - $got}]"

# Check the run-log reader on a known file
set result [exec tclsh $script [file join $cases leeson_known.log]]
check "run log" [expr {$result eq [format "pn_dbc = %.2f" $expected]}] "printed '$result'"

# Check that a missing or garbled figure fails with no figure
foreach case {leeson_missing leeson_garbled} {
    set status [catch {exec tclsh $script [file join $cases $case.log]} output]
    check $case [expr {$status != 0 && ![string match "*pn_dbc*" $output]}] "status $status, '$output'"
}
set status [catch {leeson 60e9 -10 150 2e-22 0.5 1e6} output]
check "negative Q" [expr {$status != 0}] "returned $output"

puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
