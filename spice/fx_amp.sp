* fx_amp fully differential OTA with CMFB
.include fx_ota.sp
.include fx_cmfb.sp

.subckt fx_amp VDD VSS INP INN OUTP OUTN VCM IREF CMS CMR

* IREF diode: pmos L=1, 25 uA at tt. Every mirror of it uses the same 21.2 um fingers, because the
* kit's current per micron moves with finger width
xmd IREF IREF VDD VDD sg13_lv_pmos w=42.4u l=1u ng=2 as=14.42p ad=8.056p ps=86.16u pd=43.16u

* 0.4 VDD for the rescue pair, 5 uA
* The string hangs from a PMOS gated by IREF, which fx_bias pulls to VDD in power-down. Two IREF fingers
* carry about five times the string's current, so the switch drops about 15 mV when enabled and VHALF
* sits 6 mV lower. Its drain ON sits near VDD when enabled and at VSS in power-down, and gates the pull-ups
xmrh ON IREF VDD VDD sg13_lv_pmos w=42.4u l=1u ng=2 as=14.42p ad=8.056p ps=86.16u pd=43.16u
xrh1 ON VHALF VSS rppd w=0.5u l=270u
xrh2 VHALF VSS VSS rppd w=0.5u l=180u

* VBN diode for the first-stage loads, fed by the load-bias fingers, 18 uA at tt. It is not cascoded
* because a cascoded diode made every operating point fall back to a transient one
xmdn VBN VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* VBP2 branch: one IREF finger through a long nmos mirror into a pmos diode, 13 uA at tt
xmpb NB IREF VDD VDD sg13_lv_pmos w=21.2u l=1u ng=1 as=7.208p ad=7.208p ps=43.08u pd=43.08u
xmnb NB NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2 VBP2 NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 VBP2 VBP2 VDD VDD sg13_lv_pmos w=5u l=0.35u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* VBP2 to VDD in power-down. Left to the diode's leakage it sat 0.1 V under VDD, and the 42-finger
* loads then drew 6.7 uA at ff_hot
xmpu2 VBP2 ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VBC: one VBP2 finger into a narrow copy of the second-stage device, so the cascode gate follows X1
* over corners
xmpc VBC VBP2 VDD VDD sg13_lv_pmos w=5u l=0.35u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmnc VBC VBC VSS VSS sg13_lv_nmos w=0.8u l=0.18u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

xota VDD VSS INP INN OUTP OUTN X1P X1N IREF VBN VBP2 VHALF VBC fx_ota
xcmfb VDD VSS OUTP OUTN CMS CMR VCM X1P X1N IREF ON fx_cmfb
.ends fx_amp
