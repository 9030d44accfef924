source [file join measure fundamental.tcl]

proc library_signal {t} {
    global pi
    set omega [expr {2.0 * $pi * 1e9}]
    set x [expr {0.7 * cos($omega * $t - 0.5) + 0.2 * cos(3.0 * $omega * $t) + 0.1}]
    set ramp [expr {2.0 + 5e8 * $t}]
    set dip [expr {-1.5 * exp(-pow(($t - 4.0e-9) / 0.05e-9, 2))}]
    return [list $x $ramp $dip]
}

set library_table [measure::read_table [write_table [scratch_file library.dat] \
    {time x ramp dip} [time_grid 0.0 8e-9 10e-12 7] library_signal]]

check "fourier gives amplitude and phase on an uneven grid" {
    lassign [measure::fourier $library_table x 1e9 1.37e-9 6.37e-9] real imaginary
    foreach {actual expected} [list $real [expr {0.7 * cos(0.5)}] $imaginary [expr {-0.7 * sin(0.5)}]] {
        if {abs($actual - $expected) > 1e-3} {
            error "coefficient $real $imaginary, expected [expr {0.7 * cos(0.5)}] [expr {-0.7 * sin(0.5)}]"
        }
    }
}

check "fourier rejects dc and harmonics" {
    set amplitude [measure::amplitude [measure::fourier $library_table x 3e9 2e-9 5e-9]]
    if {abs($amplitude - 0.2) > 1e-3} {
        error "third harmonic amplitude $amplitude, expected 0.2"
    }
}

check "mean of a ramp is exact" {
    set mean [measure::mean $library_table ramp 1.234e-9 7.5e-9]
    set expected [expr {2.0 + 5e8 * (1.234e-9 + 7.5e-9) / 2.0}]
    if {abs($mean - $expected) > 1e-12} {
        error "mean $mean, expected $expected"
    }
}

check "peak takes the magnitude of a negative pulse" {
    set peak [measure::peak $library_table dip 3e-9 5e-9]
    if {abs($peak - 1.5) > 0.01} {
        error "peak $peak, expected 1.5"
    }
}

check "peak ignores a pulse outside the window" {
    set peak [measure::peak $library_table dip 4.5e-9 6e-9]
    if {$peak > 1e-6} {
        error "peak $peak, expected 0"
    }
}

check "window past the data fails" {
    expect_error {measure::mean $library_table ramp 7e-9 9e-9} {outside the data}
}

check "window end rounded past the last sample is kept" {
    set mean [measure::mean $library_table ramp 7e-9 [expr {8e-9 * (1.0 + 1e-15)}]]
    if {abs($mean - 5.75) > 1e-9} {
        error "mean $mean, expected 5.75"
    }
}

check "window before the data fails" {
    expect_error {measure::fourier $library_table x 1e9 -1e-9 2e-9} {outside the data}
}

check "sparse samples fail the fourier sum" {
    set sparse [measure::read_table [write_table [scratch_file sparse.dat] \
        {time x ramp dip} [uniform_grid 0.0 8e-9 0.2e-9] library_signal]]
    expect_error {measure::fourier $sparse x 1e9 1e-9 5e-9} {too few points}
}

check "missing column fails" {
    expect_error {measure::column $library_table vout} {no column 'vout'}
}

check "repeated sidecar key fails" {
    set path [scratch_file repeated.txt]
    set channel [open $path w]
    puts $channel "freq 1e9\nrload 100\nfreq 2e9"
    close $channel
    expect_error {measure::read_sidecar $path} {given twice}
}

check "sidecar numbers are decimal" {
    set sidecar [measure::read_sidecar [write_sidecar [scratch_file decimal.txt] \
        {steps 010 freq 0x10 pav -1.5e+1}]]
    if {[measure::value $sidecar steps] != 10.0} {
        error "steps read as [measure::value $sidecar steps]"
    }
    if {[measure::value $sidecar pav] != -15.0} {
        error "pav read as [measure::value $sidecar pav]"
    }
    expect_error {measure::value $sidecar freq} {not a number}
}
