balun driver gain through supply steps with a tone running

.include circuit/balun_driver.sp

xdut rfin outp outn iref vdd 0 balun_driver

* 3.3 V from the operating point, 100 ns steps to 3.6 V and then to 3.0 V
.param t1=0.5u t2=2.5u tedge=100n tstop=4.5u
vdd vdd 0 pwl(0 3.3 {t1} 3.3 {t1 + tedge} 3.6 {t2} 3.6 {t2 + tedge} 3.0 {tstop} 3.0)
iref vdd iref 100u

* load
rlp outp cm 50
rln outn cm 50
rcm cm 0 25

* tone, 5 dB under the compression point at tt
.param freq=1.9g pav=-10
.param amplitude={sqrt(0.4*pow(10, pav/10))} period={1/freq}
bsrc src 0 v=amplitude*sin(2*pi*freq*time)
rsrc src rfin 50

.save v(outp) v(outn) v(vdd)
.csparam period={period} amplitude={amplitude} tstop={tstop}
* about 50 points a period, as in the function testbench
.options trtol=1
.tran 1n {tstop}

.control
run
let vout = v(outp) - v(outn)
* transducer gain over the 8 periods before each moment, every 50 ns
let moment = 0.1u
while moment < tstop + 1n
  let swing = 0
  let start = moment - 8*period
  meas tran swing pp vout from=$&start to=$&moment
  let gain = 10*log10((swing/2)^2/200/(amplitude^2/400))
  let supply = 0
  meas tran supply find v(vdd) at=$&moment
  let microseconds = moment*1e6
  echo "step_table $&microseconds $&supply $&gain"
  let moment = moment + 50n
end
.endc

.end
