# Floating resistor bodies out of the extracted equaliser
#
# Magic gives every rppd body a node of its own that only capacitors reach, and signoff ties
# each such node to ground through 1e15 ohm. Those nodes slowed the transient benches tenfold.
# Each one is removed by series reduction of its capacitors (C_i C_j / sum C between every
# pair of its neighbours), which is exact for a conductor that no current reaches.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh floating_bodies.tcl MAGIC_NETLIST OUTPUT"
    exit 2
}
lassign $argv source target
if {![file readable $source]} {
    puts stderr "floating_bodies: can't read $source"
    exit 1
}

# Read the netlist, keeping capacitors apart
set handle [open $source]
set lines [split [read $handle] "\n"]
close $handle
set kept {}
set floating {}
set capacitance [dict create]
proc add {a b value} {
    global capacitance
    if {$a eq $b} {
        return
    }
    set key [lsort [list $a $b]]
    dict set capacitance $key [expr {[dict exists $capacitance $key] ? [dict get $capacitance $key] + $value : $value}]
}
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[regexp {^[Cc]} [lindex $fields 0]] && [llength $fields] == 4} {
        if {[catch {expr {double([lindex $fields 3])}} value]} {
            puts stderr "floating_bodies: can't read the value of '$line'"
            exit 1
        }
        add [lindex $fields 1] [lindex $fields 2] $value
    } elseif {[regexp {^Rfloat\d* (\S+) 0 1e15$} [string trim $line] -> node]} {
        lappend floating $node
    } else {
        lappend kept $line
    }
}
if {[lsearch -regexp $kept {^\.ends}] < 0} {
    puts stderr "floating_bodies: no .ends in $source"
    exit 1
}

# Reduce each floating node in turn
foreach node $floating {
    set neighbours [dict create]
    foreach key [dict keys $capacitance] {
        if {$node in $key} {
            set other [lindex $key [expr {[lindex $key 0] eq $node ? 1 : 0}]]
            dict set neighbours $other [dict get $capacitance $key]
            dict unset capacitance $key
        }
    }
    set total 0.0
    dict for {other value} $neighbours {
        set total [expr {$total + $value}]
    }
    set others [dict keys $neighbours]
    for {set i 0} {$i < [llength $others]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $others]} {incr j} {
            set a [lindex $others $i]
            set b [lindex $others $j]
            add $a $b [expr {[dict get $neighbours $a] * [dict get $neighbours $b] / $total}]
        }
    }
}

# Write the devices and the reduced capacitors ahead of .ends
set output [open $target w]
set count 0
foreach line $kept {
    if {[regexp {^\.ends} $line]} {
        dict for {key value} $capacitance {
            puts $output [format "Cr%d %s %s %.6g" [incr count] {*}$key $value]
        }
    }
    puts $output $line
}
close $output
puts "floating_bodies: [llength $floating] floating nodes reduced, $count capacitors written to $target"
