.subckt balun_knee VDD VSS ICUT ILIFT ILIFTR

* supply divider
* knee = tap's balance voltage x (1 + (r1a + r1b)/r2); above it the sink
* takes (VDD - knee)/(r1a + r1b), 7.7 uA/V
xr1a VDD filter VSS rppd w=1u l=300u
xr1b filter tap VSS rppd w=1u l=200u
* knee trim, 1 um longer lowers it by 8 mV
xr2 tap VSS VSS rppd w=1u l=267u
* 4.7 pF against r1a parallel r1b, 146 ns
xcf1 filter VSS cap_cmim w=28u l=28u
xcf2 filter VSS cap_cmim w=28u l=28u
xcf3 filter VSS cap_cmim w=28u l=28u
xcf4 filter VSS cap_cmim w=28u l=28u

* bandgap comparator
* a brokaw pair with its bases on tap is balanced only when tap sits at the
* bandgap voltage, so it is the reference and the error amplifier at once, and
* it cannot rest without current while the divider is powered
* the kit draws one area error per hbt whatever its Nx, so the count sets the
* spread: 8 a side, knee sigma about 19 mV at tt; each pair of devices costs
* transient time in every testbench
xunit1 unit tap emitter VSS npn13G2 Nx=1
xunit2 unit tap emitter VSS npn13G2 Nx=1
xunit3 unit tap emitter VSS npn13G2 Nx=1
xunit4 unit tap emitter VSS npn13G2 Nx=1
xunit5 unit tap emitter VSS npn13G2 Nx=1
xunit6 unit tap emitter VSS npn13G2 Nx=1
xunit7 unit tap emitter VSS npn13G2 Nx=1
xunit8 unit tap emitter VSS npn13G2 Nx=1
xwide1 wide tap ptat VSS npn13G2 Nx=10
xwide2 wide tap ptat VSS npn13G2 Nx=10
xwide3 wide tap ptat VSS npn13G2 Nx=10
xwide4 wide tap ptat VSS npn13G2 Nx=10
xwide5 wide tap ptat VSS npn13G2 Nx=10
xwide6 wide tap ptat VSS npn13G2 Nx=10
xwide7 wide tap ptat VSS npn13G2 Nx=10
xwide8 wide tap ptat VSS npn13G2 Nx=10
* 1 uA in the wide side at 27 C, 8 uA in the unit side
xrptat ptat emitter VSS rppd w=1u l=440u
* flat over temperature, tap balances at 1.061 V
xremitter emitter VSS VSS rppd w=1u l=166u

* collector cascodes
* gates follow tap rather than a divider tap: a supply step on the gates
* charges the wide collectors through the mirror and holds the loop for 2 us
xmcw wide cascode mirror VSS sg13_hv_nmos w=4u l=1u ng=1
xmpf VSS tap cascode cascode sg13_hv_pmos w=8u l=1u ng=2
* the unit side's follower runs from the mirror, so at power-up the unit
* devices cannot pull out down before xmpo sources
xmcu unit cascode_unit out VSS sg13_hv_nmos w=8u l=1u ng=2
xmpfu VSS tap cascode_unit cascode_unit sg13_hv_pmos w=8u l=1u ng=2

* mirror load, 1 to 8
* long for matching, 1 % of ratio error moves tap by 4.7 mV
xmpm mirror mirror VDD VDD sg13_hv_pmos w=2u l=14u ng=1
xmpo out mirror VDD VDD sg13_hv_pmos w=16u l=14u ng=8
xmpu cascode_unit mirror VDD VDD sg13_hv_pmos w=2u l=14u ng=1
* dominant pole, to VDD so that supply ripple does not reach the sink
xcout out VDD cap_cmim w=16u l=16u
* below the knee out would rise to VDD; held instead near the sink threshold to
* shorten the slew through the knee, and drained into filter rather than ground
* so that its oxide never sees the supply while mirror is still unbiased
xmcl filter mirror out VDD sg13_hv_pmos w=2u l=1u ng=1

* bias branch
* own emitter resistor, so that this hbt does not move the balance of the pair
xbias1 bias_collector tap bias_emitter VSS npn13G2 Nx=1
* clamp: 2 uA at 27 C, ICUT clamps at about 18 times this and rises with it over temperature
xrbias bias_emitter VSS VSS rppd w=0.5u l=373u
xmcb bias_collector filter bias VSS sg13_hv_nmos w=2u l=1u ng=1
xmpb bias bias VDD VDD sg13_hv_pmos w=2u l=12u ng=1
xmpr reference bias VDD VDD sg13_hv_pmos w=2u l=12u ng=1
xmpc cascode bias VDD VDD sg13_hv_pmos w=2u l=12u ng=1
* the sink draws at most twice this 8 uA, so it cannot pull tap below the hbts'
* turn-on and hold the comparator off while the supply comes up
xmplim limit bias VDD VDD sg13_hv_pmos w=8u l=12u ng=4

* sink
* the level diode keeps xmp off under the clamp on out at ff, 85 C
xmpl level level limit limit sg13_hv_pmos w=4u l=2u ng=1
xmp sense out level level sg13_hv_pmos w=4u l=2u ng=1
xmn0 sense sense VSS VSS sg13_hv_nmos w=4u l=2u ng=2
* twice the sense diode
xms tap sense VSS VSS sg13_hv_nmos w=8u l=2u ng=4

* copies
* cascoded so that the copy works near the drain voltage of the sense diode
xmn1 lift_copy sense VSS VSS sg13_hv_nmos w=64u l=2u ng=32
xmn1c lift reference lift_copy VSS sg13_hv_nmos w=32u l=1u ng=16
* 16 times the sense diode, so that lift settles in about 20 ns at 3.3 V
xmpd lift lift VDD VDD sg13_hv_pmos w=128u l=1u ng=32
* 170 times the sense diode, 650 uA/V through 2.15 kohm; as sparse as before,
* so it stays saturated with VBOC 0.1 V under VDD
xmplo ILIFT lift VDD VDD sg13_hv_pmos w=1360u l=1u ng=340
* return copy from its own diode, 5% under 170 for xmplo's short drain voltage,
* so that it returns what ILIFT gives to within 1% at 3.3 and 3.6 V
xmpret ret lift VDD VDD sg13_hv_pmos w=128u l=1u ng=32
xmnret ret ret VSS VSS sg13_hv_nmos w=32u l=1u ng=16
xmnr iliftr_copy ret VSS VSS sg13_hv_nmos w=324u l=1u ng=162
xmnrc ILIFTR reference iliftr_copy VSS sg13_hv_nmos w=324u l=1u ng=162
* slope: 7.5 times the sense diode here and 3.7 times in xmco, about 105 uA/V,
* a fifth of the tail replica's 128 uA at 3.3 V
xmp3 chain lift VDD VDD sg13_hv_pmos w=60u l=1u ng=15

* cut clamp
* xmlim over xmcut copies the reference stack, so the chain carries the lesser
* of xmp3's current and about five times the reference, which caps the cut
* near 28% of the tail from about 3.45 V up
xmlim chain reference cut VSS sg13_hv_nmos w=8u l=1u ng=4
xmcut cut cut VSS VSS sg13_hv_nmos w=12u l=1u ng=6
* saturated with its drain at 0.65 V
xmco ICUT cut VSS VSS sg13_hv_nmos w=44u l=1u ng=22
xmrl reference reference reference_foot VSS sg13_hv_nmos w=2u l=1u ng=1
xmr2 reference_foot reference_foot VSS VSS sg13_hv_nmos w=2u l=1u ng=1
.ends balun_knee
