check "tone gain over the last whole periods" {
    set values [figures [tone_run tone 3.75e-9]]
    set pout [dbm [expr {0.5 ** 2 / 200.0}]]
    expect_near $values pout_dbm $pout 0.01
    expect_near $values gain_db [expr {$pout + 10.0}] 0.01
}

check "tone window of exactly five periods" {
    set values [figures [tone_run exact 3.7e-9 {from 2.7e-9 to 7.7e-9}]]
    set pout [dbm [expr {((0.2 + 4 * 0.5) / 5.0) ** 2 / 200.0}]]
    expect_near $values pout_dbm $pout 0.01
}

check "tone files found through SIGNOFF_DIR" {
    global env
    tone_run relative 3.75e-9
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $scratch
    set result [run_script tone relative.dat relative.txt]
    unset env(SIGNOFF_DIR)
    array set env $saved
    expect_near [figures $result] pout_dbm [dbm [expr {0.5 ** 2 / 200.0}]] 0.01
}

check "tone window past the end of the data fails" {
    expect_failure [tone_run past 3.75e-9 {to 12.5e-9}] {outside the data}
}

check "tone window shorter than a period fails" {
    expect_failure [tone_run short_window 3.75e-9 {from 10e-9}] {no whole period}
}

check "tone with sparse samples fails" {
    set sidecar [write_sidecar [scratch_file sparse_tone.txt] $tone_defaults]
    set data [write_table [scratch_file sparse_tone.dat] {time vout} \
        [uniform_grid 0.0 12e-9 0.25e-9] [list tone_signal 3.75e-9]]
    expect_failure [run_script tone $data $sidecar] {too few points}
}
