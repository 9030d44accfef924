source [file join [file dirname [info script]] fundamental.tcl]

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
    foreach name {vout vin iin pdc} {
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

    measure::print op1db_dbm $op1db
    measure::print ip1db_dbm $ip1db
    measure::print gain_ss_db $gain_ss
    measure::print pae_pct $pae
}
