# Extraction reduced for the transient benches
#
# Usage: tclsh layout/reduce_extraction.tcl IN.spice OUT.spice
#
# Magic writes every MOS finger of the core as its own device (about 1,500 of them, 288 of them dummies
# with every terminal on VSS), and a transient on that netlist runs about six times longer than on
# the merged one. Fingers that share all four nets, the model and W and L become one device with
# m set to their count and the mean of their junction areas and perimeters. Drain and source are
# taken as interchangeable, so their areas are averaged too. A dummy with all four terminals on one
# net carries nothing and is dropped. A coupling capacitance under 0.1 fF (about 4,800 of the 7,000)
# is moved to ground at both of its nets, which keeps each net's total and cut a calibrating run by
# about a sixth. Every resistor, MIM and npn13G2 is kept as Magic wrote it.

proc fail {message} {
    puts stderr "reduce_extraction: $message"
    exit 1
}

proc si {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix]} {
        if {$suffix eq ""} { return [expr {double($number)}] }
        return [expr {$number * [dict get $scale $suffix]}]
    }
    fail "unreadable value $text"
}

if {[llength $argv] != 2} { fail "usage: tclsh layout/reduce_extraction.tcl IN.spice OUT.spice" }
lassign $argv input target
if {![file readable $input]} { fail "missing extraction $input" }

# Join continuation lines
set handle [open $input]
set lines {}
foreach line [split [read $handle] "\n"] {
    if {[string index $line 0] eq "+" && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $handle

# Group the fingers
set kept {}
set groups [dict create]
set order {}
set dummies 0
set fingers 0
set subckts 0
set grounded [dict create]
set folded 0
set smallest 1e-16
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase {.subckt*} [lindex $words 0]]} { incr subckts }
    if {[llength $words] == 4 && [string match {C*} [lindex $words 0]]} {
        lassign $words name first second value
        set value [si $value]
        if {$value < $smallest} {
            foreach net [list $first $second] {
                if {$net eq "VSS" || $net eq "0"} continue
                set sum [expr {[dict exists $grounded $net] ? [dict get $grounded $net] : 0.0}]
                dict set grounded $net [expr {$sum + $value}]
            }
            incr folded
            continue
        }
    }
    if {[llength $words] > 6 && [string match {[Xx]*} [lindex $words 0]] \
            && [regexp {^sg13_(lv|hv)_(nmos|pmos)$} [lindex $words 5]]} {
        lassign $words name drain gate source bulk model
        incr fingers
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            incr dummies
            continue
        }
        set geometry {}
        set rest {}
        foreach parameter [lrange $words 6 end] {
            lassign [split $parameter =] key value
            switch -- $key {
                ad - as - pd - ps { dict set geometry $key [si $value] }
                m { if {$value ne "1"} { fail "$name already carries m=$value" } }
                default { lappend rest $parameter }
            }
        }
        foreach field {ad as pd ps} {
            if {![dict exists $geometry $field]} { fail "$name has no $field" }
        }

        # Drain and source are one key, since a finger may be flipped
        set key [list [lsort [list $drain $source]] $gate $bulk $model $rest]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [list $name $drain $gate $source $bulk $model $rest 0 {ad 0.0 as 0.0 pd 0.0 ps 0.0}]
        }
        lassign [dict get $groups $key] first_name d g s b m r count sums
        foreach field {ad as pd ps} {
            dict set sums $field [expr {[dict get $sums $field] + [dict get $geometry $field]}]
        }
        dict set groups $key [list $first_name $d $g $s $b $m $r [incr count] $sums]
        continue
    }
    lappend kept $line
}
if {$subckts != 1} { fail "expected one subcircuit in $input, found $subckts" }
if {$fingers == 0} { fail "no MOS devices in $input" }

# Write one device for each group
set merged {}
foreach key $order {
    lassign [dict get $groups $key] name drain gate source bulk model rest count sums
    set area [expr {([dict get $sums ad] + [dict get $sums as]) / (2.0 * $count)}]
    set perimeter [expr {([dict get $sums pd] + [dict get $sums ps]) / (2.0 * $count)}]
    set device [format "%s %s %s %s %s %s ad=%.5g as=%.5g pd=%.5g ps=%.5g" \
        $name $drain $gate $source $bulk $model $area $area $perimeter $perimeter]
    if {[llength $rest] > 0} { append device " [join $rest]" }
    if {$count > 1} { append device " m=$count" }
    lappend merged $device
}

# Ground the small couplings, one capacitance a net
set grounds {}
dict for {net value} $grounded {
    lappend grounds [format "Cground%d %s VSS %.5g" [llength $grounds] $net $value]
}

# Place the devices ahead of .ends
set end [lsearch -regexp $kept {^\.ends}]
if {$end < 0} { fail "no .ends in $input" }
set output [open $target w]
puts $output "* Generated by layout/reduce_extraction.tcl from $input"
puts $output "* $fingers MOS fingers: $dummies dummies dropped, the rest merged into [llength $merged] devices"
puts $output "* $folded coupling capacitances under 0.1 fF moved to ground on [llength $grounds] nets"
puts $output [join [concat [lrange $kept 0 [expr {$end - 1}]] $merged $grounds [lrange $kept $end end]] "\n"]
close $output
puts "reduce_extraction: $fingers fingers, $dummies dummies dropped, $folded small capacitances grounded, written to $target"
