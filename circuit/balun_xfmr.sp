.subckt balun_xfmr DP DN CT OUTP OUTN VSS

* winding loss is a top-metal dc resistance in series with r || 50 nH. the 50 nH carries
* the dc, so the half primary drops only 26 mV at 17 mA, while at rf the r sets q = 10 at
* 1.9 GHz (the 50 nH adds under 25 pH, so the coupling stays 0.75)

* primary, 24 nH across the drains, tuned near 2 GHz by about 0.49 pF on each drain
lpa DP pa 8n
rpa pa fa 1.5
rfa fa CT 12.832
lfa fa CT 50n
lpb CT pb 8n
rpb pb fb 1.5
rfb fb DN 12.832
lfb fb DN 50n

* secondary, 16 nH into the 100 ohm load
ls OUTP sa 16n
rs sa fs 2
rfs fs OUTN 17.115
lfs fs OUTN 50n

* halves of one symmetric winding, 0.75 from the whole primary to the secondary
kab lpa lpb 0.5
kas lpa ls 0.6495
kbs lpb ls 0.6495

* secondary tuning, 0.3 pF and its damping resistor
xcsec OUTP sd cap_cmim w=13.8u l=13.8u
xrsec sd OUTN VSS rsil w=2u l=2u
.ends balun_xfmr
