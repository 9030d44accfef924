proc merge_run {case} {
    global tclsh
    set target [scratch_file merged.spice]
    file delete $target
    set status [catch {exec $tclsh [file join layout merge_fingers.tcl] [file join tests cases $case] $target 2>@1} output]
    if {$status} {
        return [dict create status 1 output $output]
    }
    set channel [open $target]
    set text [read $channel]
    close $channel
    return [dict create status 0 output $text]
}

proc device_line {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    error "no device $name in the merged netlist"
}

proc device_value {line key} {
    if {![regexp "(?:^| )$key=(\[^ a-z\]+)" $line -> value]} {
        error "no $key in '$line'"
    }
    return $value
}

check "merge counts fingers and keeps the drawn junctions" {
    set result [merge_run fingers.spice]
    if {[dict get $result status]} {
        error [dict get $result output]
    }
    set text [dict get $result output]
    set wide [device_line $text X0]
    if {[lrange $wide 1 5] ne {D G S B sg13_hv_nmos} || [device_value $wide m] ne "3"
            || [device_value $wide w] != 10} {
        error "wide device is '$wide'"
    }
    # the flipped finger's source junction is the merged drain's
    expect_near [dict create ad [device_value $wide ad]] ad [expr {(1.9 + 1.9 + 1.9) / 3.0}] 1e-4
    expect_near [dict create as [device_value $wide as]] as [expr {(2.0 + 3.0 + 2.0) / 3.0}] 1e-4
    expect_near [dict create ps [device_value $wide ps]] ps [expr {(11.1 + 16.0 + 11.1) / 3.0}] 1e-3
    set narrow [device_line $text X3]
    if {[device_value $narrow m] ne "2" || [device_value $narrow w] != 5} {
        error "narrow device is '$narrow'"
    }
    foreach name {X1 X2 X4} {
        if {![catch {device_line $text $name}]} {
            error "$name is still written"
        }
    }
    foreach line {{X5 D B B rppd l=4u w=2u} {Cw0 D G 1.5e-16}} {
        if {[string first $line $text] < 0} {
            error "'$line' did not pass through"
        }
    }
}

check "merge fails on a continuation line" {
    set result [merge_run fingers_continued.spice]
    if {![dict get $result status] || ![string match {*continuation*} [dict get $result output]]} {
        error "merge gave '[dict get $result output]'"
    }
}

check "merge fails on a garbled width" {
    set result [merge_run fingers_garbled.spice]
    if {![dict get $result status] || ![string match {*not a number*} [dict get $result output]]} {
        error "merge gave '[dict get $result output]'"
    }
}

check "merge fails on a missing netlist" {
    set result [merge_run no_such_netlist.spice]
    if {![dict get $result status]} {
        error "merge passed without a netlist"
    }
}
