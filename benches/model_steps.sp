balun driver stepped tone at 1.9 ghz for the model fit

.include dut.spice

* load
rlp outp cm 50
rln outn cm 50
rcm cm 0 25

* reference step at -30 dbm, then -7 to 0 dbm in 1 db steps held as long as
* the compression testbench's, so both read the settled circuit
.param freq=1.9g t0=0 tref=150n tstep=100n steps=9 pref=-30 pin0=-8 pstep=1 cycles=8 rload=100
.include benches/stepped_tone.inc

.save v(outp) v(outn)
.csparam freq={freq} t0={t0} tref={tref} tstep={tstep} steps={steps} pref={pref} pin0={pin0} pstep={pstep} rload={rload} cycles={cycles}
* klu, as in the compression testbench
.options klu
.tran {dt} {tstop} 0 {dt}

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
run
let vout = v(outp) - v(outn)
wrdata steps.dat vout
echo "freq $&freq" > steps.txt
echo "t0 $&t0" >> steps.txt
echo "tref $&tref" >> steps.txt
echo "tstep $&tstep" >> steps.txt
echo "steps $&steps" >> steps.txt
echo "pref $&pref" >> steps.txt
echo "pin0 $&pin0" >> steps.txt
echo "pstep $&pstep" >> steps.txt
echo "rload $&rload" >> steps.txt
echo "cycles $&cycles" >> steps.txt
.endc

.end
