.subckt balun_core RFIN DP DN BALP BALN VBCG VBCS VBCAS VBCSC VBOC VBOUT VBTAIL VBSRC VDD VSS

* input
* mim units are at most 30 um square, the largest the layout generator draws
* 20.6 pF dc block in 30 um units, bottom plates on rfin so that their substrate capacitance sits on the 50 ohm side
xcin1 in RFIN cap_cmim w=30u l=30u
xcin2 in RFIN cap_cmim w=30u l=30u
xcin3 in RFIN cap_cmim w=30u l=30u
xcin4 in RFIN cap_cmim w=30u l=30u
xcin5 in RFIN cap_cmim w=30u l=30u
xcin6 in RFIN cap_cmim w=30u l=30u
xcin7 in RFIN cap_cmim w=30u l=30u
xcin8 in RFIN cap_cmim w=30u l=30u
xcin9 in RFIN cap_cmim w=30u l=30u
xcin10 in RFIN cap_cmim w=30u l=30u
xcin11 in RFIN cap_cmim w=30u l=30u
xcin12 in RFIN cap_cmim w=30u l=30u
xcin13 in RFIN cap_cmim w=30u l=30u
xcin14 in RFIN cap_cmim w=30u l=30u
xcin15 in RFIN cap_cmim w=30u l=30u
* 1 kohm keeps the input resistive below the band
xrsh RFIN VSS VSS rppd w=1u l=3.6u
* 3.9 mA sink, wide for 0.3 V vdsat under the 0.53 V input node
xmsrc in VBSRC VSS VSS sg13_hv_nmos w=300u l=0.6u ng=30

* common-gate path
* gm + gmb near 21 mS at 3.9 mA sets the match with rsh
xmcg cgd VBCG in VSS sg13_hv_nmos w=150u l=0.45u ng=30
* 100 um cascode, 0.35 V vdsat
xmcgc BALP VBCAS cgd VSS sg13_hv_nmos w=100u l=0.45u ng=20
* 80 fF equalises the cascode-node pole with the common-source path
xceq cgd VSS cap_cmim w=7.3u l=7.3u
* about 275 ohm, 1.1 V of drop, the most that leaves mcgc in saturation at ss_hot
xrlp VDD BALP VSS rppd w=4u l=4.0u

* common-source path
* 2.75 pF, k = cs/(cs + cin) near 0.86
* the bottom plates on gcs add about 50 fF to the gate in the layout
xcs1 in gcs cap_cmim w=30u l=30u
xcs2 in gcs cap_cmim w=30u l=30u
* 3.3 kohm gate feed, about 10 ns with cs so that the gate level recovers
* quickly from the input node's shift under drive
xrcs gcs VBCS VSS rppd w=0.5u l=6.2u
* gm k matches (1 + eta) gm of mcg
xmcs csd gcs VSS VSS sg13_hv_nmos w=235u l=0.45u ng=47
* same cascode as the common-gate path
xmcsc BALN VBCSC csd VSS sg13_hv_nmos w=100u l=0.45u ng=20
xrln VDD BALN VSS rppd w=4u l=4.0u

* coupling to the output pair
* 5.5 pF a side
xccp1 BALP GP cap_cmim w=30u l=30u
xccp2 BALP GP cap_cmim w=30u l=30u
xccp3 BALP GP cap_cmim w=30u l=30u
xccp4 BALP GP cap_cmim w=30u l=30u
xccn1 BALN GN cap_cmim w=30u l=30u
xccn2 BALN GN cap_cmim w=30u l=30u
xccn3 BALN GN cap_cmim w=30u l=30u
xccn4 BALN GN cap_cmim w=30u l=30u
* common-mode damping, 2 kohm from each gate to the decoupled vbout
xrdp GP VBOUT VSS rppd w=1u l=7.44u
xrdn GN VBOUT VSS rppd w=1u l=7.44u

* output pair
* 18 mA a side, 300 um trades gm against the gate capacitance at balp and baln
xmop sp GP tail VSS sg13_hv_nmos w=300u l=0.45u ng=30
xmon sn GN tail VSS sg13_hv_nmos w=300u l=0.45u ng=30
* l 0.6 um for 3.3 V gate to drain; 800 um keeps vgs low enough that mop holds
* 0.1 V above saturation at 85 C, where the tail runs a fifth higher
xmopc DP VBOC sp VSS sg13_hv_nmos w=800u l=0.6u ng=80
xmonc DN VBOC sn VSS sg13_hv_nmos w=800u l=0.6u ng=80
* 36 mA tail at 27 C, 43 mA at 85 C; 2800 um for low vdsat at the hot, fast crossing
xmtail tail VBTAIL VSS VSS sg13_hv_nmos w=2800u l=0.6u ng=280

* drain tuning
* 0.22 pF mim, 0.27 pF of mopc's drain (junction 0.09, overlap 0.18, tt) and 0.12 pF
* of wiring (extracted) make about 0.61 pF a drain, tuning the 24 nH primary near 1.9 GHz
xcdp DP VSS cap_cmim w=12u l=12u
xcdn DN VSS cap_cmim w=12u l=12u

* stability network
* 20 kohm and 6 fF from drain to gate, the lightest that the 2 um mim allows
xrfp DP fbp VSS rppd w=0.5u l=38u
xcfp fbp GP cap_cmim w=2u l=2u
xrfn DN fbn VSS rppd w=0.5u l=38u
xcfn fbn GN cap_cmim w=2u l=2u

* bias decoupling, 2.75 pF a line
xdcg1 VBCG VSS cap_cmim w=30u l=30u
xdcg2 VBCG VSS cap_cmim w=30u l=30u
xdcs1 VBCS VSS cap_cmim w=30u l=30u
xdcs2 VBCS VSS cap_cmim w=30u l=30u
xdsrc1 VBSRC VSS cap_cmim w=30u l=30u
xdsrc2 VBSRC VSS cap_cmim w=30u l=30u
xdcas1 VBCAS VSS cap_cmim w=30u l=30u
xdcas2 VBCAS VSS cap_cmim w=30u l=30u
xdcsc1 VBCSC VSS cap_cmim w=30u l=30u
xdcsc2 VBCSC VSS cap_cmim w=30u l=30u
xdoc1 VBOC VSS cap_cmim w=30u l=30u
xdoc2 VBOC VSS cap_cmim w=30u l=30u
xdout1 VBOUT VSS cap_cmim w=30u l=30u
xdout2 VBOUT VSS cap_cmim w=30u l=30u
xdtail1 VBTAIL VSS cap_cmim w=30u l=30u
xdtail2 VBTAIL VSS cap_cmim w=30u l=30u
.ends balun_core
