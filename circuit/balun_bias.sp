.subckt balun_bias IREF VBCG VBCS VBCAS VBCSC VBOC VBOUT VBTAIL VBSRC VDD VSS

* reference and pmos master, 25 uA unit
* 1 um nmos fingers throughout to avoid narrow-width error
xmnr IREF IREF VSS VSS sg13_hv_nmos w=4u l=1u ng=4
xmn1 pm IREF VSS VSS sg13_hv_nmos w=1u l=1u ng=1
* 3 uA/um, so a 100 uA copy saturates with 0.25 V across it under vboc
xmpr pm pm VDD VDD sg13_hv_pmos w=8u l=1u ng=4

* tail, 100 uA in a replica at the tail's density
xmp1 VBTAIL pm VDD VDD sg13_hv_pmos w=32u l=1u ng=16
xmt VBTAIL VBTAIL VSS VSS sg13_hv_nmos w=4.6u l=0.6u ng=1

* input sink, 100 uA at the density of msrc
xmp2 VBSRC pm VDD VDD sg13_hv_pmos w=32u l=1u ng=16
xms VBSRC VBSRC VSS VSS sg13_hv_nmos w=7.5u l=0.6u ng=1

* common-gate replica at the density of mcg
* 5.2 kohm puts its source, and the input node, near 0.53 V
xmp4 VBCG pm VDD VDD sg13_hv_pmos w=32u l=1u ng=16
xmg VBCG VBCG rg VSS sg13_hv_nmos w=3.75u l=0.45u ng=1
xrg rg VSS VSS rppd w=0.5u l=10u

* common-source stack, replicas of mcs and mcsc
* mcs sees the drain voltage of its own replica, vbcs
xmp3 VBCSC pm VDD VDD sg13_hv_pmos w=32u l=1u ng=16
xmcscr VBCSC VBCSC VBCS VSS sg13_hv_nmos w=2.2u l=0.45u ng=1
xmcsr VBCS VBCS VSS VSS sg13_hv_nmos w=6.7u l=0.45u ng=1

* output pair replica at the density of mop
* 5.2 kohm sets the tail node near 0.5 V
xmp5 VBOUT pm VDD VDD sg13_hv_pmos w=32u l=1u ng=16
xmo VBOUT VBOUT ro VSS sg13_hv_nmos w=1.8u l=0.45u ng=1
xro ro VSS VSS rppd w=0.5u l=10u

* balun cascode, replica of mcgc on a level diode
* level near 1.15 V keeps mcg about 0.3 V above saturation
xmp6 VBCAS pm VDD VDD sg13_hv_pmos w=32u l=1u ng=16
xmcgcr VBCAS VBCAS lcas VSS sg13_hv_nmos w=2.5u l=0.45u ng=1
xmlcas lcas lcas VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* output cascode, replica of mopc on a level diode
* the level stands for the tail and mop at 0.15 V above saturation, and
* rises with the threshold and the overdrive at the slow and hot corners
xmp7 VBOC pm VDD VDD sg13_hv_pmos w=32u l=1u ng=16
xmocr VBOC VBOC loc VSS sg13_hv_nmos w=3.5u l=0.6u ng=1
xmloc loc loc VSS VSS sg13_hv_nmos w=2.4u l=0.45u ng=1
.ends balun_bias
