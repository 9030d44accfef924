.subckt balun_bias IREF VBCG VBCS VBCAS VBCSC VBOC VBOCF VBOUT VBTAIL VBREF VBSRC VDD VSS

* reference and pmos master, 25 uA unit
* 1 um nmos fingers throughout to avoid narrow-width error
xmnr IREF IREF VSS VSS sg13_hv_nmos w=4u l=1u ng=4
xmn1 pm IREF VSS VSS sg13_hv_nmos w=1u l=1u ng=1
* 1.6 uA/um, so a copy stays saturated with 0.2 V across it under vboc at 3.0 V
xmpr pm pm VDD VDD sg13_hv_pmos w=16u l=1u ng=8

* tail, 128 uA in one 10 um finger, 1/280 of mtail
* balun_hot adds to it above about 40 c and balun_knee takes from it above the knee
xmp1 VBTAIL pm VDD VDD sg13_hv_pmos w=82u l=1u ng=41
xmt VBTAIL VBTAIL VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1

* input sink, 130 uA in one 10 um finger, 1/30 of msrc
xmp2 VBSRC pm VDD VDD sg13_hv_pmos w=84u l=1u ng=42
xms VBSRC VBSRC VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1

* common-gate replica at the density of mcg
* 5.2 kohm puts its source, and the input node, near 0.53 V
xmp4 VBCG pm VDD VDD sg13_hv_pmos w=64u l=1u ng=32
xmg VBCG VBCG rg VSS sg13_hv_nmos w=3.75u l=0.45u ng=1
xrg rg VSS VSS rppd w=0.5u l=10u

* common-source stack, 81 uA in one 5 um finger of mcs under a replica of mcsc
* mcs then works at the drain voltage of its own replica, vbcs
xmp3 VBCSC pm VDD VDD sg13_hv_pmos w=52u l=1u ng=26
xmcscr VBCSC VBCSC VBCS VSS sg13_hv_nmos w=2.2u l=0.45u ng=1
xmcsr VBCS VBCS VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1

* output pair replica at the density of mop
* the level diode sets the tail node near 0.6 V and follows the threshold
* 4 units in, 1 unit leaves through the pmos level diode
* balun_hot adds a share at 85 c that keeps this stack at mop's density
xmp5 VBREF pm VDD VDD sg13_hv_pmos w=64u l=1u ng=32
* 1.35 um at the remaining 77 uA, mop's 57 uA/um
xmo VBREF VBREF ro VSS sg13_hv_nmos w=1.35u l=0.45u ng=1
* 220 um sets the tail node about 0.1 V lower than mop alone needs, which the
* 2800 um tail can spare and which mop needs when the hot share raises its current
xmlo ro ro VSS VSS sg13_hv_nmos w=220u l=0.45u ng=22

* vbout follower
* the coupling capacitors hand vbout a common-mode step at every change of
* drive, so vbout is a pmos follower of the replica, not the replica's own node
* level diode, 36 um against the follower's 160 um: at a quarter of its current it runs
* 1.1 times denser, which takes out the follower's offset of about 10 mV at ss_hot
xmpl vbg vbg VBREF VBREF sg13_hv_pmos w=36u l=1u ng=18
* one 25 uA unit from iref
xmnl vbg IREF VSS VSS sg13_hv_nmos w=1u l=1u ng=1
* 4 units, 102 uA
xmpfs VBOUT pm VDD VDD sg13_hv_pmos w=64u l=1u ng=32
* 160 um keeps 102 uA in weak inversion, about 350 ohm; well on its source as in the diode
xmpf VSS vbg VBOUT VBOUT sg13_hv_pmos w=160u l=1u ng=80

* balun cascode, replica of mcgc on a level diode
* level sized so that mcg and mcgc share the headroom at 3.0 V
xmp6 VBCAS pm VDD VDD sg13_hv_pmos w=64u l=1u ng=32
xmcgcr VBCAS VBCAS lcas VSS sg13_hv_nmos w=2.5u l=0.45u ng=1
xmlcas lcas lcas VSS VSS sg13_hv_nmos w=2.3u l=0.45u ng=1

* output cascode floor, replica of mopc on a level diode
* the level diode runs dense, so its overdrive grows at the hot and slow
* corners as the saturation voltages of mop and the tail do
* 205 uA, twice the unit, to halve the floor's impedance under the lift
xmp7 VBOCF pm VDD VDD sg13_hv_pmos w=128u l=1u ng=64
xmocr VBOCF VBOCF loc VSS sg13_hv_nmos w=7u l=0.6u ng=2
xmloc loc loc VSS VSS sg13_hv_nmos w=3.2u l=0.45u ng=2

* supply lift over the floor
* balun_knee passes its lift current from VBOC to VBOCF through this resistor,
* so the floor's replica keeps its own current
* 2.15 kohm, so that VBOC settles within a step of the compression testbench
xrlift VBOC VBOCF VSS rppd w=2u l=16.6u
.ends balun_bias
