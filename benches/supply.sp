balun driver bias against the supply

.include circuit/balun_driver.sp

xdut rfin outp outn iref vdd 0 balun_driver

* power-up to 2.9 V, then a ramp to 3.7 V slow against the knee's 250 ns filter
.param vlow=2.9 vhigh=3.7 tup=1u thold=4u tramp=40u tstop={tup + thold + tramp}
vdd vdd 0 pwl(0 0 {tup} {vlow} {tup + thold} {vlow} {tstop} {vhigh})
iref vdd iref pwl(0 0 {tup} 100u)

* idle source and load
rsrc rfin 0 50
rlp outp cm 50
rln outn cm 50
rcm cm 0 25

.save v(vdd) v(xdut.vboc) v(xdut.vbocf) i(l.xdut.xxfmr.lpa) i(l.xdut.xxfmr.lpb)
.save @n.xdut.xbias.xmt.nsg13_hv_nmos[ids] @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids] @n.xdut.xhot.xmo1.nsg13_hv_pmos[ids]
.csparam corner_vdd={vdd} ramp_start={tup + thold}
.tran 10n {tstop} 0 50n

.control
run

* tail from the primary's dc, the centre tap feeding both halves
let tail_ma = 1000*(i(l.xdut.xxfmr.lpb) - i(l.xdut.xxfmr.lpa))
let lift_mv = 1000*(v(xdut.vboc) - v(xdut.vbocf))
* share of the tail replica's feed that the knee takes
let feed = abs(@n.xdut.xbias.xmp1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xhot.xmo1.nsg13_hv_pmos[ids])
let cut_pct = 100*(1 - abs(@n.xdut.xbias.xmt.nsg13_hv_nmos[ids])/(feed + 1e-12))
let vboc = v(xdut.vboc)

* values at 3.0, 3.3 and 3.6 V and at the corner's own supply
let moment = 1e99
meas tran moment when v(vdd)=3.0 rise=1 from=$&ramp_start
foreach figure tail_ma lift_mv cut_pct vboc
  let value = 1e99
  if abs(moment) < 1e30
    meas tran value find $figure at=$&moment
  end
  if abs(value) < 1e30
    echo "{$figure}_3v0 = $&value"
  else
    echo "error: {$figure}_3v0 not measured"
  end
end

let moment = 1e99
meas tran moment when v(vdd)=3.3 rise=1 from=$&ramp_start
foreach figure tail_ma lift_mv cut_pct vboc
  let value = 1e99
  if abs(moment) < 1e30
    meas tran value find $figure at=$&moment
  end
  if abs(value) < 1e30
    echo "{$figure}_3v3 = $&value"
  else
    echo "error: {$figure}_3v3 not measured"
  end
end

let moment = 1e99
meas tran moment when v(vdd)=3.6 rise=1 from=$&ramp_start
foreach figure tail_ma lift_mv cut_pct vboc
  let value = 1e99
  if abs(moment) < 1e30
    meas tran value find $figure at=$&moment
  end
  if abs(value) < 1e30
    echo "{$figure}_3v6 = $&value"
  else
    echo "error: {$figure}_3v6 not measured"
  end
end

let moment = 1e99
meas tran moment when v(vdd)=$&corner_vdd rise=1 from=$&ramp_start
foreach figure tail_ma lift_mv cut_pct vboc
  let value = 1e99
  if abs(moment) < 1e30
    meas tran value find $figure at=$&moment
  end
  if abs(value) < 1e30
    echo "{$figure}_corner = $&value"
  else
    echo "error: {$figure}_corner not measured"
  end
end

* knee and slope of the lift, from its straight line between 3.3 and 3.6 V
let t33 = 1e99
let t36 = 1e99
meas tran t33 when v(vdd)=3.3 rise=1 from=$&ramp_start
meas tran t36 when v(vdd)=3.6 rise=1 from=$&ramp_start
let lift33 = 1e99
let lift36 = 1e99
meas tran lift33 find lift_mv at=t33
meas tran lift36 find lift_mv at=t36
if abs(lift33) < 1e30 and abs(lift36) < 1e30 and lift36 > lift33
  let beta = (lift36 - lift33)/1000/0.3
  let knee_v = 3.3 - lift33/1000/beta
  echo "beta = $&beta"
  echo "knee_v = $&knee_v"
else
  echo "error: knee_v not measured"
end

* the rows at 3.0 V
let tail_change_3v0_pct = 1e99
let vboc_lift_3v0_mv = 1e99
meas tran tail_change_3v0_pct find cut_pct when v(vdd)=3.0 rise=1 from=$&ramp_start
meas tran vboc_lift_3v0_mv find lift_mv when v(vdd)=3.0 rise=1 from=$&ramp_start
foreach figure tail_change_3v0_pct vboc_lift_3v0_mv
  let value = $figure
  if abs(value) < 1e30
    echo "$figure = $&value"
  else
    echo "error: $figure not measured"
  end
end
.endc

.end
