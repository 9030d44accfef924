.subckt balun_core RFIN DP DN BALP BALN VBCG VBCS VBCAS VBCSC VBOC VBOUT VBTAIL VBSRC VDD VSS

* input
* 20 pF dc block, bottom plate on rfin so that its substrate capacitance sits on the 50 ohm side
xcin in RFIN cap_cmim w=115.5u l=115.5u
* 1 kohm keeps the input resistive below the band
xrsh RFIN VSS VSS rppd w=1u l=3.6u
* 3.9 mA sink, wide for 0.3 V vdsat under the 0.53 V input node
xmsrc in VBSRC VSS VSS sg13_hv_nmos w=300u l=0.6u ng=30

* common-gate path
* gm + gmb near 21 mS at 3.9 mA sets the match with rsh
xmcg cgd VBCG in VSS sg13_hv_nmos w=150u l=0.45u ng=30
xmcgc BALP VBCAS cgd VSS sg13_hv_nmos w=100u l=0.45u ng=20
* 80 fF equalises the cascode-node pole with the common-source path
xceq cgd VSS cap_cmim w=7.3u l=7.3u
* 250 ohm, about 1 V of drop leaves the cascode in saturation at 3.0 V
xrlp VDD BALP VSS rppd w=4u l=3.6u

* common-source path
* 3 pF, k = cs/(cs + cin) near 0.87
xcs in gcs cap_cmim w=44.7u l=44.7u
* 10 kohm gate feed, corner near 5 MHz with cs
xrcs gcs VBCS VSS rppd w=0.5u l=19u
* gm k matches (1 + eta) gm of mcg
xmcs csd gcs VSS VSS sg13_hv_nmos w=240u l=0.45u ng=48
xmcsc BALN VBCSC csd VSS sg13_hv_nmos w=100u l=0.45u ng=20
xrln VDD BALN VSS rppd w=4u l=3.6u

* coupling to the output pair
* 6 pF, 0.9 of the balun swing reaches the gates
xccp BALP GP cap_cmim w=63.2u l=63.2u
xccn BALN GN cap_cmim w=63.2u l=63.2u
* common-mode damping, 2 kohm from each gate to the decoupled vbout
xrdp GP VBOUT VSS rppd w=1u l=7.44u
xrdn GN VBOUT VSS rppd w=1u l=7.44u

* output pair
xmop sp GP tail VSS sg13_hv_nmos w=300u l=0.45u ng=30
xmon sn GN tail VSS sg13_hv_nmos w=300u l=0.45u ng=30
* l 0.6 um for 3.3 V gate to drain, wide for low vdsat at the trough
xmopc DP VBOC sp VSS sg13_hv_nmos w=600u l=0.6u ng=60
xmonc DN VBOC sn VSS sg13_hv_nmos w=600u l=0.6u ng=60
* 34 mA tail, wide for low vdsat since it carries only common mode
xmtail tail VBTAIL VSS VSS sg13_hv_nmos w=1600u l=0.6u ng=160

* drain tuning
xcdp DP VSS cap_cmim w=12u l=12u
xcdn DN VSS cap_cmim w=12u l=12u

* stability network
* 5 kohm and 6 fF from drain to gate, light so that it costs little gain in the band
xrfp DP fbp VSS rppd w=1u l=19u
xcfp fbp GP cap_cmim w=2u l=2u
xrfn DN fbn VSS rppd w=1u l=19u
xcfn fbn GN cap_cmim w=2u l=2u

* bias decoupling, 2.4 pF a line
xdcg VBCG VSS cap_cmim w=40u l=40u
xdcs VBCS VSS cap_cmim w=40u l=40u
xdsrc VBSRC VSS cap_cmim w=40u l=40u
xdcas VBCAS VSS cap_cmim w=40u l=40u
xdcsc VBCSC VSS cap_cmim w=40u l=40u
xdoc VBOC VSS cap_cmim w=40u l=40u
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
