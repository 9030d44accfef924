set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build xfmr_tolerance]
set corner ss_hot
set parallel 3
set signoff signoff
if {[info exists env(SIGNOFF)] && $env(SIGNOFF) ne ""} {
    set signoff $env(SIGNOFF)
}

# cases: name, then words for the table and the change to the model
set cases {
    nominal {"nominal" {}}
    primary_high {"primary +10%" {primary 1.1}}
    primary_low {"primary -10%" {primary 0.9}}
    secondary_high {"secondary +10%" {secondary 1.1}}
    secondary_low {"secondary -10%" {secondary 0.9}}
    coupling_0p70 {"coupling 0.70" {coupling 0.70}}
    coupling_0p80 {"coupling 0.80" {coupling 0.80}}
    halves_0p4 {"halves coupled 0.4" {halves 0.4}}
    halves_0p6 {"halves coupled 0.6" {halves 0.6}}
    winding_cap {"50 fF between windings" {winding_cap 50f}}
}

# columns: bench, figure, heading, format
set columns {
    sparam gain_min_db "lowest gain (dB)" %.2f
    sparam gain_0g7_db "gain at 0.7 GHz (dB)" %.2f
    sparam s11_max_db "highest S11 (dB)" %.2f
    sparam mu1_min "Mu1" %.3f
    sparam mu2_min "Mu2" %.3f
    compression op1db_dbm "op1db (dBm)" %.2f
    compression stack_vgs_max_v "stack Vgs (V)" %.2f
    compression stack_vgd_max_v "stack Vgd (V)" %.2f
    compression stack_vds_max_v "stack Vds (V)" %.2f
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# element lines of the model, found by name
proc element_index {lines name} {
    set found {}
    set index 0
    foreach line $lines {
        if {[string equal -nocase [lindex [regexp -inline {^\S+} $line] 0] $name]} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "[llength $found] lines for $name in circuit/balun_xfmr.sp, one expected"
    }
    return [lindex $found 0]
}

proc element_value {lines name} {
    set line [lindex $lines [element_index $lines $name]]
    if {[llength $line] != 4} {
        error "'$line' in circuit/balun_xfmr.sp is not an element with two nodes and a value"
    }
    return [spice_number [lindex $line 3]]
}

proc set_element_value {lines name value} {
    set index [element_index $lines $name]
    set text [format %.6g $value]
    if {[string match -nocase l* $name]} {
        set text [format %.6gn [expr {$value * 1e9}]]
    }
    set line [lreplace [lindex $lines $index] 3 3 $text]
    return [lreplace $lines $index $index [join $line " "]]
}

# the model with one change. when the halves' coupling moves, the whole primary
# keeps its inductance and its coupling to the secondary, so that case changes
# only the primary's common mode
proc patched_model {text change} {
    set lines [split $text \n]
    set half [element_value $lines lpa]
    if {[element_value $lines lpb] != $half} {
        error "the primary halves lpa and lpb differ"
    }
    set halves [element_value $lines kab]
    set cross [element_value $lines kas]
    if {[element_value $lines kbs] != $cross} {
        error "the couplings kas and kbs differ"
    }
    set coupling [expr {$cross * sqrt(2.0 / (1.0 + $halves))}]
    lassign $change what amount
    switch -- $what {
        "" {}
        primary {
            foreach name {lpa lpb} {
                set lines [set_element_value $lines $name [expr {$half * $amount}]]
            }
        }
        secondary {
            set lines [set_element_value $lines ls [expr {[element_value $lines ls] * $amount}]]
        }
        coupling {
            foreach name {kas kbs} {
                set lines [set_element_value $lines $name [expr {$amount * sqrt((1.0 + $halves) / 2.0)}]]
            }
        }
        halves {
            set primary [expr {2.0 * $half * (1.0 + $halves)}]
            foreach name {lpa lpb} {
                set lines [set_element_value $lines $name [expr {$primary / (2.0 * (1.0 + $amount))}]]
            }
            set lines [set_element_value $lines kab $amount]
            foreach name {kas kbs} {
                set lines [set_element_value $lines $name [expr {$coupling * sqrt((1.0 + $amount) / 2.0)}]]
            }
        }
        winding_cap {
            set end [lsearch -regexp $lines {^\s*\.ends\M}]
            if {$end < 0} {
                error "no .ends in circuit/balun_xfmr.sp"
            }
            set lines [linsert $lines $end "cwp DP OUTP $amount" "cwn DN OUTN $amount"]
        }
        default {
            error "unknown change $what"
        }
    }
    return [join $lines \n]
}

# a copy of the project with the changed model. build/layout and
# build/extracted are linked, so the case runs on the current extraction
proc prepare {name change} {
    global root work
    set copy [file join $work $name]
    file delete -force $copy
    file mkdir [file join $copy build]
    foreach entry [glob -directory $root -tails *] {
        if {$entry ni {build circuit}} {
            file link -symbolic [file join $copy $entry] [file join $root $entry]
        }
    }
    foreach entry {layout extracted} {
        file link -symbolic [file join $copy build $entry] [file join $root build $entry]
    }
    file copy [file join $root circuit] [file join $copy circuit]
    set model [file join $copy circuit balun_xfmr.sp]
    write_text $model [patched_model [read_text $model] $change]
    return $copy
}

proc start {name copy benches} {
    global signoff corner running
    set log [open [file join $copy signoff.log] w]
    set here [pwd]
    cd $copy
    set failed [catch {
        open [list | $signoff sim signoff/balun_driver.toml {*}$benches --corner $corner --samples 0 --out run -j 1 2>@1] r
    } channel]
    cd $here
    if {$failed} {
        puts $log "error: $channel"
        close $log
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $name $channel $log]
    dict set running $name $channel
}

# signoff sim exits 1 on a missed row, so the exit status is not judged
proc finish {name channel log} {
    global running
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    close $log
    dict unset running $name
    set ::done $name
}

proc run_cases {names benches} {
    global cases parallel running
    set running {}
    set waiting $names
    while {[llength $waiting] > 0 || [dict size $running] > 0} {
        while {[llength $waiting] > 0 && [dict size $running] < $parallel} {
            set name [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set copy [prepare $name [lindex [dict get $cases $name] 1]]
            start $name $copy $benches
        }
        if {[dict size $running] > 0} {
            vwait ::done
        }
    }
}

# figures of one bench in a case, or the reason it has none
proc bench_figures {name bench} {
    global work corner
    set folder [file join $work $name run spec $bench $corner]
    set logs [glob -nocomplain -directory $folder *.log]
    if {[llength $logs] == 0} {
        set reason "$bench left no log"
        set log [file join $work $name signoff.log]
        if {[file exists $log]} {
            set text [string trim [read_text $log]]
            if {$text ne ""} {
                append reason ", signoff: [lindex [split $text \n] end]"
            }
        }
        return [list {} $reason]
    }
    set figures {}
    set errors {}
    foreach log [lsort $logs] {
        foreach line [split [read_text $log] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> figure value] && [string is double -strict $value]} {
                dict set figures $figure $value
            } elseif {[regexp -nocase {\merror\M} $line] || [string match "$bench: *" $line]} {
                lappend errors [string trim $line]
            }
        }
    }
    return [list $figures [lindex $errors 0]]
}

