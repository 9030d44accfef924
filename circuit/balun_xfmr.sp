* balun_xfmr: lumped output transformer, winding q 10 at 1.9 GHz, coupling 0.75
* 42 nH centre-tapped primary and 28 nH secondary, about 1.22 to 1 in turns. The drains
* (about 0.45 pF each) tune the primary near 1.7 GHz, and the large primary keeps the
* transimpedance at 0.7 GHz, where the gain binds, near 70 ohm.
.subckt balun_xfmr DP DN CT OUTP OUTN VSS

* primary halves, 0.5 coupling between them
* 42 nH = 2 lh (1 + 0.5), so lh = 14 nH
lpa DP pa 14n
rpa pa CT 16.7
lpb CT pb 14n
rpb pb DN 16.7

* secondary, r = 2 pi 1.9 GHz l / 10
ls OUTP sa 28n
rs sa OUTN 33.4

* each half couples 0.65 so the whole primary couples 0.75
kab lpa lpb 0.5
kas lpa ls 0.65
kbs lpb ls 0.65

* output damping, 11 ohm of salicided poly behind 50 fF of mim
xcts OUTP st cap_cmim w=5.77u l=5.77u
xrts st OUTN VSS rsil w=2u l=2u
.ends balun_xfmr
