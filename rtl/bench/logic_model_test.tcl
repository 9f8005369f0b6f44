#!/usr/bin/env tclsh
# Lane model tests

set binary build/logic/Vlane_model_test
set folder build/logic/model-test

proc fail {message} {
    puts "lane model test: $message"
    exit 1
}

proc run {arguments} {
    global binary
    set status [catch {exec $binary {*}$arguments 2>@1} output]
    return [list $status $output]
}

file delete -force $folder
file mkdir $folder/good

# Run the known answers, which leave a good set of tables behind
lassign [run [list +folder=$folder/good]] status output
puts $output
if {$status != 0} {
    fail "the known answers failed"
}

# Break one file of a copy of the good tables
proc broken {name file script} {
    global folder
    set copy $folder/$name
    file delete -force $copy
    file copy $folder/good $copy
    set path $copy/$file
    if {$script eq "delete"} {
        file delete $path
        return $copy
    }
    set handle [open $path]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle
    set lines [apply [list lines $script] $lines]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $copy
}

set cases [list \
    missing lanes.tab delete \
    short pulse.tab {lines {lset lines 5 [lrange [lindex $lines 5] 0 end-1]; return $lines}} \
    garbled delay.tab {lines {lset lines 7 [lreplace [lindex $lines 7] 2 2 61x000]; return $lines}} \
    late_comment clock.tab {lines {lappend lines "# comment after the data"; return $lines}} \
    missing_key clock.tab {lines {return [lrange $lines 0 end-1]}} \
    repeated_key clock.tab {lines {lappend lines [lindex $lines end]; return $lines}} \
]

# Every broken set must stop the reader with its own message
set failures 0
foreach {name file script} $cases {
    set copy [broken $name $file [expr {$script eq "delete" ? "delete" : [lindex $script 1]}]]
    lassign [run [list +load=$copy]] status output
    set message [lindex [regexp -inline {lane model: [^\n]*} $output] 0]
    if {$status == 0 || $message eq ""} {
        puts "lane model test: $name $file was read without an error"
        incr failures
    } else {
        puts "lane model test: $name $file refused ($message)"
    }
}

puts "lane model test: reader failures = $failures"
if {$failures != 0} {
    exit 1
}