proc cell_text {text} {
    return [string map {* \\* ` \\` | \\|} $text]
}

proc commit {} {
    global root
    if {[catch {
        set hash [exec git -C $root rev-parse --short HEAD]
        set changes [exec git -C $root status --porcelain -- circuit benches measure signoff]
    } message]} {
        error "no commit for the table: $message"
    }
    if {$changes ne ""} {
        return "commit $hash with local changes"
    }
    return "commit $hash"
}

proc table {names benches output} {
    global cases columns corner work
    set failures {}
    set text [list ".. generated by tclsh benches/xfmr_tolerance.tcl (make xfmr-tolerance) from the runs under build/xfmr_tolerance" "" \
        "Transformer tolerance" "=====================" "" \
        "The output transformer is a lumped model, so its inductances and couplings are estimates. Each case below\
changes one of them in a copy of circuit/balun_xfmr.sp and runs the [join $benches " and "] [expr {[llength $benches] > 1 ? "testbenches" : "testbench"}] at $corner\
on the extracted core with no mismatch ([commit]). When the halves' coupling moves, the half inductances follow so\
that the whole primary stays at its nominal inductance and coupling to the secondary. The winding capacitance case puts\
50 fF from each drain end of the primary to the nearer end of the secondary, DP to OUTP and DN to OUTN.\
The stack columns are the largest voltages of the output pair and its cascodes at the compression point and 3 dB\
past it." "" \
        ".. list-table::" "   :header-rows: 1" "" "   * - case"]
    foreach {bench figure heading format} $columns {
        lappend text "     - $heading"
    }
    foreach name $names {
        set reasons {}
        set results {}
        foreach bench $benches {
            dict set results $bench [bench_figures $name $bench]
        }
        lappend text "   * - [lindex [dict get $cases $name] 0]"
        foreach {bench figure heading format} $columns {
            if {$bench ni $benches} {
                lappend text "     - not run"
                continue
            }
            lassign [dict get $results $bench] figures reason
            if {[dict exists $figures $figure]} {
                lappend text "     - [format $format [dict get $figures $figure]]"
                continue
            }
            lappend text "     - failed"
            if {$reason eq ""} {
                set reason "$bench printed no $figure"
            }
            if {$reason ni $reasons} {
                lappend reasons $reason
            }
        }
        if {[llength $reasons] > 0} {
            lappend failures "[lindex [dict get $cases $name] 0]: [join $reasons ", "]"
        }
    }
    if {[llength $failures] > 0} {
        lappend text "" "Failed runs, with the first error each printed:" ""
        foreach failure $failures {
            lappend text "- [cell_text $failure]"
        }
    }
    file mkdir [file dirname $output]
    write_text $output "[join $text \n]\n"
    return [llength $failures]
}

