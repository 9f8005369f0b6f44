#!/usr/bin/env tclsh
# OTTRA logic bench run

# Lane skews spread over 1.2 UI, in fs
set skews {0 310000 75000 520000 150000 600000 225000 455000 40000 380000 265000 560000 110000 190000 490000 340000 20000}
set seed 1

# Read the demultiplexer output windows of each corner
set windows {}
set table [open [file join [file dirname [info script]] output_windows.tab]]
foreach line [split [read $table] "\n"] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    if {[llength $line] != 3 || ![string is integer [lindex $line 1]] || ![string is integer [lindex $line 2]]} {
        puts "logic: output_windows.tab: cannot read \"$line\""
        exit 1
    }
    dict set windows [lindex $line 0] "[lindex $line 1],[lindex $line 2]"
}
close $table

proc fail {message} {
    puts "logic: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder build/logic/run
}
file mkdir $folder

# Build the bench, or find it up to date
puts "logic: building build/logic/Vottra_bench"
flush stdout
if {[catch {exec make -s logic-bench >@ stdout 2>@ stderr} message]} {
    fail "the bench did not build: $message"
}

# Write the model's nominal tables
foreach corner {typical slow fast} {
    puts "logic: writing the nominal $corner tables"
    flush stdout
    if {[catch {exec .venv/bin/python -m ottra.model.tables --nominal $corner $folder/tables/$corner >@ stdout 2>@ stderr} message]} {
        fail "the model wrote no $corner tables: $message"
    }
}

# Run the bench once, keeping the trained codes in the log only, and return its totals
proc run_bench {label arguments} {
    global folder skews seed
    puts "logic: $label"
    flush stdout
    set command [concat [list build/logic/Vottra_bench +seed=$seed +lane_skews=[join $skews ,]] $arguments]
    set log [open $folder/logic-[lindex $label 0].log w]
    set pipe [open |[concat $command [list 2>@1]] r]
    set totals [dict create]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[string match "trained *" $line]} continue

        # The totals of all runs are printed once at the end
        if {[regexp {^(failures|cases) = ([0-9]+)$} $line -> name value]} {
            dict set totals $name $value
            puts "logic: $label, $name $value"
        } else {
            puts $line
        }
        flush stdout
    }
    close $log
    if {[catch {close $pipe} message]} {
        fail "the bench stopped in $label: $message"
    }
    foreach name {failures cases} {
        if {![dict exists $totals $name]} {
            fail "the bench printed no $name in $label"
        }
    }
    return $totals
}

# Run every case on the typical tables, and repair on the slow and fast ones
set runs [list \
    "typical tables, every case" [list +tables=$folder/tables/typical +fast_tables=$folder/tables/fast \
                                       +slow_tables=$folder/tables/slow \
                                       +output_window_ps=[dict get $windows typical]] \
    "slow tables, repair" [list +tables=$folder/tables/slow +cases=repair +output_window_ps=[dict get $windows slow]] \
    "fast tables, repair" [list +tables=$folder/tables/fast +cases=repair +output_window_ps=[dict get $windows fast]] \
]
set failures 0
set cases 0
foreach {label arguments} $runs {
    set totals [run_bench $label $arguments]
    incr failures [dict get $totals failures]
    incr cases [dict get $totals cases]
}
puts "failures = $failures"
puts "cases = $cases"
