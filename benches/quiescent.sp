balun driver quiescent power

.include circuit/balun_driver.sp

xdut rfin outp outn iref vdd 0 balun_driver

* supply and reference ramp together
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 100u)

* idle source and load
rsrc rfin 0 50
rlp outp cm 50
rln outn cm 50
rcm cm 0 25

.save v(vdd) i(vdd)
.tran 1n 6u

.control
run
let power = -v(vdd)*i(vdd)
let power_w = 1e99
meas tran power_w avg power from=5u to=6u
let power_mw = 1000*power_w
if abs(power_mw) < 1e30
  echo "power_mw = $&power_mw"
else
  echo "error: power_mw not measured"
end
.endc

.end
