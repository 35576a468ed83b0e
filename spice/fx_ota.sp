* fx_ota two-stage Miller OTA
.subckt fx_ota VDD VSS INP INN OUTP OUTN X1P X1N VBP VBN VBP2 VHALF VBC

* tail: 28 fingers of the IREF diode, 350 uA at tt
xm0 TAIL VBP VDD VDD sg13_lv_pmos w=593.6u l=1u ng=28 as=119.1p ad=112.8p ps=647.2u pd=604.2u

* input pair in its own n-well tied to TAIL: pmos L=0.4 at gm/ID 18 (0.57 uA/um), 165 uA each,
* the density of fx_bias's gm-defining device so that gm tracks 1/R
xm1p X1P INP TAIL TAIL sg13_lv_pmos w=288u l=0.4u ng=36 as=57.12p ad=54.72p ps=318.3u pd=301.7u
xm1n X1N INN TAIL TAIL sg13_lv_pmos w=288u l=0.4u ng=36 as=57.12p ad=54.72p ps=318.3u pd=301.7u

* load-bias fingers: their summed current follows the tail and the input common mode into the VBN diode
xm1pa VBN INP TAIL TAIL sg13_lv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xm1na VBN INN TAIL TAIL sg13_lv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* rescue pair at 0.4 VDD: steers the tail current into both first-stage outputs when the inputs sit high,
* which breaks the all-outputs-high state (inputs near VDD, pair off, second stage off). Keep it narrow:
* its leakage at the normal input level rises fourfold from cold to hot, and the CMFB must make it up.
* Four 8 um fingers also ended the start-up cycle at ss, 125 C, 1.08 V with bcs passives, but their leakage
* at ss_hot raised the lower band edge by 4 % at the trimmed code; a wider injection mirror (fx_cmfb) does that
xm1pr X1P VHALF TAIL TAIL sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1nr X1N VHALF TAIL TAIL sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* first-stage loads: nmos L=1, 10.5 times the VBN diode, 185 uA at tt, under an nmos cascode.
* X1 leaves only 0.38 V at ff_hot, where a lone load reaches a gm/gds of 15
xm3p Y1P VBN VSS VSS sg13_lv_nmos w=105u l=1u ng=21 as=20.7p ad=20.7p ps=118.3u pd=118.3u
xm3n Y1N VBN VSS VSS sg13_lv_nmos w=105u l=1u ng=21 as=20.7p ad=20.7p ps=118.3u pd=118.3u
xm3cp X1P VBC Y1P VSS sg13_lv_nmos w=147u l=0.35u ng=21 as=28.98p ad=28.98p ps=162.3u pd=162.3u
xm3cn X1N VBC Y1N VSS sg13_lv_nmos w=147u l=0.35u ng=21 as=28.98p ad=28.98p ps=162.3u pd=162.3u

* cross-coupled pair: cancels 35 to 55 % of the first-stage output conductance. Its gate sits at X1, the
* second stage's VGS, so its gm follows the second-stage bias. Keep it this narrow: its mismatch spreads
* the cancellation by about 9 % (one sigma) at ff_cold, and at 0.5 um one sample in 40 inverted the stage
xm5p X1P X1N VSS VSS sg13_lv_nmos w=0.35u l=0.18u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xm5n X1N X1P VSS VSS sg13_lv_nmos w=0.35u l=0.18u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u

* second stage: nmos L=0.18 at gm/ID 14, 580 uA at tt, V_DSAT 0.12 V at ss_cold. The short length
* raises X1 so that the load cascode keeps its headroom at ff_hot
xm2p OUTP X1P VSS VSS sg13_lv_nmos w=80u l=0.18u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xm2n OUTN X1N VSS VSS sg13_lv_nmos w=80u l=0.18u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* second-stage loads: pmos L=0.35, 42 fingers of the VBP2 diode
xm4p OUTP VBP2 VDD VDD sg13_lv_pmos w=210u l=0.35u ng=42 as=41.4p ad=39.9p ps=236.6u pd=226u
xm4n OUTN VBP2 VDD VDD sg13_lv_pmos w=210u l=0.35u ng=42 as=41.4p ad=39.9p ps=236.6u pd=226u

* Miller compensation: MIM 1.2 pF, bottom plate on the output, rppd nulling resistor of 540 Ohm.
* Its zero sits on the output pole of the heaviest position in place (the last slice at CODE 15)
xrzp X1P ZP VSS rppd w=2u l=3.9u
xrzn X1N ZN VSS rppd w=2u l=3.9u
xccp ZP OUTP cap_cmim w=28.3u l=28.3u
xccn ZN OUTN cap_cmim w=28.3u l=28.3u
.ends fx_ota
