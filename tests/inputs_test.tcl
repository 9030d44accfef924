proc case {name} {
    return [file join tests cases $name]
}

foreach {data pattern} {
    empty.dat       {no header}
    header_only.dat {too few points}
    one_row.dat     {too few points}
    bad_number.dat  {not a number '3.0e-01x'}
    nan.dat         {not a number 'nan'}
    short_row.dat   {line 4 .* has 1 fields}
    no_vout.dat     {no column 'vout'}
    no_time.dat     {not time}
    backwards.dat   {time goes backwards}
} {
    check "tone rejects $data" [list expect_rejected tone [case $data] [case tone.txt] $pattern]
}

# sidecar faults, against good data
tone_run good_tone 3.75e-9
foreach {sidecar pattern} {
    no_rload.txt {no key 'rload'}
    bad_freq.txt {not a number '1GHz'}
    bad_line.txt {line 2 .* not 'key value'}
    missing.txt  {file not found}
} {
    check "tone rejects $sidecar" \
        [list expect_rejected tone [scratch_file good_tone.dat] [case $sidecar] $pattern]
}

check "burst rejects a sidecar without tend" {
    burst_run good_burst early
    expect_failure [run_script burst [scratch_file good_burst.dat] [case burst_no_tend.txt]] {no key 'tend'}
}

check "compression rejects a sidecar without pstep" {
    compression_run good_compression {12 11.5 11 10.5 10 9.5 9 8.5 8 7.5}
    expect_failure [run_script compression [scratch_file good_compression.dat] \
        [case compression_no_pstep.txt]] {no key 'pstep'}
}

check "compression rejects a sidecar without pref" {
    compression_run good_compression {12 11.5 11 10.5 10 9.5 9 8.5 8 7.5}
    expect_failure [run_script compression [scratch_file good_compression.dat] \
        [case compression_no_pref.txt]] {no key 'pref'}
}

check "compression rejects a sidecar without tref" {
    compression_run good_compression {12 11.5 11 10.5 10 9.5 9 8.5 8 7.5}
    expect_failure [run_script compression [scratch_file good_compression.dat] \
        [case compression_no_tref.txt]] {no key 'tref'}
}

check "compression rejects a table without vout" {
    expect_failure [run_script compression [case no_vout.dat] [scratch_file good_compression.txt]] {no column 'vout'}
}

check "burst rejects a missing data file" {
    expect_failure [run_script burst [case missing.dat] [scratch_file good_burst.txt]] {file not found}
}

check "scripts need exactly two arguments" {
    expect_failure [run_script tone [case tone.txt]] {usage}
}
