#!/usr/bin/env tclsh
# kokum_cal testbench run

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set build [file join $root build tests]
set image [file join $build kokum_cal_tb.vvp]
file mkdir $build

# Compile the logic with its testbench
puts "rtl: compiling kokum_cal_tb"
if {[catch {exec iverilog -g2012 -Wall -o $image \
        [file join $root rtl kokum_cal.sv] [file join $here kokum_cal_tb.sv] 2>@1} message]} {
    puts $message
    puts "rtl: compile failed"
    exit 1
}

# Run it and pass each line on as it comes
puts "rtl: running kokum_cal_tb"
set channel [open [list | vvp -n $image 2>@1] r]
set summary ""
while {[gets $channel line] >= 0} {
    puts $line
    flush stdout
    if {[regexp {^(\d+) passed, (\d+) failed$} $line -> passed failed]} {
        set summary [list $passed $failed]
    }
}
set status [catch {close $channel}]

# Trust only a summary with no failure and a clean exit
if {$summary eq ""} {
    puts "rtl: no summary line from the testbench"
    exit 1
}
if {$status != 0 || [lindex $summary 1] != 0 || [lindex $summary 0] == 0} {
    puts "rtl: kokum_cal_tb failed"
    exit 1
}
puts "rtl: kokum_cal_tb passed"
