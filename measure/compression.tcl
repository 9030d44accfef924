source [file join [file dirname [info script]] fundamental.tcl]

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

# drain trough and output cascode vgd and vds, worst of both sides
proc stress {table t1 t2} {
    foreach name {vdp vdn vboc vsp vsn} {
        set $name [window_values $table $name $t1 $t2]
    }
    set drain_min Inf
    set vgd_max -Inf
    set vds_max -Inf
    foreach dp $vdp dn $vdn boc $vboc sp $vsp sn $vsn {
        set drain_min [expr {min($drain_min, $dp, $dn)}]
        set vgd_max [expr {max($vgd_max, $dp - $boc, $dn - $boc)}]
        set vds_max [expr {max($vds_max, $dp - $sp, $dn - $sn)}]
    }
    return [list $drain_min $vgd_max $vds_max]
}

measure::main {
    lassign $argv data_path sidecar_path
    set sidecar [measure::read_sidecar $sidecar_path]
    set freq [measure::positive $sidecar freq]
    set t0 [measure::value $sidecar t0]
    set tstep [measure::positive $sidecar tstep]
    set steps [measure::count $sidecar steps]
    set pin0 [measure::value $sidecar pin0]
    set pstep [measure::positive $sidecar pstep]
    set rload [measure::positive $sidecar rload]
    set cycles [measure::count $sidecar cycles]
    set span [expr {$cycles / $freq}]
    if {$span > $tstep} {
        error "$cycles cycles do not fit in a step of $tstep s"
    }
    set table [measure::read_table $data_path]
    foreach name {vout vin iin pdc vgp vgn vdp vdn vboc vsp vsn} {
        measure::column $table $name
    }

    # gain per step
    set gains {}
    for {set step 0} {$step < $steps} {incr step} {
        set t_end [expr {$t0 + ($step + 1) * $tstep}]
        set output [measure::fourier $table vout $freq [expr {$t_end - $span}] $t_end]
        set pout [measure::dbm [expr {[measure::amplitude $output] ** 2 / (2.0 * $rload)}]]
        lappend gains [expr {$pout - ($pin0 + $step * $pstep)}]
    }

    # first fall to 1 db below the step 0 gain
    set gain_ss [lindex $gains 0]
    set target [expr {$gain_ss - 1.0}]
    set crossing 0
    for {set step 1} {$step < $steps} {incr step} {
        if {[lindex $gains $step] <= $target} {
            set crossing $step
            break
        }
    }
    if {$crossing == 0} {
        error "gain never falls 1 dB below [format %.3f $gain_ss] dB within $steps steps"
    }
    set before [expr {$crossing - 1}]
    set gain_before [lindex $gains $before]
    set fraction [expr {($gain_before - $target) / ($gain_before - [lindex $gains $crossing])}]
    set ip1db [expr {$pin0 + ($before + $fraction) * $pstep}]
    set op1db [expr {$ip1db + $target}]

    # power-added efficiency at the two steps around the crossing
    set efficiencies {}
    foreach step [list $before $crossing] {
        set t_end [expr {$t0 + ($step + 1) * $tstep}]
        set t_start [expr {$t_end - $span}]
        set output [measure::fourier $table vout $freq $t_start $t_end]
        lassign [measure::fourier $table vin $freq $t_start $t_end] v_real v_imaginary
        lassign [measure::fourier $table iin $freq $t_start $t_end] i_real i_imaginary
        set pout [expr {[measure::amplitude $output] ** 2 / (2.0 * $rload)}]
        set pin [expr {0.5 * ($v_real * $i_real + $v_imaginary * $i_imaginary)}]
        set pdc [measure::mean $table pdc $t_start $t_end]
        if {!($pdc > 0)} {
            error "mean supply power $pdc W at step $step is not positive"
        }
        lappend efficiencies [expr {100.0 * ($pout - $pin) / $pdc}]
    }
    lassign $efficiencies pae_before pae_crossing
    set pae [expr {$pae_before + $fraction * ($pae_crossing - $pae_before)}]

    # stage shares at the crossing
    set shares {}
    foreach step [list 0 $before $crossing] {
        set t_end [expr {$t0 + ($step + 1) * $tstep}]
        lappend shares [stage_gains $table $freq [expr {$t_end - $span}] $t_end]
    }
    lassign $shares reference gains_before gains_crossing
    set compressions {}
    foreach start $reference low $gains_before high $gains_crossing {
        lappend compressions [expr {$low + $fraction * ($high - $low) - $start}]
    }
    lassign $compressions balun_compression output_compression

    # stress 3 db past compression
    set stress_target [expr {$ip1db + 3.0}]
    set stress_step [expr {int(ceil(($stress_target - $pin0) / $pstep - 1e-9))}]
    if {$stress_step >= $steps} {
        error "sweep ends at [format %.3f [expr {$pin0 + ($steps - 1) * $pstep}]] dBm,\
            short of [format %.3f $stress_target] dBm, 3 dB past the input compression point"
    }
    set stress_pin [expr {$pin0 + $stress_step * $pstep}]
    set t_end [expr {$t0 + ($stress_step + 1) * $tstep}]
    lassign [stress $table [expr {$t_end - $span}] $t_end] drain_min vgd_max vds_max

    measure::print op1db_dbm $op1db
    measure::print ip1db_dbm $ip1db
    measure::print gain_ss_db $gain_ss
    measure::print pae_pct $pae
    measure::print balun_compression_db $balun_compression
    measure::print output_compression_db $output_compression
    measure::print stress_pin_dbm $stress_pin
    measure::print drain_min_v $drain_min
    measure::print cascode_vgd_max_v $vgd_max
    measure::print cascode_vds_max_v $vds_max
}
