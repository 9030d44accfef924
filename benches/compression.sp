balun driver compression at 1.9 ghz

.include circuit/balun_driver.sp

xdut rfin outp outn iref vdd 0 balun_driver

vdd vdd 0 {vdd}
iref vdd iref 100u

* load
rlp outp cm 50
rln outn cm 50
rcm cm 0 25

* stepped tone
* a 150 ns reference, then 1 dB steps of 100 ns from -8 dBm, 2 dB below the
* lowest compression point, to +1 dBm, past 3 dB over the highest. near
* compression the output settles to 0.01 dB about 80 ns into a step (time
* constant about 18 ns, ss_hot), and the common-source gate keeps a tail of
* about 27 ns that moves the output by under 0.002 dB
* steps of whole periods keep every time in the sidecar exact, because echo prints six digits
.param freq=1.9g t0=0 tref=150n tstep=100n steps=11 pref=-30 pin0=-9 pstep=1 cycles=8 rload=100
.include benches/stepped_tone.inc

.save v(src) v(rfin) v(outp) v(outn) i(vdd) v(vdd)
.save v(xdut.dp) v(xdut.dn) v(xdut.vboc) v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.xcore.gp) v(xdut.xcore.gn)
.save v(xdut.xcore.tail)
.csparam freq={freq} t0={t0} tref={tref} tstep={tstep} steps={steps} pref={pref} pin0={pin0} pstep={pstep} rload={rload} cycles={cycles}
* klu takes about a seventh off this deck at the four corners; it is not the
* project's default, because the operating point of a balance sample failed under it
.options klu
.tran {dt} {tstop} 0 {dt}

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
run

* waveforms for the measurement script
let vout = v(outp) - v(outn)
let vin = v(rfin)
let iin = (v(src) - v(rfin))/50
let pdc = -v(vdd)*i(vdd)
let vgp = v(xdut.xcore.gp)
let vgn = v(xdut.xcore.gn)
let vdp = v(xdut.dp)
let vdn = v(xdut.dn)
let vcgp = v(xdut.vboc)
let vcgn = v(xdut.vboc)
let vsp = v(xdut.xcore.sp)
let vsn = v(xdut.xcore.sn)
let vtail = v(xdut.xcore.tail)
wrdata compression.dat vout vin iin pdc vgp vgn vdp vdn vcgp vcgn vsp vsn vtail
echo "freq $&freq" > compression.txt
echo "t0 $&t0" >> compression.txt
echo "tref $&tref" >> compression.txt
echo "tstep $&tstep" >> compression.txt
echo "steps $&steps" >> compression.txt
echo "pref $&pref" >> compression.txt
echo "pin0 $&pin0" >> compression.txt
echo "pstep $&pstep" >> compression.txt
echo "rload $&rload" >> compression.txt
echo "cycles $&cycles" >> compression.txt
.endc

.end
