# compression bench

set compression_defaults {
    freq 2e9 t0 1e-9 tref 4e-9 tstep 4e-9 steps 10 pref -20 pin0 -20 pstep 1 rload 100 cycles 4
}

proc available_watts {step} {
    global compression
    if {$step == 0} {
        return [expr {1e-3 * 10.0 ** ([dict get $compression pref] / 10.0)}]
    }
    return [expr {1e-3 * 10.0 ** (([dict get $compression pin0] + $step * [dict get $compression pstep]) / 10.0)}]
}

set supply_base 4e-3

proc supply_watts {step} {
    global supply_base
    return [expr {$supply_base + 0.3e-3 * $step}]
}

# balun and stage are gains in db and split is the dp share of the drain
# swing, each one value or one a step. the cascode gates and sources ripple in
# quadrature with the drains, so a worst of differences differs from a
# difference of peaks. the tail ripples at twice the carrier
set compression_nodes {
    balun 6 stage 14 split 0.55 dp 3.3 dn 3.3 cgp 2.5 cgn 2.5 ripple 0.2 sp 1.0 sn 1.0 source_swing 0.15
    tail 0.6 tail_swing 0.05
}

# the source delivers 0.8 of its available power with the current 0.4 rad late
proc compression_signal {t} {
    global compression amplitudes nodes gate_amplitudes drain_amplitudes drain_splits pi
    dict with compression {}
    dict with nodes {}
    if {$t < $t0} {
        return [list 0.05 0.0 0.0 1e-3 1.2 1.2 $dp $dn $cgp $cgn $sp $sn $tail]
    }
    if {$t < $t0 + $tref} {
        set step 0
        set end [expr {$t0 + $tref}]
    } else {
        set step [expr {1 + int(floor(($t - $t0 - $tref) / $tstep))}]
        set end [expr {$t0 + $tref + $step * $tstep}]
    }
    set step [expr {min($step, [llength $amplitudes] - 1)}]
    set phase [expr {2.0 * $pi * $freq * ($t - $t0)}]
    set settling [expr {$end - $t > $cycles / $freq}]
    set overshoot [expr {$settling ? 1.5 : 1.0}]

    set amplitude [expr {[lindex $amplitudes $step] * $overshoot}]
    set vout [expr {0.05 + $amplitude * (sin($phase) + 0.1 * sin(3.0 * $phase))
        + ($settling ? 0.5 * $amplitude * sin(2.0 * $phase) : 0.0)}]
    set vin_amplitude [expr {sqrt(100.0 * [available_watts $step]) * ($settling ? 1.2 : 1.0)}]
    set iin_amplitude [expr {0.8 * $vin_amplitude / (50.0 * cos(0.4))}]
    set vin [expr {$vin_amplitude * sin($phase + 0.3)}]
    set iin [expr {$iin_amplitude * sin($phase + 0.3 - 0.4)}]
    set pdc [expr {[supply_watts $step] * ($settling ? 1.3 : 1.0) * (1.0 + 0.5 * sin(2.0 * $phase))}]

    # the gates' split drifts with drive, over a common second harmonic
    set gate [expr {[lindex $gate_amplitudes $step] * $overshoot}]
    set gate_split [expr {0.6 - 0.02 * $step}]
    set gate_phase [expr {$phase + 0.8}]
    set common [expr {1.2 + 0.1 * $gate * sin(2.0 * $gate_phase)}]
    set vgp [expr {$common + $gate_split * $gate * sin($gate_phase)}]
    set vgn [expr {$common - (1.0 - $gate_split) * $gate * sin($gate_phase)}]

    set drain [expr {[lindex $drain_amplitudes $step] * $overshoot}]
    # the drains cross zero at the window edges, where the settling swing
    # steps down, so no interpolated edge sample sets a peak
    set drain_phase [expr {$phase + $pi}]
    set ripple [expr {$ripple * $overshoot * cos($drain_phase)}]
    set source_ripple [expr {$source_swing * $overshoot * cos($drain_phase)}]
    set split [lindex $drain_splits $step]
    set vdp [expr {$dp + $split * $drain * sin($drain_phase)}]
    set vdn [expr {$dn - (1.0 - $split) * $drain * sin($drain_phase)}]
    set vcgp [expr {$cgp + $ripple}]
    set vcgn [expr {$cgn + $ripple}]
    set vsp [expr {$sp + $source_ripple}]
    set vsn [expr {$sn - $source_ripple}]
    set vtail [expr {$tail + $tail_swing * $overshoot * cos(2.0 * $drain_phase)}]
    return [list $vout $vin $iin $pdc $vgp $vgn $vdp $vdn $vcgp $vcgn $vsp $vsn $vtail]
}

