source [file join [file dirname [info script]] .. model decks.tcl]
source [file join [file dirname [info script]] .. measure fit.tcl]

set source_resistance $decks::source_resistance
set load_resistance $decks::load_resistance
set output_resistance 100.0
set compression_frequency 1.9e9
set fit_frequencies {0.5e9 3.1e9}

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# the top level without the cells that signoff supplies
proc driver_netlist {root cells} {
    set lines {}
    foreach line [split [decks::read_file [file join $root circuit balun_driver.sp]] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> included]} {
            if {[file rootname [file tail $included]] in $cells} {
                continue
            }
            set line ".include [file join $root circuit $included]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc value_at {response name frequency} {
    set frequencies [dict get $response frequencies]
    set index [lsearch -real -sorted -bisect $frequencies [expr {$frequency * (1.0 + 1e-9)}]]
    if {$index < 0 || abs([lindex $frequencies $index] - $frequency) > 1e-6 * $frequency} {
        error "no point at $frequency Hz in the response"
    }
    return [lindex [dict get $response $name] $index]
}

# output amplitudes of the steps, in volts across the load
proc step_amplitudes {steps} {
    set schedule [dict get $steps schedule]
    set rload [dict get $schedule rload]
    set amplitudes {}
    set step 0
    foreach gain [dict get $steps gains] {
        set pout [expr {[sweep::level $schedule $step] + $gain}]
        lappend amplitudes [expr {sqrt(2.0 * $rload * 1e-3 * 10.0 ** ($pout / 10.0))}]
        incr step
    }
    return $amplitudes
}

proc main {} {
    global source_resistance load_resistance output_resistance
    global compression_frequency fit_frequencies
    set root [pwd]
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set osdi [file join $root build model balun_driver.osdi]
    if {![file isfile $osdi]} {
        error "$osdi is missing; make model builds it"
    }

    # transistors
    set transistors [file join $folder transistors]
    set dut [join [list ".include $header" ".include $netlist" [driver_netlist $root {balun_core balun_bias balun_knee balun_hot}] \
        "xdut rfin outp outn iref vdd 0 balun_driver" "vdd vdd 0 {vdd}" "iref vdd iref 100u" ""] \n]
    decks::run $transistors model_response.sp $dut
    decks::run $transistors model_steps.sp $dut
    set response [decks::read_response [file join $transistors response.dat]]
    set steps [decks::read_steps $transistors]

    # small-signal fit
    lassign [decks::band $response {*}$fit_frequencies] frequencies gains
    set band [fit::band $frequencies $gains $compression_frequency]
    set input_resistance [fit::input_resistance [value_at $response shares $compression_frequency] $source_resistance]
    set voltage_gain [fit::voltage_gain [dict get $band midband_db] $input_resistance $output_resistance \
        $source_resistance $load_resistance]

    # am-am fit on the open-circuit output, referred to the reference step
    set measured [step_amplitudes $steps]
    set schedule [dict get $steps schedule]
    set reference [lindex $measured 0]
    set linear {}
    for {set step 0} {$step < [llength $measured]} {incr step} {
        lappend linear [expr {$reference * 10.0 ** (([sweep::level $schedule $step] - [dict get $schedule pref]) / 20.0)}]
    }
    set open_circuit [expr {($output_resistance + $load_resistance) / $load_resistance}]
    set rapp [fit::rapp_curve [lmap value $linear {expr {$value * $open_circuit}}] \
        [lmap value $measured {expr {$value * $open_circuit}}]]

    # model
    set parameters [dict create input_resistance $input_resistance output_resistance $output_resistance \
        voltage_gain $voltage_gain low_edge [dict get $band low_edge] high_edge [dict get $band high_edge] \
        saturation_voltage [dict get $rapp saturation] rapp_exponent [dict get $rapp exponent]]
    set card ".model fitted balun_driver_model"
    dict for {name value} $parameters {
        append card [format " %s=%.6g" $name $value]
    }
    decks::write_file [file join $folder model.params] "$card\n"
    set model [file join $folder model]
    decks::run $model model_response.sp [decks::model_dut $card] $osdi
    decks::run $model model_steps.sp [decks::model_dut $card] $osdi
    set model_response [decks::read_response [file join $model response.dat]]
    set model_steps [decks::read_steps $model]

    # figures
    set transistor_op1db [dict get $steps point op1db]
    set model_op1db [dict get $model_steps point op1db]
    lassign [decks::band $response 0.7e9 2.2e9] frequencies band_gains
    lassign [decks::band $model_response 0.7e9 2.2e9] model_frequencies band_model_gains
    if {$model_frequencies ne $frequencies} {
        error "the model's response has other frequencies than the transistors'"
    }
    measure::print op1db_error_db [expr {abs($model_op1db - $transistor_op1db)}]
    measure::print op1db_transistors_dbm $transistor_op1db
    measure::print op1db_model_dbm $model_op1db
    measure::print gain_1g9_db [value_at $response gains $compression_frequency]
    measure::print model_gain_1g9_db [value_at $model_response gains $compression_frequency]
    measure::print gain_min_db [tcl::mathfunc::min {*}$band_gains]
    measure::print model_gain_min_db [tcl::mathfunc::min {*}$band_model_gains]
    measure::print gain_error_max_db [fit::largest_difference $band_gains $band_model_gains]
    measure::print midband_gain_db [dict get $band midband_db]
    measure::print low_edge_ghz [expr {[dict get $band low_edge] / 1e9}]
    measure::print high_edge_ghz [expr {[dict get $band high_edge] / 1e9}]
    measure::print band_fit_rms_db [dict get $band rms_db]
    measure::print input_resistance_ohm $input_resistance
    measure::print voltage_gain $voltage_gain
    measure::print saturation_v [dict get $rapp saturation]
    measure::print rapp_exponent [dict get $rapp exponent]
    measure::print rapp_fit_rms_db [dict get $rapp rms_db]
}

if {[catch main message]} {
    puts stderr "model: [string map {\n " "} $message]"
    exit 1
}
