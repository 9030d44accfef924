.subckt balun_hot IREF IHOT IHOTP VDD VSS

* ptat core, 1 to 8, about 14 uA at 27 c
xq1 b1 b1 VSS VSS npn13G2 Nx=1
* one Nx=8 device: the kit draws one area error per hbt, and q1 carries one
xq2 pg b1 e2 VSS npn13G2 Nx=8
xr1 e2 VSS VSS rppd w=1u l=17.5u
* long pmos so that the copies hold their ratio from 3.0 to 3.6 V
xmpd pg pg VDD VDD sg13_hv_pmos w=8u l=10u ng=1
xmp1 b1 pg VDD VDD sg13_hv_pmos w=8u l=10u ng=1
* start-up, about 2 uA from the reference, which also keeps every hbt
* conducting; the core has a second state at zero current
xmst pg IREF VSS VSS sg13_hv_nmos w=1u l=10u ng=1

* ptat voltage, 20 times the core's resistor, 1.35 V at 27 c
xmp2 vp pg VDD VDD sg13_hv_pmos w=8u l=10u ng=1
xr2 vp VSS VSS rppd w=1u l=350u

* ptat voltage less vbe, over poly, less the core current
* the difference crosses zero near 40 c, and the pmos diode carries it only when
* it is positive, so the outputs are zero at and below room temperature
xq3 c3 vp e3 VSS npn13G2 Nx=1
xr3 e3 VSS VSS rppd w=1u l=170u
xmsub c3 pg VDD VDD sg13_hv_pmos w=8u l=10u ng=1
* q3's collector sits a pmos gate voltage under VDD, 0.4 V over its base at 3.0 V, 85 c
xmy c3 c3 VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* outputs, 27 uA to the tail replica and 19 uA to the pair replica at 85 c
xmo1 IHOT c3 VDD VDD sg13_hv_pmos w=40u l=4u ng=1
xmo2 IHOTP c3 VDD VDD sg13_hv_pmos w=28u l=4u ng=1
.ends balun_hot
