* fx_bias constant-gm reference and VCM
.subckt fx_bias VDD VSS IBIAS EN IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 VCM

* enable inverter
xmei ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmep ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gm-defining pmos pair at the OTA input pair's density (L=0.35, 1.56 uA/um), 1:4, rppd about 3.4 kOhm
xma PG PG VDD VDD sg13_lv_pmos w=16u l=0.35u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xmb NG PG RS RS sg13_lv_pmos w=64u l=0.35u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u
xrref VDD RS VSS rppd w=1.0u l=12.9u

* core nmos mirror, cascoded like the outputs: L=2 at gm/ID 10 (2.6 uA/um), 25 uA at tt
xmnb DB NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u
xmcb NG VNC DB VSS sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u
xmna DA NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u
xmca PG VNC DA VSS sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u

* start-up: the IBIAS current holds xmsu on while NG is low, and xmsu pulls PG down until the core runs
xmsd IBIAS NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u
xmsu PG IBIAS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down: PG to VDD, NG and IBIAS to VSS
xmpe PG EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmne NG ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmse IBIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode bias: half the core current into a narrow nmos diode, about 0.2 V above NG
xmpc VNC PG VDD VDD sg13_lv_pmos w=8u l=0.35u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmnc VNC VNC VSS VSS sg13_lv_nmos w=1.1u l=2u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u

* cascoded distribution mirror, 25 uA sunk from each IREF pin
xmo1 DO1 NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u
xmc1 IREF1 VNC DO1 VSS sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u
xmo2 DO2 NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u
xmc2 IREF2 VNC DO2 VSS sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u
xmo3 DO3 NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u
xmc3 IREF3 VNC DO3 VSS sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u
xmo4 DO4 NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u
xmc4 IREF4 VNC DO4 VSS sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u
xmo5 DO5 NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u
xmc5 IREF5 VNC DO5 VSS sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u
xmo6 DO6 NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u
xmc6 IREF6 VNC DO6 VSS sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u

* VCM = VDD/3: rppd divider (5 kOhm units, 3.3 kOhm source) with 5 pF MIM decoupling. Every open
* bank segment hangs on VCM through its 200 kOhm hold, so a softer divider let the start-up kick of
* those segments pull the output common mode for microseconds. It is switched by EN so that
* power-down draws only leakage.
xmdiv DT ENB VDD VDD sg13_lv_pmos w=48u l=0.13u ng=8 as=14.6p ad=13.9p ps=102u pd=96.3u ; about 1 % of the divider when on
xrd1 DT DM VSS rppd w=0.5u l=9.6u
xrd2 DM VCM VSS rppd w=0.5u l=9.6u
xrd3 VCM VSS VSS rppd w=0.5u l=9.6u
xcvcm VCM VSS cap_cmim w=57.7u l=57.7u

* wire and MIM bottom-plate estimates
xcppg PG VSS cparasitic c=10f
xcpng NG VSS cparasitic c=15f
xcpda DA VSS cparasitic c=2f
xcpdb DB VSS cparasitic c=2f
xcprs RS VSS cparasitic c=3f
xcpvnc VNC VSS cparasitic c=10f
xcpibias IBIAS VSS cparasitic c=3f
xcpenb ENB VSS cparasitic c=3f
xcpvcm VCM VSS cparasitic c=46f
.ends fx_bias
