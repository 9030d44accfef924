source [file join [file dirname [info script]] fundamental.tcl]

measure::main {
    lassign $argv data_path sidecar_path
    set sidecar [measure::read_sidecar $sidecar_path]
    set freq [measure::positive $sidecar freq]
    set from [measure::value $sidecar from]
    set to [measure::value $sidecar to]
    set pav [measure::value $sidecar pav]
    set rload [measure::positive $sidecar rload]

    # allow for rounding when the window holds an exact number of periods
    set periods [expr {floor(($to - $from) * $freq + 1e-6)}]
    if {$periods < 1} {
        error "window from $from s to $to s holds no whole period"
    }
    set table [measure::read_table $data_path]

    set output [measure::fourier $table vout $freq [expr {$to - $periods / $freq}] $to]
    set pout [measure::dbm [expr {[measure::amplitude $output] ** 2 / (2.0 * $rload)}]]

    measure::print pout_dbm $pout
    measure::print gain_db [expr {$pout - $pav}]
}
