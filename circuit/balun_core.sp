* balun_core: cascoded common-gate/common-source balun and cascode output pair
.subckt balun_core RFIN DP DN BALP BALN VBCG VBCS VBCAS VBOUT VBTAIL VBSRC VDD VSS

* input
* 20 pF dc block, bottom plate on rfin so that its substrate capacitance sits on the 50 ohm side
xcin in RFIN cap_cmim w=115.5u l=115.5u
* 1 kohm keeps the input resistive below the band, |s11| near 0.9 at 10 MHz
xrsh RFIN VSS VSS rppd w=1u l=3.6u
* 2.9 mA sink, 0.6 um for output resistance, vdsat 0.31 V under 0.51 V at in
xmsrc in VBSRC VSS VSS sg13_hv_nmos w=200u l=0.6u ng=20

* common-gate path
* gm + gmb of 18.6 mS at 2.9 mA sets the 50 ohm match with rsh
xmcg cgd VBCG in VSS sg13_hv_nmos w=150u l=0.45u ng=30
* 100 um cascode, 0.35 V vdsat
xmcgc BALP VBCAS cgd VSS sg13_hv_nmos w=100u l=0.45u ng=20
* 80 fF equalises the cascode-node pole with the larger mcs drain
xceq cgd VSS cap_cmim w=7.3u l=7.3u
* 300 ohm, pole near 0.9 GHz with the output pair's gate, tilts against the transformer
xrlp VDD BALP VSS rppd w=4u l=4.36u

* common-source path
* 3 pF, 5.7 times the gate of mcs with its miller part, divider k = 0.85
xcs in gcs cap_cmim w=44.7u l=44.7u
* 10 kohm gate feed, corner near 5 MHz with cs
xrcs gcs VBCS VSS rppd w=0.5u l=19u
* gm 21 mS at 3.5 mA, for gm(mcs) k = (1 + eta) gm(mcg) = 21.8 mS with eta 0.18 at 0.51 V and k 0.85
xmcs csd gcs VSS VSS sg13_hv_nmos w=240u l=0.45u ng=48
* cascode on vbcg holds the mcs drain near its replica's voltage
xmcsc BALN VBCG csd VSS sg13_hv_nmos w=100u l=0.45u ng=20
* same 300 ohm as rlp, so the two load poles match
xrln VDD BALN VSS rppd w=4u l=4.36u

* coupling to the output pair
* 6 pF, 0.9 of the balun swing reaches the gates
xccp BALP GP cap_cmim w=63.2u l=63.2u
xccn BALN GN cap_cmim w=63.2u l=63.2u
* common-mode damping, 2 kohm from each gate to the decoupled vbout
xrdp GP VBOUT VSS rppd w=1u l=7.44u
xrdn GN VBOUT VSS rppd w=1u l=7.44u

* output pair
* 17 mA a side, gm near 50 mS, 300 um keeps the gate near 0.4 pF for the balun's bandwidth
xmop sp GP tail VSS sg13_hv_nmos w=300u l=0.45u ng=30
xmon sn GN tail VSS sg13_hv_nmos w=300u l=0.45u ng=30
* l 0.6 um for 3.3 V gate to drain, wide for 0.42 V vdsat at the trough
xmopc DP VBCAS sp VSS sg13_hv_nmos w=600u l=0.6u ng=60
xmonc DN VBCAS sn VSS sg13_hv_nmos w=600u l=0.6u ng=60
* 34 mA tail, vdsat 0.41 V under 0.52 V
xmtail tail VBTAIL VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120

* stability network
* 5 kohm and 15 fF from drain to gate, acts above the band
xrfp DP fbp VSS rppd w=1u l=19u
xcfp fbp GP cap_cmim w=3.16u l=3.16u
xrfn DN fbn VSS rppd w=1u l=19u
xcfn fbn GN cap_cmim w=3.16u l=3.16u

* bias decoupling, 2.4 pF a line
xdcg VBCG VSS cap_cmim w=40u l=40u
xdcs VBCS VSS cap_cmim w=40u l=40u
xdsrc VBSRC VSS cap_cmim w=40u l=40u
xdcas VBCAS VSS cap_cmim w=40u l=40u
xdout VBOUT VSS cap_cmim w=40u l=40u
xdtail VBTAIL VSS cap_cmim w=40u l=40u

* estimated wire capacitance, schematic only, removed once the core is extracted
cwin in VSS 20f
cwgcs gcs VSS 10f
cwbalp BALP VSS 20f
cwbaln BALN VSS 20f
cwgp GP VSS 15f
cwgn GN VSS 15f
cwdp DP VSS 30f
cwdn DN VSS 30f
cwtail tail VSS 20f
.ends balun_core
