set corners {tt ss_hot ss_cold ff_cold}
set benches {compression model burst function balance sparam transformer quiescent supply startup}
set views {extracted schematic}

# rows in the order of the datasheet: name, bench, figure, worst, unit
set rows {
    gain sparam gain_min_db min dB
    input_match sparam s11_max_db max dB
    mu1 sparam mu1_min min {}
    mu2 sparam mu2_min min {}
    op1db compression op1db_dbm min dBm
    pae compression pae_pct min %
    amplitude_balance balance amplitude_error_db max dB
    phase_balance balance phase_error_deg max deg
    burst_settling burst residual_pct max %
    quiescent_power quiescent power_mw max mW
    function function gain_db min dB
    model_agreement model op1db_error_db max dB
    gain_1g9 sparam gain_1g9_db min dB
    transformer_efficiency transformer xfmr_eff_1g9_pct min %
    cascode_vgd compression cascode_vgd_max_v max V
    stack_vgd compression stack_vgd_max_v max V
    stack_vgs compression stack_vgs_max_v max V
    stack_vds compression stack_vds_max_v max V
    tail_knee_3v0 supply tail_change_3v0_pct max %
    vboc_lift_3v0 supply vboc_lift_3v0_mv max mV
    ptat_startup startup ptat_ua_settle_ns max ns
    tail_startup startup tail_ma_settle_ns max ns
}

# model figures beside the transistor rows, from the model testbench
set model_figures {gain model_gain_min_db op1db op1db_model_dbm gain_1g9 model_gain_1g9_db}

proc read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# printed figures of a run: name = value lines of its logs
proc figures {folder bench corner} {
    set values {}
    set found 0
    foreach log [glob -nocomplain -directory [file join $folder spec $bench] -- $corner/run.log $corner/post.log \
        $corner/command.log ${corner}_sample_*/run.log] {
        incr found
        set sample [file tail [file dirname $log]]
        foreach line [read_lines $log] {
            if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value] && [string is double -strict $value]} {
                dict lappend values $name $value
            }
        }
    }
    if {$found == 0} {
        error "no run of $bench at $corner in $folder"
    }
    return $values
}

proc worst {values direction} {
    if {$direction eq "min"} {
        return [tcl::mathfunc::min {*}$values]
    }
    return [tcl::mathfunc::max {*}$values]
}

