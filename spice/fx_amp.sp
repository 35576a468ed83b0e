* fx_amp placeholder
.subckt fx_amp VDD VSS INP INN OUTP OUTN VCM IREF CMS CMR
r1 OUTP VCM 1k
r2 OUTN VCM 1k
.ends
