# rapp am-am curve, smoothness 2, small-signal gain 12 db
proc rapp_gain {pav} {
    set linear [expr {sqrt(2.0 * 100.0 * 1e-3 * 10.0 ** (($pav + 12.0) / 10.0))}]
    return [expr {12.0 - 5.0 * log10(1.0 + ($linear / 0.5) ** 4)}]
}

check "compression of a rapp curve" {
    set gains {}
    for {set step 0} {$step < 14} {incr step} {
        lappend gains [rapp_gain [expr {-20.0 + $step}]]
    }
    set values [figures [compression_run rapp $gains {steps 14}]]

    set target [expr {[rapp_gain -20.0] - 1.0}]
    set low -20.0
    set high -6.0
    while {$high - $low > 1e-6} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[rapp_gain $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expect_near $values gain_ss_db [rapp_gain -20.0] 0.01
    expect_near $values ip1db_dbm $low 0.1
    expect_near $values op1db_dbm [expr {$low + $target}] 0.1

    set crossing 0
    while {[lindex $gains $crossing] > $target} {
        incr crossing
    }
    set before [expr {$crossing - 1}]
    set fraction [expr {([lindex $gains $before] - $target) / ([lindex $gains $before] - [lindex $gains $crossing])}]
    set pae_before [expected_pae $gains $before]
    set pae [expr {$pae_before + $fraction * ([expected_pae $gains $crossing] - $pae_before)}]
    expect_near $values pae_pct $pae 0.02
    expect_near $values ip1db_dbm [expr {-20.0 + $before + $fraction}] 0.01
}

check "compression reports a dip that recovers" {
    set values [figures [compression_run dip {12 12 11.8 10.6 11.9 12 11.5 10.5 9.5 8.5}]]
    expect_near $values gain_ss_db 12.0 0.01
    expect_near $values ip1db_dbm -17.3333 0.01
    expect_near $values op1db_dbm -6.3333 0.01
}

check "compression skips a dip short of 1 dB" {
    set gains {12 11.5 11.2 11.6 12 11.5 10.8 10 9 8}
    set values [figures [compression_run shallow $gains]]
    set fraction [expr {0.5 / 0.7}]
    expect_near $values ip1db_dbm [expr {-15.0 + $fraction}] 0.01
    expect_near $values op1db_dbm [expr {-4.0 + $fraction}] 0.01
    set pae [expr {[expected_pae $gains 5] + $fraction * ([expected_pae $gains 6] - [expected_pae $gains 5])}]
    expect_near $values pae_pct $pae 0.02
}

check "compression refers to the first step, not the gain peak" {
    set values [figures [compression_run expansion {12 12.5 12.8 12.2 11.4 10.6 9.8 9 8 7}]]
    expect_near $values gain_ss_db 12.0 0.01
    expect_near $values ip1db_dbm -15.5 0.01
    expect_near $values op1db_dbm -4.5 0.01
}

check "compression without a 1 dB fall fails" {
    expect_failure [compression_run flat {12 11.8 11.5 11.2 11.1 11.05 11.2 11.3 11.1 11.01}] {never falls}
}

check "compression past the end of the data fails" {
    expect_failure [compression_run short {12 11.5 11 10.5 10} {steps 6}] {outside the data}
}

check "compression before the start of the data fails" {
    expect_failure [compression_run early {12 11.5 11 10.5 10} {t0 -3.5e-9 steps 5}] {outside the data}
}

check "compression without a supply column fails" {
    expect_failure [compression_run no_pdc {12 11 10} {steps 3} pdc] {no column 'pdc'}
}

check "compression with no supply power fails" {
    set supply_base -4e-3
    set result [compression_run no_supply {12 11.5 11 10.5 10 9.5 9 8.5 8 7.5}]
    set supply_base 4e-3
    expect_failure $result {supply power .* not positive}
}

# a reference three steps long; reading the windows as if every step were
# tstep long would take the gains of other steps
check "compression after a long reference step" {
    set gains {12 12 11.9 11.8 11.6 11.4 11.2 10.8 10.3 9.8 9.3 8.8 8.3 7.8}
    set long [figures [compression_run long_reference $gains {steps 14 tref 12e-9}]]
    expect_near $long gain_ss_db 12.0 0.01
    expect_near $long ip1db_dbm -13.5 0.01
    expect_near $long op1db_dbm -2.5 0.01
}

check "compression with a reference shorter than the window fails" {
    expect_failure [compression_run short_reference {12 11 10} {steps 3 tref 1e-9}] {do not fit}
}

check "compression with a window longer than a step fails" {
    expect_failure [compression_run long_window {12 11 10} {steps 3 cycles 9}] {do not fit}
}

check "compression with a fractional step count fails" {
    expect_failure [compression_run fraction {12 11 10} {steps 2.5}] {whole number}
}

# the gain crosses 11 dB at -13.7 dBm, 0.3 of the way from step 6 to step 7,
# so stress 3 dB past compression is taken 0.3 of the way from step 9 (-11
# dBm) to step 10 (-10 dBm). through the default 20 dB of the two stages the
# drains swing 10 times the input: 1.0 V differential at step 10, 0.6 V on the
# worse side. every settling part is 1.5 times its window's
set stressed {12 12 12 12 11.9 11.7 11.3 10.3 9.5 8.7 7.9 7.1 6.3 5.5}

proc drain_swing {pin} {
    return [expr {10.0 * sqrt(100.0 * 1e-3 * 10.0 ** ($pin / 10.0))}]
}

proc between_steps {low high fraction} {
    return [expr {$low + $fraction * ($high - $low)}]
}

# worse side: gate 2.5 V against a drain at 3.2 V swinging 0.6 of the total
proc cascode_vgd {swing} {
    return [expr {3.2 - 2.5 + hypot(0.6 * $swing, 0.2)}]
}

proc cascode_vds {swing} {
    return [expr {3.2 - 1.0 + hypot(0.6 * $swing, 0.15)}]
}

foreach {side nodes} {
    dp {split 0.6 dp 3.2 dn 3.3}
    dn {split 0.4 dp 3.3 dn 3.2}
} {
    check "compression stress 3 dB past compression, $side worse" [list apply {{side nodes} {
        global stressed
        set values [figures [compression_run stress_$side $stressed {steps 14} {} $nodes]]
        set low [drain_swing -11.0]
        set high [drain_swing -10.0]
        expect_near $values ip1db_dbm -13.7 0.01
        expect_near $values stress_pin_dbm -10.7 0.01
        expect_near $values drain_min_v [between_steps [expr {3.2 - 0.6 * $low}] [expr {3.2 - 0.6 * $high}] 0.3] 0.003
        expect_near $values cascode_vgd_max_v [between_steps [cascode_vgd $low] [cascode_vgd $high] 0.3] 0.003
        expect_near $values cascode_vds_max_v [between_steps [cascode_vds $low] [cascode_vds $high] 0.3] 0.003
        set worse [expr {$side eq "dp" ? "mopc" : "monc"}]
        set better [expr {$side eq "dp" ? "monc" : "mopc"}]
        expect_near $values ${worse}_vgd_3db_v [between_steps [cascode_vgd $low] [cascode_vgd $high] 0.3] 0.003
        expect_near $values ${better}_vgd_3db_v [between_steps [expr {0.8 + hypot(0.4 * $low, 0.2)}] \
            [expr {0.8 + hypot(0.4 * $high, 0.2)}] 0.3] 0.003
        expect_near $values ${worse}_vgd_cp_v [between_steps [cascode_vgd [drain_swing -14.0]] \
            [cascode_vgd [drain_swing -13.0]] 0.3] 0.003
        expect_near $values stack_vgd_max_v [dict get $values ${worse}_vgd_3db_v] 1e-9
        expect_near $values stack_vds_max_v [dict get $values ${worse}_vds_3db_v] 1e-9

        # the table's row for step 10 holds that step's own stress
        set channel [open [scratch_file compression_steps.txt] r]
        set row [lindex [split [string trim [read $channel]] \n] 11]
        close $channel
        lassign $row pin pout gain pae drain_min drain_max vgd vds
        expect_near [dict create pin $pin] pin -10.0 1e-9
        expect_near [dict create drain_min $drain_min] drain_min 2.6 0.003
        expect_near [dict create vgd $vgd] vgd [cascode_vgd 1.0] 0.003
        expect_near [dict create vds $vds] vds [cascode_vds 1.0] 0.003
        expect_near [dict create drain_max $drain_max] drain_max [expr {3.2 + 0.6 * 1.0}] 0.01
    }} $side $nodes]
}

# the cascode gates ripple 0.2 V against sources that ripple 0.15 V, in phase
# on one side and in opposition on the other, so one cascode sees 1.5 + 0.05 V
# gate to source and the other 1.5 + 0.35 V
foreach {worse swing} {monc 0.15 mopc -0.15} {
    check "compression stack gate to source, $worse worse" [list apply {{worse swing} {
        global stressed
        set values [figures [compression_run vgs_$worse $stressed {steps 14} {} [dict create source_swing $swing]]]
        set better [expr {$worse eq "monc" ? "mopc" : "monc"}]
        expect_near $values ${worse}_vgs_3db_v 1.85 0.003
        expect_near $values ${better}_vgs_3db_v 1.55 0.003
        expect_near $values ${worse}_vgs_cp_v 1.85 0.003
        expect_near $values stack_vgs_max_v 1.85 0.003
    }} $worse $swing]
}

# the pair's gate swings 0.6 and 0.4 of 2 times the input around 1.2 V with a
# small second harmonic, against a tail at 0.6 V rippling 0.05 V at twice the
# carrier; the expected peak comes from a fine grid over one period
proc pair_vgs {share gate sign} {
    set largest 0.0
    for {set index 0} {$index < 4000} {incr index} {
        set phase [expr {2.0 * 3.141592653589793 * $index / 4000.0}]
        set gate_phase [expr {$phase + 0.8}]
        set vg [expr {1.2 + 0.1 * $gate * sin(2.0 * $gate_phase) + $sign * $share * $gate * sin($gate_phase)}]
        set vtail [expr {0.6 + 0.05 * cos(2.0 * ($phase + 3.141592653589793))}]
        set largest [expr {max($largest, abs($vg - $vtail))}]
    }
    return $largest
}

check "compression pair gate to source" {
    global stressed
    set values [figures [compression_run pair_vgs $stressed {steps 14}]]
    set low [expr {[drain_swing -11.0] / 5.0}]
    set high [expr {[drain_swing -10.0] / 5.0}]
    # the gate split is 0.6 - 0.02 a step
    expect_near $values mop_vgs_3db_v [between_steps [pair_vgs 0.42 $low 1] [pair_vgs 0.40 $high 1] 0.3] 0.003
    expect_near $values mon_vgs_3db_v [between_steps [pair_vgs 0.58 $low -1] [pair_vgs 0.60 $high -1] 0.3] 0.003
}

check "compression stress needs the sweep to reach 3 dB past compression" {
    expect_failure [compression_run stress_short [lrange $stressed 0 9] {steps 10}] {short of -10.700 dBm}
}

foreach column {vgp vgn vdp vdn vcgp vcgn vsp vsn vtail} {
    check "compression without a $column column fails" \
        [list expect_failure [compression_run no_$column {12 11 10} {steps 3} $column] "no column '$column'"]
}

# crossing at 0.3 of the way from step 6 to step 7, with a small expansion
# ahead of it, so only the step 0 reference and the same interpolation as
# the gain give a 0.8 dB share. the drains' split drifts like the gates'
set compressing {6 6.1 6.1 6.05 6 5.9 5.5 4.5 4 3.5 3 2.5 2 1.5}
set drifting {0.6 0.59 0.58 0.57 0.56 0.55 0.54 0.53 0.52 0.51 0.5 0.49 0.48 0.47}

foreach {name balun stage balun_share stage_share} [list \
    balun $compressing 14 -0.8 0.0 \
    output 6 [lmap gain $compressing {expr {$gain + 8.0}}] 0.0 -0.8] {
    check "compression names the $name stage" [list apply {{name balun stage balun_share stage_share} {
        global stressed drifting
        set values [figures [compression_run share_$name $stressed {steps 14} {} \
            [dict create balun $balun stage $stage split $drifting]]]
        expect_near $values balun_compression_db $balun_share 0.01
        expect_near $values output_compression_db $stage_share 0.01
    }} $name $balun $stage $balun_share $stage_share]
}

# step 0 at -35 dBm and steps 1 to 13 at -19 to -7 dBm. the gain crosses
# 11 dB halfway from step 6 to step 7, so at -13.5 dBm
check "compression from a reference step far below" {
    set gains {12 12 11.9 11.8 11.6 11.4 11.2 10.8 10.3 9.8 9.3 8.8 8.3 7.8}
    set values [figures [compression_run reference $gains {steps 14 pref -35}]]
    expect_near $values gain_ss_db 12.0 0.01
    expect_near $values ip1db_dbm -13.5 0.01
    expect_near $values op1db_dbm -2.5 0.01
}

check "compression past 1 dB at the first step after the reference fails" {
    set gains {12 10.9 10.5 10 9.5 9 8.5 8 7.5 7}
    expect_failure [compression_run start_high $gains {pref -35}] {starts too high}
}

check "compression with the reference above step 1 fails" {
    expect_failure [compression_run reference_high {12 11 10} {steps 3 pref -18}] {lies above step 1}
}

# the table has the reference row first and then one row a step
check "compression writes a row for every step" {
    set gains {12 12 11.9 11.8 11.6 11.4 11.2 10.8 10.3 9.8 9.3 8.8 8.3 7.8}
    figures [compression_run steps_table $gains {steps 14 pref -35}]
    set channel [open [scratch_file compression_steps.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != 15} {
        error "[llength $lines] lines, expected 15"
    }
    if {[lindex $lines 0 0] ne "pin_dbm" || [lindex $lines 0 2] ne "gain_db"} {
        error "header is '[lindex $lines 0]'"
    }
    foreach {row pin gain} {1 -35 12 2 -19 12 8 -13 10.8 14 -7 7.8} {
        set fields [lindex $lines $row]
        if {abs([lindex $fields 0] - $pin) > 1e-6 || abs([lindex $fields 2] - $gain) > 0.01
                || abs([lindex $fields 1] - ($pin + $gain)) > 0.01} {
            error "row $row is '$fields', expected $pin dBm in at $gain dB"
        }
    }
}
