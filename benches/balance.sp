balun driver amplitude and phase balance

.include circuit/balun_driver.sp

xdut rfin outp outn iref vdd 0 balun_driver

vdd vdd 0 {vdd}
iref vdd iref 100u

vsrc src 0 dc 0 ac 1
rsrc src rfin 50

* load
rlp outp cm 50
rln outn cm 50
rcm cm 0 25

.save v(xdut.balp) v(xdut.baln)

.control
ac lin 151 0.7g 2.2g

* the phase of -balp/baln is the departure from 180 degrees, already wrapped
let ratio = v(xdut.balp)/v(xdut.baln)
let amplitude_error_db = vecmax(abs(db(ratio)))
let phase_error_deg = vecmax(abs(ph(-ratio)))*180/pi
foreach figure amplitude_error_db phase_error_deg
  let value = $figure
  if abs(value) < 1e30
    echo "$figure = $&value"
  else
    echo "error: $figure not measured"
  end
end
.endc

.end
