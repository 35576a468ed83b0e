* fx_amp: fully differential OTA with CMFB and bias branch
.include fx_ota.sp
.include fx_cmfb.sp

.subckt fx_amp VDD VSS INP INN OUTP OUTN VCM IREF CMS CMR

* IREF diode: pmos L=0.5 at gm/ID 14 (1.12 uA/um), 25 uA
xmd IREF IREF VDD VDD sg13_lv_pmos w=42.4u l=1u ng=2 as=14.4p ad=8.06p ps=86.2u pd=43.2u

* replica half circuit: one tail finger and 1/18 of one pair side, gate at CMR
xm0r TR IREF VDD VDD sg13_lv_pmos w=21.2u l=1u ng=1 as=7.21p ad=7.21p ps=43.1u pd=43.1u
xm1r VBN CMR TR TR sg13_lv_pmos w=8u l=0.35u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmdn VBN VBN VSS VSS sg13_lv_nmos w=4.8u l=2u ng=1 as=1.63p ad=1.63p ps=10.3u pd=10.3u

* VBP2 branch: 10 uA from VBN into a pmos diode at gm/ID 8
xmn2 VBP2 VBN VSS VSS sg13_lv_nmos w=3.84u l=2u ng=1 as=1.31p ad=1.31p ps=8.36u pd=8.36u
xmp2 VBP2 VBP2 VDD VDD sg13_lv_pmos w=1.6u l=0.35u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

xota VDD VSS INP INN OUTP OUTN X1P X1N IREF VBN VBP2 fx_ota
xcmfb VDD VSS OUTP OUTN CMS CMR VCM X1P X1N IREF VBN fx_cmfb

* wire estimates
xcpiref IREF VSS cparasitic c=12f
xcpvbn VBN VSS cparasitic c=8f
xcpvbp2 VBP2 VSS cparasitic c=8f
xcptr TR VSS cparasitic c=2f
.ends fx_amp
