#!/usr/bin/env tclsh
# Extraction reduction tests

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set script [file join $root layout reduce_extraction.tcl]
set cases [file join $root tests cases]
set output [file join $root build tests reduced.spice]
file mkdir [file dirname $output]
set passed 0
set failed 0

# Reduce a case and compare the status and the written netlist
proc expect {name status pattern input} {
    global script output passed failed
    file delete $output
    set code [catch {exec tclsh $script $input $output 2>@1} message]
    set text $message
    if {[file exists $output]} {
        set handle [open $output]
        set text [read $handle]
        close $handle
    }
    if {$code == $status && [regexp -line -- $pattern $text]} {
        incr passed
        puts "case $name: pass"
    } else {
        incr failed
        puts "case $name: FAIL (status $code) $message"
    }
}

puts "extraction: running the reduction tests"
set known [file join $cases extraction_known.spice]
expect fingers_merged 0 {^X0 A G VSS VSS sg13_lv_nmos ad=2e-12 as=2e-12 pd=6e-06 ps=6e-06 w=5u l=0.5u pre_layout=0 m=3$} $known
expect other_length_kept 0 {^X3 B G VSS VSS sg13_lv_nmos .* l=0.13u pre_layout=0$} $known
expect dummy_dropped 0 {^\* 5 MOS fingers: 1 dummies dropped, the rest merged into 2 devices$} $known
expect coupling_grounded_a 0 {^Cground\d+ A VSS 1e-16$} $known
expect coupling_grounded_b 0 {^Cground\d+ B VSS 7e-17$} $known
expect large_coupling_kept 0 {^C2 A B 0.5f$} $known
expect npn_kept 0 {^X5 A B VSS VSS npn13g2 nx=1$} $known
expect garbled_netlist 1 {expected one subcircuit} [file join $cases extraction_garbled.spice]
expect missing_netlist 1 {missing extraction} [file join $cases extraction_absent.spice]

puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
