check "burst residual peaking at the start of the window" {
    expect_near [figures [burst_run early early]] residual_pct 3.0 0.03
}

check "burst residual peaking at the end of the window" {
    expect_near [figures [burst_run late late]] residual_pct 3.0 0.03
}

check "burst window past the end of the data fails" {
    expect_failure [burst_run short early {} 100e-9] {outside the data}
}

check "burst reference before the start of the data fails" {
    expect_failure [burst_run long early {cycles 40}] {outside the data}
}

check "burst with an inverted window fails" {
    expect_failure [burst_run inverted early {from 100e-9 to 10e-9}] {not valid}
}
