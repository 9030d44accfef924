balun driver burst recovery

.include circuit/balun_driver.sp

xdut rfin outp outn iref vdd 0 balun_driver

vdd vdd 0 {vdd}
iref vdd iref 100u

* load
rlp outp cm 50
rln outn cm 50
rcm cm 0 25

* 76-period burst with three-period edges, ending on a zero crossing at tend
.param freq=1.9g pav=-20 ton=10n tend=50n edge={3/freq} from=10n to=100n cycles=8
.param amplitude={sqrt(0.4*pow(10, pav/10))} tstop={tend + to + 10n}
.func rise(t) {min(1, max(0, (t - ton)/edge))}
.func fall(t) {min(1, max(0, 1 - (t - tend)/edge))}
bsrc src 0 v=amplitude*rise(time)*fall(time)*sin(2*pi*freq*(time - ton))
rsrc src rfin 50

.save v(outp) v(outn)
.csparam freq={freq} tend={tend} from={from} to={to} cycles={cycles}
.tran {1/freq/64} {tstop}

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
run
let vout = v(outp) - v(outn)
wrdata burst.dat vout
echo "freq $&freq" > burst.txt
echo "tend $&tend" >> burst.txt
echo "from $&from" >> burst.txt
echo "to $&to" >> burst.txt
echo "cycles $&cycles" >> burst.txt
.endc

.end
