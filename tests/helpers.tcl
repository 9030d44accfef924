set pi [expr {acos(-1.0)}]

proc make_scratch {} {
    close [file tempfile path measure]
    file delete $path
    file mkdir $path
    return $path
}

proc scratch_file {name} {
    global scratch
    return [file join $scratch $name]
}

# time grids

# steps range from 0.5 to 1.5 times the spacing, as in an adaptive
# transient. a fixed seed keeps the grid the same on every run
proc time_grid {start stop spacing {seed 1}} {
    expr {srand($seed)}
    set times [list $start]
    set t $start
    while {1} {
        set t [expr {$t + $spacing * (0.5 + rand())}]
        if {$t >= $stop} {
            break
        }
        lappend times $t
    }
    lappend times $stop
    return $times
}

proc uniform_grid {start stop spacing} {
    set count [expr {int(round(($stop - $start) / $spacing))}]
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$start + ($stop - $start) * $index / $count}]
    }
    return $times
}

# files

proc write_table {path names times signal} {
    set channel [open $path w]
    puts $channel [join $names " "]
    foreach t $times {
        set line [format " %.15e" $t]
        foreach value [{*}$signal $t] {
            append line [format "  %.15e" $value]
        }
        puts $channel $line
    }
    close $channel
    return $path
}

proc write_sidecar {path values} {
    set channel [open $path w]
    dict for {key value} $values {
        puts $channel "$key $value"
    }
    close $channel
    return $path
}

# running scripts

proc run_script {name args} {
    global tclsh
    set error_file [scratch_file stderr.txt]
    set status [catch {exec $tclsh [file join measure $name.tcl] {*}$args 2> $error_file} output]
    set channel [open $error_file r]
    set errors [string trimright [read $channel] \n]
    close $channel
    if {$status} {
        set output ""
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error "could not run $name: $::errorCode"
        }
    }
    return [dict create status $status output $output errors $errors]
}

proc figures {result} {
    if {[dict get $result status]} {
        error "script failed: [dict get $result errors]"
    }
    set values {}
    foreach line [split [dict get $result output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "bad output line '$line'"
        }
        dict set values $name $value
    }
    return $values
}

proc expect_near {values name expected tolerance} {
    set actual [dict get $values $name]
    if {abs($actual - $expected) > $tolerance} {
        error "$name is $actual, expected $expected within $tolerance"
    }
}

proc expect_failure {result pattern} {
    if {![dict get $result status]} {
        error "script passed with output '[dict get $result output]'"
    }
    set errors [dict get $result errors]
    if {[llength [split $errors \n]] != 1 || $errors eq ""} {
        error "expected one line on stderr, got '$errors'"
    }
    if {![regexp -nocase -- $pattern $errors]} {
        error "message '$errors' does not match '$pattern'"
    }
}

proc expect_rejected {name data sidecar pattern} {
    expect_failure [run_script $name $data $sidecar] $pattern
}

proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, result '$message'"
    }
    if {![regexp -nocase -- $pattern $message]} {
        error "message '$message' does not match '$pattern'"
    }
}

proc dbm {watts} {
    return [expr {10.0 * log10($watts / 1e-3)}]
}
