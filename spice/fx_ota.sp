* fx_ota: two-stage Miller OTA core
.subckt fx_ota VDD VSS INP INN OUTP OUTN X1P X1N VBP VBN VBP2

* tail: pmos L=0.5 at gm/ID 14 (1.12 uA/um), 36 fingers of the IREF diode's, 450 uA
xm0 TAIL VBP VDD VDD sg13_lv_pmos w=763.2u l=1u ng=36 as=151p ad=145p ps=820u pd=777u

* input pair in its own n-well tied to TAIL: pmos L=0.35 at gm/ID 14 (1.56 uA/um), 225 uA each
xm1p X1P INP TAIL TAIL sg13_lv_pmos w=144u l=0.35u ng=16 as=30.1p ad=27.4p ps=169u pd=150u
xm1n X1N INN TAIL TAIL sg13_lv_pmos w=144u l=0.35u ng=16 as=30.1p ad=27.4p ps=169u pd=150u

* first-stage loads: nmos L=2 at gm/ID 10 (2.6 uA/um), 18.6 times the VBN replica diode
xm3p X1P VBN VSS VSS sg13_lv_nmos w=89.3u l=2u ng=18 as=18.5p ad=17p ps=107u pd=96.1u
xm3n X1N VBN VSS VSS sg13_lv_nmos w=89.3u l=2u ng=18 as=18.5p ad=17p ps=107u pd=96.1u

* cross-coupled pair cancels about half the first-stage output conductance for DC gain
xm5p X1P X1N VSS VSS sg13_lv_nmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xm5n X1N X1P VSS VSS sg13_lv_nmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* second stage: nmos L=0.25 at gm/ID 15 (5.3 uA/um), 500 uA, V_DSAT 0.14 V at tt
xm2p OUTP X1P VSS VSS sg13_lv_nmos w=94u l=0.25u ng=10 as=20.7p ad=17.9p ps=117u pd=97.8u
xm2n OUTN X1N VSS VSS sg13_lv_nmos w=94u l=0.25u ng=10 as=20.7p ad=17.9p ps=117u pd=97.8u

* second-stage loads: pmos L=0.35 at gm/ID 8 (6.1 uA/um), 50 times the VBP2 diode
xm4p OUTP VBP2 VDD VDD sg13_lv_pmos w=80u l=0.35u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xm4n OUTN VBP2 VDD VDD sg13_lv_pmos w=80u l=0.35u ng=8 as=18.2p ad=15.2p ps=104u pd=83u

* Miller compensation: MIM 1.30 pF with its bottom plate on the output, rppd nulling resistor
xrzp X1P ZP VSS rppd w=2.0u l=2.3u
xrzn X1N ZN VSS rppd w=2.0u l=2.3u
xccp ZP OUTP cap_cmim w=29.4u l=29.4u
xccn ZN OUTN cap_cmim w=29.4u l=29.4u

* wire and MIM bottom-plate estimates
xcpinp INP VSS cparasitic c=8f
xcpinn INN VSS cparasitic c=8f
xcptail TAIL VSS cparasitic c=12f
xcpx1p X1P VSS cparasitic c=8f
xcpx1n X1N VSS cparasitic c=8f
xcpzp ZP VSS cparasitic c=2f
xcpzn ZN VSS cparasitic c=2f
xcpoutp OUTP VSS cparasitic c=27f
xcpoutn OUTN VSS cparasitic c=27f
.ends fx_ota
