* balun_bias: current mirror from the 100 uA reference
.subckt balun_bias IREF VBCG VBCS VBCAS VBOUT VBTAIL VBSRC VDD VSS

* reference and pmos master, 25 uA unit, 1 um fingers throughout to avoid narrow-width error
xmnr IREF IREF VSS VSS sg13_hv_nmos w=4u l=1u ng=4
xmn1 pm IREF VSS VSS sg13_hv_nmos w=1u l=1u ng=1
xmpr pm pm VDD VDD sg13_hv_pmos w=2u l=1u ng=1

* tail, 175 uA in a 5.5 um replica of the 1200 um tail
xmp1 VBTAIL pm VDD VDD sg13_hv_pmos w=14u l=1u ng=7
xmt VBTAIL VBTAIL VSS VSS sg13_hv_nmos w=5.5u l=0.6u ng=1

* input sink, 150 uA in one 10 um finger of msrc
xmp2 VBSRC pm VDD VDD sg13_hv_pmos w=12u l=1u ng=6
xms VBSRC VBSRC VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1

* common-source gate, 75 uA in a 6 um replica of mcs
xmp3 VBCS pm VDD VDD sg13_hv_pmos w=6u l=1u ng=3
xmc VBCS VBCS VSS VSS sg13_hv_nmos w=4.6u l=0.45u ng=1

* common-gate replica, one finger of mcg at 100 uA over 5 kohm puts its source at 0.5 V
xmp4 VBCG pm VDD VDD sg13_hv_pmos w=8u l=1u ng=4
xmg VBCG VBCG rg VSS sg13_hv_nmos w=5u l=0.45u ng=1
xrg rg VSS VSS rppd w=0.5u l=9.36u

* output pair replica, half a finger at 275 uA over 2 kohm sets the tail at 0.55 V
xmp5 VBOUT pm VDD VDD sg13_hv_pmos w=22u l=1u ng=11
xmo VBOUT VBOUT ro VSS sg13_hv_nmos w=5u l=0.45u ng=1
xro ro VSS VSS rppd w=0.5u l=3.6u

* cascode gate, 106 uA in 3 kohm, 0.32 V below vdd
xmn2 VBCAS IREF VSS VSS sg13_hv_nmos w=4u l=1u ng=4
xrc VDD VBCAS VSS rppd w=0.5u l=5.5u
.ends balun_bias
