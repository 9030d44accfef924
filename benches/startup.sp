balun driver start-up of the hbt references

.include circuit/balun_driver.sp

xdut rfin outp outn iref vdd 0 balun_driver

* supply and reference ramp together
.param tup=1u tstop=8u
vdd vdd 0 pwl(0 0 {tup} {vdd})
iref vdd iref pwl(0 0 {tup} 100u)

* idle source and load
rsrc rfin 0 50
rlp outp cm 50
rln outn cm 50
rcm cm 0 25

.save v(vdd) i(l.xdut.xxfmr.lpa) i(l.xdut.xxfmr.lpb)
.save @n.xdut.xhot.xmpd.nsg13_hv_pmos[ids]
.csparam tup={tup}
.tran 10n {tstop} 0 20n

.control
run

* each quantity settles once it stays within 1% of its final value
let ptat_ua = 1e6*abs(@n.xdut.xhot.xmpd.nsg13_hv_pmos[ids])
let tail_ma = 1000*(i(l.xdut.xxfmr.lpb) - i(l.xdut.xxfmr.lpa))
let last = length(time) - 1
let failures = 0
foreach quantity ptat_ua tail_ma
  let final = {$quantity}[last]
  echo "{$quantity}_final = $&final"
  let error = abs({$quantity}/final - 1)
  let moment = 1e99
  meas tran moment when error=0.01 fall=last
  if abs(moment) > 1e30
    echo "error: {$quantity} never settles to 1%"
    let failures = failures + 1
  else
    let settle = 1e9*(moment - tup)
    echo "{$quantity}_settle_ns = $&settle"
  end
end
.endc

.end
