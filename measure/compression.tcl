source [file join [file dirname [info script]] sweep.tcl]

proc window_values {table name t1 t2} {
    return [lmap {t x} [measure::window $table $name $t1 $t2 2] {set x}]
}

proc differential {table positive negative freq t1 t2} {
    lassign [measure::fourier $table $positive $freq $t1 $t2] positive_real positive_imaginary
    lassign [measure::fourier $table $negative $freq $t1 $t2] negative_real negative_imaginary
    return [list [expr {$positive_real - $negative_real}] [expr {$positive_imaginary - $negative_imaginary}]]
}

proc ratio_db {numerator denominator what} {
    set top [measure::amplitude $numerator]
    set bottom [measure::amplitude $denominator]
    if {!($top > 0 && $bottom > 0)} {
        error "no fundamental for the $what gain: $top over $bottom"
    }
    return [expr {20.0 * log10($top / $bottom)}]
}

# balun gain from rfin to gp - gn and output stage gain from gp - gn to dp - dn, in db
proc stage_gains {table freq t1 t2} {
    set input [measure::fourier $table vin $freq $t1 $t2]
    set gates [differential $table vgp vgn $freq $t1 $t2]
    set drains [differential $table vdp vdn $freq $t1 $t2]
    return [list [ratio_db $gates $input balun] [ratio_db $drains $gates "output stage"]]
}

# largest |vgs|, |vgd| and |vds| of each stack device, and the drain trough and peak
set stack_devices {
    mop {vgp vsp vtail} mon {vgn vsn vtail} mopc {vcgp vdp vsp} monc {vcgn vdn vsn}
}

proc stress {table t1 t2} {
    global stack_devices
    foreach name {vgp vgn vdp vdn vcgp vcgn vsp vsn vtail} {
        set samples($name) [window_values $table $name $t1 $t2]
    }
    set drains [concat $samples(vdp) $samples(vdn)]
    set result [dict create drain_min [tcl::mathfunc::min {*}$drains] drain_max [tcl::mathfunc::max {*}$drains]]
    dict for {device terminals} $stack_devices {
        lassign $terminals gate drain source
        foreach quantity {vgs vgd vds} {
            set largest($quantity) 0.0
        }
        foreach g $samples($gate) d $samples($drain) s $samples($source) {
            set largest(vgs) [expr {max($largest(vgs), abs($g - $s))}]
            set largest(vgd) [expr {max($largest(vgd), abs($g - $d))}]
            set largest(vds) [expr {max($largest(vds), abs($d - $s))}]
        }
        foreach quantity {vgs vgd vds} {
            dict set result ${device}_$quantity $largest($quantity)
        }
    }
    return $result
}

# stress at an input power, interpolated between the steps around it
proc stress_at {table schedule pin} {
    lassign [sweep::locate $schedule $pin] step fraction
    set low [stress $table {*}[sweep::window $schedule $step]]
    set high [stress $table {*}[sweep::window $schedule [expr {$step + 1}]]]
    set result [dict create]
    dict for {name value} $low {
        dict set result $name [expr {$value + $fraction * ([dict get $high $name] - $value)}]
    }
    return $result
}

proc worst {values devices quantity} {
    return [tcl::mathfunc::max {*}[lmap device $devices {dict get $values ${device}_$quantity}]]
}

proc added_efficiency {table schedule step} {
    lassign [sweep::window $schedule $step] t_start t_end
    set freq [dict get $schedule freq]
    set output [measure::fourier $table vout $freq $t_start $t_end]
    lassign [measure::fourier $table vin $freq $t_start $t_end] v_real v_imaginary
    lassign [measure::fourier $table iin $freq $t_start $t_end] i_real i_imaginary
    set pout [expr {[measure::amplitude $output] ** 2 / (2.0 * [dict get $schedule rload])}]
    set pin [expr {0.5 * ($v_real * $i_real + $v_imaginary * $i_imaginary)}]
    set pdc [measure::mean $table pdc $t_start $t_end]
    if {!($pdc > 0)} {
        error "mean supply power $pdc W at step $step is not positive"
    }
    return [expr {100.0 * ($pout - $pin) / $pdc}]
}

