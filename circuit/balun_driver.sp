.include balun_core.sp
.include balun_bias.sp
.include balun_xfmr.sp

.subckt balun_driver RFIN OUTP OUTN IREF VDD VSS
xbias IREF vbcg vbcs vbcas vbcsc vboc vbout vbtail vbsrc VDD VSS balun_bias
xcore RFIN dp dn balp baln vbcg vbcs vbcas vbcsc vboc vbout vbtail vbsrc VDD VSS balun_core
xxfmr dp dn VDD OUTP OUTN VSS balun_xfmr
.ends balun_driver
