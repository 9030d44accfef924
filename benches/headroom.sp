balun driver headroom of the signal-path devices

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

* vds and the saturation voltage vdss are operating-point outputs of the psp103
* instance inside the kit's subcircuit, and ngspice saves them at every time point
.save @n.xdut.xcore.xmsrc.nsg13_hv_nmos[vds] @n.xdut.xcore.xmsrc.nsg13_hv_nmos[vdss]
.save @n.xdut.xcore.xmcg.nsg13_hv_nmos[vds] @n.xdut.xcore.xmcg.nsg13_hv_nmos[vdss]
.save @n.xdut.xcore.xmcgc.nsg13_hv_nmos[vds] @n.xdut.xcore.xmcgc.nsg13_hv_nmos[vdss]
.save @n.xdut.xcore.xmcs.nsg13_hv_nmos[vds] @n.xdut.xcore.xmcs.nsg13_hv_nmos[vdss]
.save @n.xdut.xcore.xmcsc.nsg13_hv_nmos[vds] @n.xdut.xcore.xmcsc.nsg13_hv_nmos[vdss]
.save @n.xdut.xcore.xmtail.nsg13_hv_nmos[vds] @n.xdut.xcore.xmtail.nsg13_hv_nmos[vdss]
.save @n.xdut.xcore.xmop.nsg13_hv_nmos[vds] @n.xdut.xcore.xmop.nsg13_hv_nmos[vdss]
.save @n.xdut.xcore.xmon.nsg13_hv_nmos[vds] @n.xdut.xcore.xmon.nsg13_hv_nmos[vdss]
.save @n.xdut.xcore.xmopc.nsg13_hv_nmos[vds] @n.xdut.xcore.xmopc.nsg13_hv_nmos[vdss]
.save @n.xdut.xcore.xmonc.nsg13_hv_nmos[vds] @n.xdut.xcore.xmonc.nsg13_hv_nmos[vdss]
.save v(xdut.vboc) v(iref) @n.xdut.xcore.xmtail.nsg13_hv_nmos[ids]
.tran 1n 6u

.control
run

* headroom at the end, held to 1 mV over the last 0.5 us
* {$device} is braced because ngspice would read $device.nsg13_hv_nmos as one variable name
let last = length(time) - 1
let settled = mean(time lt (time[last] - 0.5u)) * length(time)
let headroom_min_v = 1e99
let failures = 0
set smallest = none
foreach device msrc mcg mcgc mcs mcsc mtail mop mon mopc monc
  * a failed let keeps the old vector, so clear the last device's first
  let headroom = 1e99
  let spread = 1e99
  let late = 1e99
  let headroom = @n.xdut.xcore.x{$device}.nsg13_hv_nmos[vds] - @n.xdut.xcore.x{$device}.nsg13_hv_nmos[vdss]
  let spread = vecmax(headroom[settled, last]) - vecmin(headroom[settled, last])
  let late = headroom[last]
  if abs(late) > 1e30 or abs(spread) > 1e30
    echo "error: headroom_{$device}_v not measured"
    let failures = failures + 1
  else
    if spread > 1m
      echo "error: headroom_{$device}_v still moves by $&spread V over the last 0.5 us"
      let failures = failures + 1
    else
      echo "headroom_{$device}_v = $&late"
      if late < headroom_min_v
        let headroom_min_v = late
        set smallest = x{$device}
      end
    end
  end
end
* bias at the end
let vboc_v = v(xdut.vboc)[last]
let iref_v = v(iref)[last]
let tail_ma = 1000*@n.xdut.xcore.xmtail.nsg13_hv_nmos[ids][last]
foreach figure vboc_v iref_v tail_ma
  let value = $figure
  if abs(value) < 1e30
    echo "$figure = $&value"
  else
    echo "error: $figure not measured"
  end
end

if failures = 0
  echo "headroom_min_v = $&headroom_min_v"
  echo "smallest headroom: $smallest"
else
  echo "error: headroom_min_v not measured"
end
.endc

.end