proc per_step {value count} {
    if {[llength $value] == 1} {
        return [lrepeat $count $value]
    }
    if {[llength $value] != $count} {
        error "[llength $value] values for $count steps"
    }
    return $value
}

proc compression_run {name gains {overrides {}} {dropped {}} {node_overrides {}}} {
    global compression compression_defaults compression_nodes amplitudes nodes
    global gate_amplitudes drain_amplitudes drain_splits
    set compression [dict merge $compression_defaults $overrides]
    set nodes [dict merge $compression_nodes $node_overrides]
    dict with compression {}
    set count [llength $gains]
    set amplitudes {}
    set gate_amplitudes {}
    set drain_amplitudes {}
    set baluns [per_step [dict get $nodes balun] $count]
    set stages [per_step [dict get $nodes stage] $count]
    set drain_splits [per_step [dict get $nodes split] $count]
    for {set step 0} {$step < $count} {incr step} {
        set pout [expr {[available_watts $step] * 10.0 ** ([lindex $gains $step] / 10.0)}]
        lappend amplitudes [expr {sqrt(2.0 * $rload * $pout)}]
        set gate [expr {sqrt(100.0 * [available_watts $step]) * 10.0 ** ([lindex $baluns $step] / 20.0)}]
        lappend gate_amplitudes $gate
        lappend drain_amplitudes [expr {$gate * 10.0 ** ([lindex $stages $step] / 20.0)}]
    }
    set stop [expr {$t0 + $tref + ($count - 1) * $tstep}]
    set times [time_grid 0.0 $stop [expr {0.01 / $freq}] $count]
    set names {time vout vin iin pdc vgp vgn vdp vdn vcgp vcgn vsp vsn vtail}
    set keep [lsearch -all -not -exact [lrange $names 1 end] $dropped]
    set signal [list apply {{keep t} {
        set values [compression_signal $t]
        return [lmap index $keep {lindex $values $index}]
    }} $keep]
    set names [linsert [lmap index $keep {lindex $names $index+1}] 0 time]
    set data [write_table [scratch_file $name.dat] $names $times $signal]
    set sidecar [write_sidecar [scratch_file $name.txt] $compression]
    return [run_script compression $data $sidecar]
}

proc expected_pae {gains step} {
    set pout [expr {[available_watts $step] * 10.0 ** ([lindex $gains $step] / 10.0)}]
    return [expr {100.0 * ($pout - 0.8 * [available_watts $step]) / [supply_watts $step]}]
}

# burst bench

set burst_defaults {freq 2.4e9 tend 12e-9 from 10e-9 to 100e-9 cycles 6}

# the burst runs at twice its final amplitude until the reference window
proc burst_signal {shape t} {
    global burst pi
    dict with burst {}
    set omega [expr {2.0 * $pi * $freq}]
    if {$t <= $tend} {
        set amplitude [expr {$t < $tend - $cycles / $freq ? 1.6 : 0.8}]
        return [list [expr {0.05 + $amplitude * (cos($omega * $t + 0.4) + 0.25 * cos(3.0 * $omega * $t))}]]
    }
    set ring [expr {2.0 * $pi * 3.1e9}]
    switch $shape {
        early {
            set start [expr {$t - $tend - $from}]
            return [list [expr {-0.024 * exp(-$start / 3e-9) * cos($ring * $start)}]]
        }
        late {
            set end [expr {$t - $tend - $to}]
            return [list [expr {0.024 * exp($end / 3e-9) * cos($ring * $end)}]]
        }
    }
}

proc burst_run {name shape {overrides {}} {stop 114e-9}} {
    global burst burst_defaults
    set burst [dict merge $burst_defaults $overrides]
    set times [time_grid 0.0 $stop 2e-12 3]
    set data [write_table [scratch_file $name.dat] {time vout} $times [list burst_signal $shape]]
    set sidecar [write_sidecar [scratch_file $name.txt] $burst]
    return [run_script burst $data $sidecar]
}

# tone bench

set tone_defaults {freq 1e9 from 3.3e-9 to 10.75e-9 pav -10 rload 100}

# the amplitude switches at a zero crossing, so the waveform stays continuous
proc tone_signal {switch t} {
    global pi
    set amplitude [expr {$t < $switch ? 0.2 : 0.5}]
    set phase [expr {2.0 * $pi * 1e9 * ($t - $switch)}]
    return [list [expr {0.1 + $amplitude * (sin($phase) + 0.3 * sin(2.0 * $phase))}]]
}

proc tone_run {name switch {overrides {}} {stop 12e-9}} {
    global tone_defaults
    set sidecar [write_sidecar [scratch_file $name.txt] [dict merge $tone_defaults $overrides]]
    set times [time_grid 0.0 $stop 10e-12 5]
    set data [write_table [scratch_file $name.dat] {time vout} $times [list tone_signal $switch]]
    return [run_script tone $data $sidecar]
}