# limits and corners of each row, from the locked copy and the own rows
proc limits {} {
    set limits {}
    foreach path {signoff/balun_driver.limits.toml signoff/balun_driver.toml} {
        set name ""
        foreach line [read_lines $path] {
            if {[regexp {^\s*\[\[spec\]\]} $line]} {
                set name ""
            } elseif {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> value]} {
                set name $value
            } elseif {$name ne "" && [regexp {^\s*(min|max)\s*=\s*([-+0-9.eE]+)} $line -> key value]} {
                dict set limits $name limit "[expr {$key eq "min" ? "at least" : "at most"}] $value"
            } elseif {$name ne "" && [regexp {^\s*corners\s*=\s*\[(.*)\]} $line -> value]} {
                dict set limits $name corners [regsub -all {[",]} $value " "]
            } elseif {$name ne "" && [regexp {^\s*stretch\s*=\s*true} $line]} {
                dict set limits $name stretch 1
            }
        }
    }
    return $limits
}

proc cell {value} {
    if {$value eq ""} {
        return "n/a"
    }
    if {abs($value) >= 10.0} {
        return [format %.2f $value]
    }
    if {abs($value) >= 1.0} {
        return [format %.3f $value]
    }
    return [format %.3g $value]
}

proc table {runs output} {
    global corners rows model_figures
    set limits [limits]
    set lines {}
    set failures {}
    foreach {row bench figure direction unit} $rows {
        if {![dict exists $limits $row limit]} {
            error "no limit for row $row"
        }
        set row_corners $corners
        if {[dict exists $limits $row corners]} {
            set row_corners [dict get $limits $row corners]
        }
        set label $row
        if {[dict exists $limits $row stretch]} {
            append label " (stretch)"
        }
        foreach corner $row_corners {
            set cells {}
            foreach view {schematic extracted} {
                if {[catch {
                    set values [figures [file join $runs $view ${bench}_$corner] $bench $corner]
                    if {![dict exists $values $figure]} {
                        error "no $figure in the $view run of $bench at $corner"
                    }
                    lappend cells [cell [worst [dict get $values $figure] $direction]]
                } message]} {
                    lappend failures $message
                    lappend cells failed
                }
            }
            set model ""
            if {[dict exists $model_figures $row]} {
                if {[catch {
                    set values [figures [file join $runs extracted model_$corner] model $corner]
                    set model [cell [lindex [dict get $values [dict get $model_figures $row]] 0]]
                } message]} {
                    lappend failures $message
                    set model failed
                }
            }
            set limit "[dict get $limits $row limit] $unit"
            if {$label eq ""} {
                set limit ""
            }
            lappend lines [list $label $limit $corner {*}$cells [cell $model]]
            set label ""
        }
    }

    set widths {28 18 8 10 10 10}
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set text [list ".. generated by tclsh doc/results.tcl table (make results) from the runs under $runs" "" $rule \
        [join [lmap title {row limit corner schematic extracted model} width $widths {format %-*s $width $title}] "  "] $rule]
    foreach line $lines {
        lappend text [string trimright [join [lmap value $line width $widths {
            if {$value eq "" && $width == 28} {
                set value "\\"
            }
            format %-*s $width $value
        }] "  "]]
    }
    lappend text $rule ""
    set channel [open $output w]
    puts -nonewline $channel [join $text \n]
    close $channel
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
}

# value of a column at an input power, linear between steps
proc at_power {pins values pin} {
    for {set index 1} {$index < [llength $pins]} {incr index} {
        set low [lindex $pins $index-1]
        set high [lindex $pins $index]
        if {$pin >= $low && $pin <= $high} {
            set fraction [expr {($pin - $low) / ($high - $low)}]
            return [expr {[lindex $values $index-1] + $fraction * ([lindex $values $index] - [lindex $values $index-1])}]
        }
    }
    error "$pin dBm is outside the sweep"
}

# first input power at which a column reaches a level, or "" if it never does
proc crossing {pins values level} {
    if {[lindex $values 0] > $level} {
        error "already above $level at the first step"
    }
    for {set index 1} {$index < [llength $pins]} {incr index} {
        set low [lindex $values $index-1]
        set high [lindex $values $index]
        if {$high > $level} {
            set fraction [expr {($level - $low) / ($high - $low)}]
            return [expr {[lindex $pins $index-1] + $fraction * ([lindex $pins $index] - [lindex $pins $index-1])}]
        }
    }
    return ""
}

# drain and cascode stress at compression and 3 db past it, extracted core
proc stress {runs output} {
    global corners
    set rating 3.3
    set text [list ".. generated by tclsh doc/results.tcl stress (make results) from the compression runs under $runs" "" \
        ".. list-table::" "   :header-rows: 1" "" \
        "   * - corner" "     - input at compression (dBm)" \
        "     - drain peak (V), at compression / 3 dB past" \
        "     - cascode Vgd (V), at compression / 3 dB past" \
        "     - cascode Vds (V), at compression / 3 dB past" \
        "     - cascode Vgs (V), at compression / 3 dB past" \
        "     - pair Vgs (V), at compression / 3 dB past" \
        "     - pair Vds (V), at compression / 3 dB past" \
        "     - input power at which Vgd reaches $rating V (dBm)"]
    foreach corner $corners {
        set folder [file join $runs extracted compression_$corner spec compression $corner]
        set values [figures [file join $runs extracted compression_$corner] compression $corner]
        if {![dict exists $values ip1db_dbm]} {
            error "no ip1db_dbm in the compression run at $corner"
        }
        set ip1db [lindex [dict get $values ip1db_dbm] 0]
        set lines [read_lines [file join $folder compression_steps.txt]]
        set names [lindex $lines 0]
        foreach name $names {
            set column($name) {}
        }
        foreach line [lrange $lines 1 end] {
            if {[string trim $line] eq ""} {
                continue
            }
            if {[llength $line] != [llength $names]} {
                error "bad line '$line' in $folder/compression_steps.txt"
            }
            foreach name $names value $line {
                lappend column($name) $value
            }
        }
        set cells {}
        foreach name {drain_max_v cascode_vgd_max_v cascode_vds_max_v cascode_vgs_max_v pair_vgs_max_v pair_vds_max_v} {
            if {![info exists column($name)]} {
                error "no column $name in $folder/compression_steps.txt"
            }
            lappend cells [format "%.2f / %.2f" [at_power $column(pin_dbm) $column($name) $ip1db] \
                [at_power $column(pin_dbm) $column($name) [expr {$ip1db + 3.0}]]]
        }
        set limit [crossing $column(pin_dbm) $column(cascode_vgd_max_v) $rating]
        if {$limit eq ""} {
            set limit "above [lindex $column(pin_dbm) end] (not reached)"
        } else {
            set limit [format %.1f $limit]
        }
        lappend text "   * - $corner" [format "     - %.2f" $ip1db] {*}[lmap cell $cells {format "     - %s" $cell}] "     - $limit"
    }
    set channel [open $output w]
    puts $channel [join $text \n]
    close $channel
}

# fitted parameters and agreement of the model testbench, extracted core
proc model {runs output} {
    global corners
    set columns {
        input_resistance_ohm "R_in (ohm)" %.1f
        voltage_gain "A" %.2f
        low_edge_ghz "f_L (GHz)" %.3f
        high_edge_ghz "f_H (GHz)" %.3f
        saturation_v "V_sat (V)" %.3f
        rapp_exponent "p" %.3f
        op1db_transistors_dbm "op1db, transistors (dBm)" %.2f
        op1db_model_dbm "op1db, model (dBm)" %.2f
        op1db_error_db "error (dB)" %.3f
        rapp_fit_rms_db "AM-AM fit, rms (dB)" %.3f
        gain_error_max_db "gain error in band, largest (dB)" %.2f
    }
    set text [list ".. generated by tclsh doc/results.tcl model (make results) from the model runs under $runs" "" \
        ".. list-table::" "   :header-rows: 1" "" "   * - corner"]
    foreach {name title format} $columns {
        lappend text "     - $title"
    }
    foreach corner $corners {
        set values [figures [file join $runs extracted model_$corner] model $corner]
        lappend text "   * - $corner"
        foreach {name title format} $columns {
            if {![dict exists $values $name]} {
                error "no $name in the model run at $corner"
            }
            lappend text "     - [format $format [lindex [dict get $values $name] 0]]"
        }
    }
    set channel [open $output w]
    puts $channel [join $text \n]
    close $channel
}

# one line a run for xargs: view bench corner. the nominal view is the
# balance at tt with no mismatch, for the plots
proc jobs {} {
    global corners benches views
    foreach view $views {
        foreach bench $benches {
            foreach corner $corners {
                if {$bench eq "quiescent" && $corner ne "tt"} {
                    continue
                }
                puts "$view $bench $corner"
            }
        }
    }
    puts "nominal balance tt"
}

set command [lindex $argv 0]
if {[catch {
    switch -- $command {
        jobs {jobs}
        table {table {*}[lrange $argv 1 end]}
        stress {stress {*}[lrange $argv 1 end]}
        model {model {*}[lrange $argv 1 end]}
        default {error "usage: tclsh doc/results.tcl jobs | table|stress|model RUNS OUTPUT"}
    }
} message]} {
    puts stderr "results: $message"
    exit 1
}
