source [file join [file dirname [info script]] fundamental.tcl]

namespace eval sweep {}

# step 0 is the small-signal reference at pref, held for tref, and step k >= 1
# sits at pin0 + k*pstep, each held for tstep
proc sweep::schedule {sidecar} {
    set schedule [dict create]
    foreach key {freq tref tstep pstep rload} {
        dict set schedule $key [measure::positive $sidecar $key]
    }
    foreach key {t0 pref pin0} {
        dict set schedule $key [measure::value $sidecar $key]
    }
    foreach key {steps cycles} {
        dict set schedule $key [measure::count $sidecar $key]
    }
    dict with schedule {}
    if {$steps < 2} {
        error "a sweep needs at least 2 steps, has $steps"
    }
    if {$pref > $pin0 + $pstep} {
        error "reference step at $pref dBm lies above step 1 at [expr {$pin0 + $pstep}] dBm"
    }
    set span [expr {$cycles / $freq}]
    if {$span > $tstep || $span > $tref} {
        error "$cycles cycles do not fit in a step of [expr {min($tstep, $tref)}] s"
    }
    dict set schedule span $span
    return $schedule
}

proc sweep::level {schedule step} {
    if {$step == 0} {
        return [dict get $schedule pref]
    }
    return [expr {[dict get $schedule pin0] + $step * [dict get $schedule pstep]}]
}

# the last cycles of a step
proc sweep::window {schedule step} {
    dict with schedule {}
    set t_end [expr {$t0 + $tref + $step * $tstep}]
    return [list [expr {$t_end - $span}] $t_end]
}

proc sweep::output_dbm {table schedule step} {
    lassign [sweep::window $schedule $step] t1 t2
    set freq [dict get $schedule freq]
    set output [measure::fourier $table vout $freq $t1 $t2]
    return [measure::dbm [expr {[measure::amplitude $output] ** 2 / (2.0 * [dict get $schedule rload])}]]
}

proc sweep::gains {table schedule} {
    set gains {}
    for {set step 0} {$step < [dict get $schedule steps]} {incr step} {
        lappend gains [expr {[sweep::output_dbm $table $schedule $step] - [sweep::level $schedule $step]}]
    }
    return $gains
}

# the step below an input power and the fraction of the way to the next, for
# powers from step 1 on
proc sweep::locate {schedule pin} {
    dict with schedule {}
    set position [expr {($pin - $pin0) / $pstep}]
    set step [expr {int(floor($position + 1e-9))}]
    if {$step < 1 || $step >= $steps - 1} {
        error "[format %.3f $pin] dBm lies outside the steps from\
            [format %.3f [sweep::level $schedule 1]] to [format %.3f [sweep::level $schedule [expr {$steps - 1}]]] dBm"
    }
    return [list $step [expr {max(0.0, $position - $step)}]]
}

# first fall to 1 db below the step 0 gain, interpolated in input power
proc sweep::compression {schedule gains} {
    set steps [dict get $schedule steps]
    if {[llength $gains] != $steps} {
        error "[llength $gains] gains for $steps steps"
    }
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
    set low [sweep::level $schedule $before]
    set high [sweep::level $schedule $crossing]
    if {$high - $low > [dict get $schedule pstep] * (1.0 + 1e-9)} {
        error "gain falls 1 dB below [format %.3f $gain_ss] dB already at step 1,\
            [format %.3f $high] dBm, so the sweep starts too high"
    }
    set gain_before [lindex $gains $before]
    set fraction [expr {($gain_before - $target) / ($gain_before - [lindex $gains $crossing])}]
    set ip1db [expr {$low + $fraction * ($high - $low)}]
    return [dict create gain_ss $gain_ss ip1db $ip1db op1db [expr {$ip1db + $target}] \
        before $before crossing $crossing fraction $fraction]
}
