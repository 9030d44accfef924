* balun_xfmr: lumped output transformer, winding q 10 at 1.9 GHz, coupling 0.75
* 26 nH centre-tapped primary and 17 nH secondary, about 1.24 to 1 in turns. The drains
* (about 0.45 pF each) tune the primary near 2.1 GHz, and the large primary keeps 43 ohm
* of transimpedance at 0.7 GHz where the gain binds.
.subckt balun_xfmr DP DN CT OUTP OUTN VSS

* primary halves, 0.5 coupling between them
* 26 nH = 2 lh (1 + 0.5), so lh = 8.67 nH
lpa DP pa 8.67n
rpa pa CT 10.35
lpb CT pb 8.67n
rpb pb DN 10.35

* secondary, r = 2 pi 1.9 GHz l / 10
ls OUTP sa 17n
rs sa OUTN 20.3

* each half couples 0.65 so the whole primary couples 0.75
kab lpa lpb 0.5
kas lpa ls 0.65
kbs lpb ls 0.65

* output damping, 11 ohm of salicided poly behind 50 fF of mim
xcts OUTP st cap_cmim w=5.77u l=5.77u
xrts st OUTN VSS rsil w=2u l=2u
.ends balun_xfmr
