set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set tclsh [info nameofexecutable]
set passed 0
set failed 0

proc check {name body} {
    global passed failed
    if {[catch {uplevel #0 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
}

source [file join tests helpers.tcl]
source [file join tests signals.tcl]
set scratch [make_scratch]
foreach file [lsort [glob -directory tests *_test.tcl]] {
    if {[catch {source $file} message]} {
        incr failed
        puts "FAIL [file tail $file]: $message"
    }
}
file delete -force $scratch

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
