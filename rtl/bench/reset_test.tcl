#!/usr/bin/env tclsh
# OTTRA reset test run

set sources {
    rtl/ottra_pkg.sv rtl/ottra_sync.sv rtl/ottra_reset_sync.sv rtl/ottra_thermometer.sv rtl/ottra_prbs.sv
    rtl/ottra_rx_fifo.sv rtl/ottra_rx_lane.sv rtl/ottra_dll.sv rtl/ottra_rx_sequencer.sv
    rtl/ottra_rx.sv rtl/ottra_tx.sv rtl/bench/reset_test.sv
}

proc fail {message} {
    puts "reset: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder build/work/rtl/reset
}
file mkdir $folder

# Compile both tops with the test
puts "reset: compiling with Icarus"
flush stdout
if {[catch {exec iverilog -g2012 -o $folder/reset_test.vvp -s reset_test {*}$sources 2>@1} message options]} {
    if {[lindex [dict get $options -errorcode] 0] ne "NONE"} {
        fail "iverilog failed: $message"
    }
}
if {![file exists $folder/reset_test.vvp]} {
    fail "iverilog wrote no $folder/reset_test.vvp"
}

# Run it, passing the figures through
puts "reset: running"
flush stdout
set pipe [open "|vvp -n $folder/reset_test.vvp 2>@1" r]
set figures [dict create]
while {[gets $pipe line] >= 0} {
    if {[regexp {^(unknown_outputs|outputs_checked) = ([0-9]+)$} $line -> name value]} {
        dict set figures $name $value
        puts $line
    } elseif {[string match "reset:*" $line] || [string match "FATAL*" $line]} {
        puts $line
    }
    flush stdout
}
set stopped [catch {close $pipe} message]

# A run that printed no figures did not finish
foreach name {unknown_outputs outputs_checked} {
    if {![dict exists $figures $name]} {
        fail "the test printed no $name"
    }
}
if {$stopped && [dict get $figures unknown_outputs] == 0} {
    fail "vvp stopped: $message"
}
