* Bias distribution

.subckt rdo_bias VDD VSS IREF SEG_ON VBNC VBNA VBNB VBPA VBPB VCASP VCASN IPR
.ends rdo_bias
