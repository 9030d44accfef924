balun driver function after power-up

.include circuit/balun_driver.sp

xdut rfin outp outn iref vdd 0 balun_driver

* supply and reference ramp together
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 100u)

* load
rlp outp cm 50
rln outn cm 50
rcm cm 0 25

* tone, faded in over 19 periods once the bias and the supply knee have settled,
* which takes up to about 3 us after the ramp
.param freq=1.9g pav=-25 rload=100 ton=5u ramp=10n from={ton + 40n} to={ton + 60n}
.param amplitude={sqrt(0.4*pow(10, pav/10))}
venv envelope 0 pwl(0 0 {ton} 0 {ton + ramp} 1)
bsrc src 0 v=amplitude*v(envelope)*sin(2*pi*freq*(time - ton))
rsrc src rfin 50

.save v(outp) v(outn)
.csparam freq={freq} pav={pav} rload={rload} from={from} to={to}
* tight truncation control puts about 50 points a period on the tone and lets the
* quiet supply ramp take long steps. A fixed small tmax costs ten times the cpu.
.options trtol=1
.tran 1n {to}

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
run
let vout = v(outp) - v(outn)
wrdata function.dat vout
echo "freq $&freq" > function.txt
echo "from $&from" >> function.txt
echo "to $&to" >> function.txt
echo "pav $&pav" >> function.txt
echo "rload $&rload" >> function.txt
.endc

.end