proc main {arguments} {
    global root cases columns
    set names [dict keys $cases]
    set benches {sparam compression}
    set output [file join $root doc xfmr_tolerance.rst]
    foreach {option value} $arguments {
        switch -- $option {
            -cases {set names $value}
            -benches {set benches $value}
            -table {set output [file normalize $value]}
            default {error "usage: tclsh benches/xfmr_tolerance.tcl ?-cases NAMES? ?-benches NAMES? ?-table PATH?"}
        }
    }
    if {[llength $arguments] % 2 != 0} {
        error "option [lindex $arguments end] has no value"
    }
    foreach name $names {
        if {![dict exists $cases $name]} {
            error "unknown case $name, known: [dict keys $cases]"
        }
    }
    foreach bench $benches {
        if {$bench ni [lmap {bench figure heading format} $columns {set bench}]} {
            error "no columns for bench $bench"
        }
    }
    foreach path {build/layout/balun_core.gds build/extracted/balun_core_merged.spice} {
        if {![file exists [file join $root $path]]} {
            error "$path is missing. make layout draws the core, and signoff extract signoff/balun_core.toml with layout/merge_fingers.tcl writes its netlist"
        }
    }

    # every patch is made before any run, so that a bad model fails at once
    set model [read_text [file join $root circuit balun_xfmr.sp]]
    foreach name $names {
        patched_model $model [lindex [dict get $cases $name] 1]
    }

    file mkdir [file join $root build xfmr_tolerance]
    run_cases $names $benches
    set failed [table $names $benches $output]
    puts "xfmr_tolerance: [llength $names] cases, $failed failed, table in [file tail $output]"
    return $failed
}

if {[catch {main $argv} result]} {
    puts stderr "xfmr_tolerance: $result"
    exit 1
}
exit [expr {$result > 0}]
