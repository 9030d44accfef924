output transformer driven by the drain current alone

.include circuit/balun_xfmr.sp

xdut xp xn ct outp outn 0 balun_xfmr
vct ct 0 {vdd}

* differential drain current, sensed into each end of the primary
idrive dn dp dc 0 ac 1
vsp dp xp 0
vsn dn xn 0

* 0.61 pF a drain: the core's cd, the drain of mopc and the extracted wiring
cdp dp 0 0.61p
cdn dn 0 0.61p

* tail current through the primary halves
itp dp 0 17m
itn dn 0 17m

* load
rlp outp mid 50
rln outn mid 50
rcm mid 0 25

* winding q
* The damping network stays across the secondary, so terminal impedances mix it in.
* Each winding is taken from its own branch current instead: one copy is driven on
* the secondary with the primary open, the other on the primary with the secondary open.
ipri qn qp dc 0 ac 1
xpri qp qn 0 qop 0 0 balun_xfmr
isec 0 sop dc 0 ac 1
xsec sp sn 0 sop 0 0 balun_xfmr

.control
* dc resistance from the centre tap to one drain
op
let xfmr_rdc_half_ohm = (v(ct) - v(xp))/17e-3
foreach figure xfmr_rdc_half_ohm
  let value = $figure
  if abs(value) < 1e30
    echo "$figure = $&value"
  else
    echo "error: $figure not measured"
  end
end

* band in 10 MHz steps
ac lin 151 0.7g 2.2g
let pin = real(v(xp)*conj(i(vsp)) + v(xn)*conj(i(vsn)))
let pout = (mag(v(outp) - v(mid))^2 + mag(v(outn) - v(mid))^2)/50 + mag(v(mid))^2/25
let efficiency = 100*pout/pin
let zdd = v(dp) - v(dn)
let zt = mag(v(outp) - v(outn))

* winding impedances: secondary and mutual from xsec, primary from xpri less the mutual part
let zmutual = v(sp, sn)/i(l.xsec.ls)
let zsecondary = v(sop)/i(l.xsec.ls)
let zprimary = v(qp, qn) - zmutual*i(l.xpri.ls)
let qprimary = imag(zprimary)/real(zprimary)
let qsecondary = imag(zsecondary)/real(zsecondary)

* efficiency bound that the winding qs and the coupling set
let coupling = imag(zmutual)/sqrt(imag(zprimary)*imag(zsecondary))
let coupling_q_product = coupling^2*qprimary*qsecondary
let bound = 100*coupling_q_product/(1 + sqrt(1 + coupling_q_product))^2

* at a given drain swing the load power goes as the efficiency over re(zdd)
let efficiency_per_kohm = 1000*efficiency/real(zdd)

let xfmr_eff_0g7_pct = efficiency[0]
let xfmr_eff_1g24_pct = efficiency[54]
let xfmr_eff_1g9_pct = efficiency[120]
let xfmr_eff_2g2_pct = efficiency[150]
let xfmr_bound_1g9_pct = bound[120]
let xfmr_eff_per_kohm_1g9 = efficiency_per_kohm[120]
let xfmr_zdd_re_1g9_ohm = real(zdd[120])
let xfmr_zdd_im_1g9_ohm = imag(zdd[120])
let xfmr_zt_0g7_ohm = zt[0]
let xfmr_zt_1g24_ohm = zt[54]
let xfmr_zt_1g9_ohm = zt[120]
let xfmr_zt_2g2_ohm = zt[150]
let xfmr_q_primary_0g7 = qprimary[0]
let xfmr_q_primary_1g24 = qprimary[54]
let xfmr_q_primary_1g9 = qprimary[120]
let xfmr_q_primary_2g2 = qprimary[150]
let xfmr_q_secondary_0g7 = qsecondary[0]
let xfmr_q_secondary_1g24 = qsecondary[54]
let xfmr_q_secondary_1g9 = qsecondary[120]
let xfmr_q_secondary_2g2 = qsecondary[150]
let xfmr_coupling_1g9 = coupling[120]
set figures = ( xfmr_eff_0g7_pct xfmr_eff_1g24_pct xfmr_eff_1g9_pct xfmr_eff_2g2_pct )
set figures = ( $figures xfmr_bound_1g9_pct xfmr_eff_per_kohm_1g9 xfmr_zdd_re_1g9_ohm xfmr_zdd_im_1g9_ohm )
set figures = ( $figures xfmr_zt_0g7_ohm xfmr_zt_1g24_ohm xfmr_zt_1g9_ohm xfmr_zt_2g2_ohm )
set figures = ( $figures xfmr_q_primary_0g7 xfmr_q_primary_1g24 xfmr_q_primary_1g9 xfmr_q_primary_2g2 )
set figures = ( $figures xfmr_q_secondary_0g7 xfmr_q_secondary_1g24 xfmr_q_secondary_1g9 xfmr_q_secondary_2g2 )
set figures = ( $figures xfmr_coupling_1g9 )

if abs(frequency[0] - 0.7g) > 1 | abs(frequency[54] - 1.24g) > 1 | abs(frequency[120] - 1.9g) > 1 | abs(frequency[150] - 2.2g) > 1
  echo "error: band points missed"
  foreach figure $figures
    let $figure = 1e99
  end
end
foreach figure $figures
  let value = $figure
  if abs(value) < 1e30
    echo "$figure = $&value"
  else
    echo "error: $figure not measured"
  end
end
.endc

.end
