* Charge amplifier core

.include rdo_ota.spice
.include rdo_cmfb.spice

.subckt rdo_amp VDD VSS INP INN OUTP OUTN VCM RST SEG_ON SEG_CON TRIM0 TRIM1 TRIM2 TRIM3 VBNA VBNB VBPA VBPB VCASP VCASN IPR
.ends rdo_amp
