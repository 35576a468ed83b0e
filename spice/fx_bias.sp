* fx_bias constant-gm reference and VCM
.subckt fx_bias VDD VSS IBIAS EN IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 VCM

* enable inverter
xmei ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmep ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gm-defining pmos pair at the OTA input pair's density (L=0.4, 0.58 uA/um), 1:4, rppd 2.6 kOhm
* Drawn as B A B A B A B wells about the centre, xma in single fingers and xmb in units of five
xma PG PG VDD VDD sg13_lv_pmos w=43.5u l=0.4u ng=5 as=14.79p ad=14.79p ps=90.4u pd=90.4u
xmb NG PG RS RS sg13_lv_pmos w=174u l=0.4u ng=20 as=38.28p ad=38.28p ps=217.6u pd=217.6u
xrref VDD RS VSS rppd w=1.0u l=9.9u

* core nmos mirror, cascoded like the outputs: L=2 at gm/ID 10 (2.6 uA/um), 25 uA at tt
xmnb DB NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u
xmcb NG VNC DB VSS sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u
xmna DA NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u
xmca PG VNC DA VSS sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u

* start-up: the IBIAS current holds xmsu on while NG is low, and xmsu pulls PG down until the core runs.
* xmsg opens the path while EN is low, because IBIAS then rises to its source's compliance and would
* hold xmsu on against xmpe. It is twice xmsu's width so that the start-up pull stays as strong
xmsd IBIAS NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u
xmsu PG IBIAS SU VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsg SU EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down: PG to VDD, NG and VCM to VSS, IBIAS left open so that its source stops at its compliance.
* VNC and DT follow VCM to VSS through xrnc and the divider
xmpe PG EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmne NG ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvc VCM ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* IREF pull-ups: with IREF at VDD every PMOS bias gate in the amplifiers is off. L=1 keeps the
* off-state leakage in operation far under 0.1 % of the 25 uA
xmu1 IREF1 EN VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmu2 IREF2 EN VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmu3 IREF3 EN VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmu4 IREF4 EN VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmu5 IREF5 EN VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmu6 IREF6 EN VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascode bias: 49 kOhm rppd from the switched supply into a narrow nmos diode. Fed from the core
* current, this diode made gmin stepping fail at ss_cold, because the core then had a second loop
xrnc DT VNC VSS rppd w=0.5u l=96u
xmnc VNC VNC VSS VSS sg13_lv_nmos w=1.1u l=2u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u

* cascoded distribution mirror, 25 uA sunk from each IREF pin
xmo1 DO1 NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u
xmc1 IREF1 VNC DO1 VSS sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u
xmo2 DO2 NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u
xmc2 IREF2 VNC DO2 VSS sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u
xmo3 DO3 NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u
xmc3 IREF3 VNC DO3 VSS sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u
xmo4 DO4 NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u
xmc4 IREF4 VNC DO4 VSS sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u
xmo5 DO5 NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u
xmc5 IREF5 VNC DO5 VSS sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u
xmo6 DO6 NG VSS VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u
xmc6 IREF6 VNC DO6 VSS sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u

* VCM = VDD/3: rppd divider (2.5 kOhm units, 1.7 kOhm source, 160 uA at tt) with 5 pF MIM decoupling.
* Every bank segment hangs on VCM through its 200 kOhm hold, so a softer divider let the start-up kick of
* those segments pull the output common mode for microseconds. With all narrow segments closed at
* CODE 15 the holds also join VCM to the virtual grounds, which sit at the outputs' common mode: with
* 5 kOhm units that pulled VCM 11 mV under VDD/3 at ss_cold and the outputs 20 mV under it. It is
* switched by EN so that power-down draws only leakage. xmdiv is about 1 % of the divider when on
xmdiv DT ENB VDD VDD sg13_lv_pmos w=96u l=0.13u ng=16 as=20.04p ad=18.24p ps=114.68u pd=102.08u
xrd1 DT DM VSS rppd w=0.5u l=4.8u
xrd2 DM VCM VSS rppd w=0.5u l=4.8u
xrd3 VCM VSS VSS rppd w=0.5u l=4.8u
* 5 pF as a strip under the whole block
xcvcm VCM VSS cap_cmim w=96u l=34.7u

.ends fx_bias