measure::main {
    lassign $argv data_path sidecar_path
    set schedule [sweep::schedule [measure::read_sidecar $sidecar_path]]
    set freq [dict get $schedule freq]
    set pstep [dict get $schedule pstep]
    set steps [dict get $schedule steps]
    set table [measure::read_table $data_path]
    foreach name {vout vin iin pdc vgp vgn vdp vdn vcgp vcgn vsp vsn vtail} {
        measure::column $table $name
    }

    set gains [sweep::gains $table $schedule]
    set point [sweep::compression $schedule $gains]
    dict with point {}

    # power-added efficiency at the two steps around the crossing
    set pae_before [added_efficiency $table $schedule $before]
    set pae [expr {$pae_before + $fraction * ([added_efficiency $table $schedule $crossing] - $pae_before)}]

    # stage shares at the crossing
    set shares {}
    foreach step [list 0 $before $crossing] {
        lappend shares [stage_gains $table $freq {*}[sweep::window $schedule $step]]
    }
    lassign $shares reference gains_before gains_crossing
    set compressions {}
    foreach start $reference low $gains_before high $gains_crossing {
        lappend compressions [expr {$low + $fraction * ($high - $low) - $start}]
    }
    lassign $compressions balun_compression output_compression

    # stack stress at compression and 3 db past it
    set stress_pin [expr {$ip1db + 3.0}]
    if {$stress_pin > [sweep::level $schedule [expr {$steps - 1}]]} {
        error "sweep ends at [format %.3f [sweep::level $schedule [expr {$steps - 1}]]] dBm,\
            short of [format %.3f $stress_pin] dBm, 3 dB past the input compression point"
    }
    set at_compression [stress_at $table $schedule $ip1db]
    set past [stress_at $table $schedule $stress_pin]

    # every step, for the datasheet
    set lines [list "pin_dbm pout_dbm gain_db pae_pct drain_min_v drain_max_v cascode_vgd_max_v cascode_vds_max_v\
        cascode_vgs_max_v pair_vgs_max_v pair_vgd_max_v pair_vds_max_v"]
    for {set step 0} {$step < $steps} {incr step} {
        set pin [sweep::level $schedule $step]
        set gain [lindex $gains $step]
        set values [stress $table {*}[sweep::window $schedule $step]]
        set row [format "%.3f %.4f %.4f %.4f %.4f %.4f" $pin [expr {$pin + $gain}] $gain \
            [added_efficiency $table $schedule $step] [dict get $values drain_min] [dict get $values drain_max]]
        foreach {devices quantity} {{mopc monc} vgd {mopc monc} vds {mopc monc} vgs {mop mon} vgs {mop mon} vgd {mop mon} vds} {
            append row [format " %.4f" [worst $values $devices $quantity]]
        }
        lappend lines $row
    }
    set channel [open [file join [file dirname [measure::locate $data_path]] compression_steps.txt] w]
    puts $channel [join $lines \n]
    close $channel

    measure::print op1db_dbm $op1db
    measure::print ip1db_dbm $ip1db
    measure::print gain_ss_db $gain_ss
    measure::print pae_pct $pae
    measure::print balun_compression_db $balun_compression
    measure::print output_compression_db $output_compression
    measure::print stress_pin_dbm $stress_pin
    measure::print drain_min_v [dict get $past drain_min]
    measure::print drain_max_v [dict get $past drain_max]
    measure::print cascode_vgd_max_v [worst $past {mopc monc} vgd]
    measure::print cascode_vds_max_v [worst $past {mopc monc} vds]
    foreach {suffix values} [list cp $at_compression 3db $past] {
        foreach device {mop mon mopc monc} {
            foreach quantity {vgs vgd vds} {
                measure::print ${device}_${quantity}_${suffix}_v [dict get $values ${device}_$quantity]
            }
        }
    }
    foreach quantity {vgs vgd vds} {
        measure::print stack_${quantity}_max_v [expr {max([worst $at_compression {mop mon mopc monc} $quantity],\
            [worst $past {mop mon mopc monc} $quantity])}]
    }
}
