* fx_ota two-stage Miller OTA
.subckt fx_ota VDD VSS INP INN OUTP OUTN X1P X1N VBP VBN VBP2 VHALF

* tail: pmos L=1 at gm/ID 14 (0.59 uA/um), 36 fingers of the IREF diode, 450 uA at tt
xm0 TAIL VBP VDD VDD sg13_lv_pmos w=763.2u l=1u ng=36 as=151p ad=145p ps=820u pd=777u

* input pair in its own n-well tied to TAIL: pmos L=0.35 at gm/ID 14 (1.6 uA/um), 212 uA each,
* the density of fx_bias's gm-defining device so that gm tracks 1/R
xm1p X1P INP TAIL TAIL sg13_lv_pmos w=132u l=0.35u ng=16 as=27.6p ad=25.1p ps=155u pd=138u
xm1n X1N INN TAIL TAIL sg13_lv_pmos w=132u l=0.35u ng=16 as=27.6p ad=25.1p ps=155u pd=138u

* load-bias fingers: their summed current follows the tail and the input common mode into the VBN diode
xm1pa VBN INP TAIL TAIL sg13_lv_pmos w=8u l=0.35u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xm1na VBN INN TAIL TAIL sg13_lv_pmos w=8u l=0.35u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* rescue pair at 0.4 VDD: steers the tail current into both first-stage outputs when the inputs sit high,
* which breaks the all-outputs-high state (inputs near VDD, pair off, second stage off). Keep it narrow:
* its leakage at the normal input level rises fourfold from cold to hot, and the CMFB must make it up
xm1pr X1P VHALF TAIL TAIL sg13_lv_pmos w=2u l=0.35u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm1nr X1N VHALF TAIL TAIL sg13_lv_pmos w=2u l=0.35u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* first-stage loads: nmos L=1 at gm/ID 10 (5.0 uA/um), 9.1 times the VBN diode, 228 uA
xm3p X1P VBN VSS VSS sg13_lv_nmos w=45.5u l=1u ng=10 as=10p ad=8.64p ps=59u pd=49.3u
xm3n X1N VBN VSS VSS sg13_lv_nmos w=45.5u l=1u ng=10 as=10p ad=8.64p ps=59u pd=49.3u

* cross-coupled pair cancels about half the first-stage output conductance. Keep it this small:
* at ff_cold a 25 % wider pair already brings the net conductance close to zero
xm5p X1P X1N VSS VSS sg13_lv_nmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xm5n X1N X1P VSS VSS sg13_lv_nmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* second stage: nmos L=0.25 at gm/ID 15 (5.3 uA/um), 500 uA, V_DSAT 0.14 V at tt and 0.12 V at ss_cold
xm2p OUTP X1P VSS VSS sg13_lv_nmos w=94u l=0.25u ng=10 as=20.7p ad=17.9p ps=117u pd=97.8u
xm2n OUTN X1N VSS VSS sg13_lv_nmos w=94u l=0.25u ng=10 as=20.7p ad=17.9p ps=117u pd=97.8u

* second-stage loads: pmos L=0.35 at gm/ID 8 (6.1 uA/um), 50 times the VBP2 diode
xm4p OUTP VBP2 VDD VDD sg13_lv_pmos w=80u l=0.35u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xm4n OUTN VBP2 VDD VDD sg13_lv_pmos w=80u l=0.35u ng=8 as=18.2p ad=15.2p ps=104u pd=83u

* Miller compensation: MIM 1.09 pF, bottom plate on the output, rppd nulling resistor of about 300 Ohm
xrzp X1P ZP VSS rppd w=2.0u l=2.3u
xrzn X1N ZN VSS rppd w=2.0u l=2.3u
xccp ZP OUTP cap_cmim w=26.9u l=26.9u
xccn ZN OUTN cap_cmim w=26.9u l=26.9u

* wire and MIM bottom-plate estimates
xcpinp INP VSS cparasitic c=8f
xcpinn INN VSS cparasitic c=8f
xcptail TAIL VSS cparasitic c=12f
xcpx1p X1P VSS cparasitic c=8f
xcpx1n X1N VSS cparasitic c=8f
xcpzp ZP VSS cparasitic c=2f
xcpzn ZN VSS cparasitic c=2f
xcpoutp OUTP VSS cparasitic c=26f
xcpoutn OUTN VSS cparasitic c=26f
.ends fx_ota
