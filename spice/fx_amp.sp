* fx_amp fully differential OTA with CMFB
.include fx_ota.sp
.include fx_cmfb.sp

.subckt fx_amp VDD VSS INP INN OUTP OUTN VCM IREF CMS CMR

* IREF diode: pmos L=1 at gm/ID 14 (0.59 uA/um), 25 uA at tt
xmd IREF IREF VDD VDD sg13_lv_pmos w=42.4u l=1u ng=2 as=14.4p ad=8.06p ps=86.2u pd=43.2u

* 0.4 VDD for the rescue pair, 5 uA
xrh1 VDD VHALF VSS rppd w=0.5u l=270u
xrh2 VHALF VSS VSS rppd w=0.5u l=180u

* VBN diode for the load-bias fingers: nmos L=1, 26 uA
xmdn VBN VBN VSS VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* VBP2 branch: 10 uA from VBN into a pmos diode at gm/ID 8 (6.1 uA/um)
xmn2 VBP2 VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 VBP2 VBP2 VDD VDD sg13_lv_pmos w=1.6u l=0.35u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

xota VDD VSS INP INN OUTP OUTN X1P X1N IREF VBN VBP2 VHALF fx_ota
xcmfb VDD VSS OUTP OUTN CMS CMR VCM X1P X1N IREF fx_cmfb

* wire estimates
xcpiref IREF VSS cparasitic c=12f
xcpvbn VBN VSS cparasitic c=8f
xcpvbp2 VBP2 VSS cparasitic c=8f
xcpvhalf VHALF VSS cparasitic c=3f
.ends fx_amp
