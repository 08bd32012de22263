# KOKUM core layout

# Device table, one KLayout PCell each (layout/devices.py reads these lines)
set device(ssap_npn)   {npn13G2 Nx 1}
set device(ssap_cap)   {cmim w 2.3u l 2.3u}
set device(ssap_rbase) {rhigh w 1u l 1.9u}
set device(ssap_rbias) {rhigh w 0.5u l 10u}

# Bank unit floorplan, in um
set unit(pitch)   7.11
set unit(npn_x)   {-10.05 -3.35 3.35 10.05}
set unit(res_end) -14.59
set unit(half)    27.0
set unit(spine)   {2.0 15.0}

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build]

# Draw in microns
units microns
drc off
gds readonly true
gds rescale false
gds read [file join $build layout kokum_devices.gds]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint metals from level low to high with the vias between, metals grown around the vias
proc via {x1 y1 x2 y2 low high} {
    for {set level $low} {$level <= $high} {incr level} {
        set grow [expr {$level >= 6 ? 0.5 : 0.05}]
        rect m$level [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# Place a device cell by its own origin
proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# Horizontal rhigh with its body from x to the right, centred on y
proc resistor {cell name x y width} {
    place $cell $name $x [expr {$y + $width / 2.0}] 90
}

# Return the left and right contact heads of a horizontal rhigh as boxes
proc heads {x y width length} {
    set low [expr {$y - $width / 2.0 + 0.02}]
    set high [expr {$y + $width / 2.0 - 0.02}]
    list [list [expr {$x - 0.41}] $low [expr {$x - 0.15}] $high] \
         [list [expr {$x + $length + 0.15}] $low [expr {$x + $length + 0.41}] $high]
}

# SSAP bank unit
proc draw_ssap {} {
    global unit
    load kokum_ssap
    set rows {-2.4 -0.94 -0.09 0.76 1.61 2.46}
    set inner $unit(res_end)

    # Place switches, shunts outside
    foreach name {q3 q1 q2 q4} x $unit(npn_x) {
        place ssap_npn $name $x 0
    }

    # Place plates over the shunts
    place ssap_cap c1 [expr {[lindex $unit(npn_x) 0] - 1.15}] -1.0
    place ssap_cap c2 [expr {[lindex $unit(npn_x) 3] - 1.15}] -1.0

    # Place bias and base resistors, mirrored about the axis
    set long 10.0
    set short 1.9
    foreach side {-1 1} {
        set left [expr {$side < 0 ? $inner - 0.41 - $short : -$inner + 0.41}]
        resistor ssap_rbase rb$side $left [lindex $rows 0] 1.0
        for {set row 1} {$row <= 5} {incr row} {
            set left [expr {$side < 0 ? $inner - 0.41 - $long : -$inner + 0.41}]
            resistor ssap_rbias rr$side$row $left [lindex $rows $row] 0.5
        }
    }

    # Open collectors and bases, contact the rings
    foreach x $unit(npn_x) {
        rect m1 [expr {$x - 0.925}] 1.01 [expr {$x + 0.925}] 2.5
        rect m1 [expr {$x - 0.975}] -2.5 [expr {$x + 0.975}] -1.02
        rect m1 [expr {$x - 2.4}] 3.15 [expr {$x + 2.4}] 3.51
        rect psc [expr {$x - 2.3}] 3.25 [expr {$x + 2.3}] 3.41
        foreach offset {-1.6 1.2} {
            via [expr {$x + $offset}] 3.2 [expr {$x + $offset + 0.4}] 3.5 1 2
        }
    }

    # Tie shunt emitters and rings to VSS
    rect m2 -13.3 3.2 23.9 3.55
    foreach side {-1 1} {
        set outer [expr {13.3 * $side}]
        set edge [expr {12.9 * $side}]
        set centre [expr {[lindex $unit(npn_x) [expr {$side < 0 ? 0 : 3}]]}]
        rect m2 [expr {min($outer, $centre)}] -0.6 [expr {max($outer, $centre)}] 0.6
        rect m2 [expr {min($outer, $edge)}] -0.6 [expr {max($outer, $edge)}] 3.55
    }

    # Node A: shunt and series collectors, series emitter, plate, bias
    set q3 [lindex $unit(npn_x) 0]
    set q1 [lindex $unit(npn_x) 1]
    set q2 [lindex $unit(npn_x) 2]
    set q4 [lindex $unit(npn_x) 3]
    rect m3 -15.0 1.55 3.05 2.45
    via [expr {$q3 - 0.25}] 1.45 [expr {$q3 + 0.25}] 1.85 1 5
    via [expr {$q1 - 0.8}] 1.6 [expr {$q1 - 0.3}] 2.4 1 3
    via [expr {$q2 - 0.85}] -0.4 [expr {$q2 - 0.35}] 0.4 2 3
    rect m3 [expr {$q2 - 0.9}] -0.45 [expr {$q2 - 0.3}] 2.45
    via -14.92 2.28 -14.52 2.68 1 3
    rect m3 -15.0 1.55 -14.47 2.73

    # Node B mirrors A one metal up
    rect m4 -3.05 1.55 15.0 2.45
    via [expr {$q4 - 0.25}] 1.45 [expr {$q4 + 0.25}] 1.85 1 5
    via [expr {$q2 + 0.3}] 1.6 [expr {$q2 + 0.8}] 2.4 1 4
    via [expr {$q1 + 0.35}] -0.4 [expr {$q1 + 0.85}] 0.4 2 4
    rect m4 [expr {$q1 + 0.3}] -0.45 [expr {$q1 + 0.9}] 2.45
    via 14.52 2.28 14.92 2.68 1 4
    rect m4 14.47 1.55 15.0 2.73

    # Base of Q1 and Q4
    rect m2 -15.0 -2.55 10.5 -2.05
    foreach x [list $q1 $q4] {
        via [expr {$x - 0.25}] -2.5 [expr {$x + 0.25}] -2.1 1 2
    }
    via -14.92 -2.5 -14.52 -2.1 1 2

    # Base of Q2 and Q3
    rect m3 -10.35 -1.8 15.0 -1.25
    foreach x [list $q3 $q2] {
        via [expr {$x - 0.25}] -1.75 [expr {$x + 0.25}] -1.3 1 3
    }
    via 14.52 -2.45 14.92 -2.05 1 3
    rect m3 14.47 -2.5 14.97 -1.25

    # SEL across the bottom
    rect m2 [expr {-$unit(half)}] -3.25 $unit(half) -2.8
    foreach side {-1 1} {
        set head [expr {$side * 17.18}]
        rect m1 [expr {$head - 0.13}] -3.25 [expr {$head + 0.13}] -1.92
        via [expr {$head - 0.2}] -3.2 [expr {$head + 0.2}] -2.85 1 2
    }

    # Chain the bias resistors, outer row 1 to VDD and VSS
    foreach side {-1 1} {
        set near [expr {-$side * ($inner - 0.13)}]
        set far [expr {-$side * ($inner - 0.13 - 10.56)}]
        rect m1 [expr {$near - 0.13}] -1.17 [expr {$near + 0.13}] 0.14
        rect m1 [expr {$far - 0.13}] -0.32 [expr {$far + 0.13}] 0.99
        rect m1 [expr {$near - 0.13}] 0.53 [expr {$near + 0.13}] 1.84
        rect m1 [expr {$far - 0.13}] 1.38 [expr {$far + 0.13}] 2.69
        via [expr {$far - 0.2}] 2.3 [expr {$far + 0.2}] 3.45 1 4
        via [expr {$far - 0.2}] -1.14 [expr {$far + 0.2}] -0.74 1 2
    }
    rect m4 -25.55 3.05 25.55 3.5
    rect m2 -26.15 -1.19 -25.05 -0.69
    rect m2 23.5 -1.19 26.15 -0.69
    rect m2 23.5 -1.19 23.9 3.55

    # Tank plates up to the spines
    foreach x [list $q3 $q4] {
        via [expr {$x - 1.05}] -0.8 [expr {$x + 1.05}] 1.1 6 7
    }
    lassign $unit(spine) inside outside
    rect m7 [expr {-$outside}] -3.33 [expr {-$inside}] 3.78
    rect m7 $inside -3.33 $outside 3.78

    # Label ports
    pin TP m7 [expr {-$outside}] -3.33 [expr {-$inside}] 3.78
    pin TN m7 $inside -3.33 $outside 3.78
    pin SEL m2 [expr {$unit(half) - 0.5}] -3.25 $unit(half) -2.8
    pin VDD m2 -26.15 -1.19 -25.65 -0.69
    pin VSS m2 25.65 -1.19 26.15 -0.69
}

# Write one cell with its devices
proc write_cell {cell} {
    global build
    load $cell
    select top cell
    file mkdir [file join $build gds]
    gds write [file join $build gds $cell.gds]
    puts "layout: wrote $cell, [box values]"
}

# Draw every cell, leaves first
if {[catch {
    draw_ssap
    write_cell kokum_ssap
} message]} {
    puts "layout: error: $message"
    exit 1
}
quit -noprompt
