.include balun_core.sp
.include balun_bias.sp
.include balun_knee.sp
.include balun_hot.sp
.include balun_xfmr.sp

.subckt balun_driver RFIN OUTP OUTN IREF VDD VSS
xbias IREF vbcg vbcs vbcas vbcsc vboc vbocf vbout vbtail vbref vbsrc VDD VSS balun_bias
xknee VDD VSS vbtail vboc vbocf balun_knee
xhot IREF vbtail vbref VDD VSS balun_hot
xcore RFIN dp dn balp baln vbcg vbcs vbcas vbcsc vboc vbout vbtail vbsrc VDD VSS balun_core
xxfmr dp dn VDD OUTP OUTN VSS balun_xfmr
.ends balun_driver
