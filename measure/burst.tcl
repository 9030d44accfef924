source [file join [file dirname [info script]] fundamental.tcl]

measure::main {
    lassign $argv data_path sidecar_path
    set sidecar [measure::read_sidecar $sidecar_path]
    set freq [measure::positive $sidecar freq]
    set tend [measure::value $sidecar tend]
    set from [measure::value $sidecar from]
    set to [measure::value $sidecar to]
    set cycles [measure::count $sidecar cycles]
    if {!($to > $from) || $from < 0} {
        error "residual window from $from s to $to s after the burst is not valid"
    }
    set table [measure::read_table $data_path]

    set reference [measure::amplitude \
        [measure::fourier $table vout $freq [expr {$tend - $cycles / $freq}] $tend]]
    if {!($reference > 0)} {
        error "no output during the burst"
    }
    set peak [measure::peak $table vout [expr {$tend + $from}] [expr {$tend + $to}]]

    measure::print residual_pct [expr {100.0 * $peak / $reference}]
}
